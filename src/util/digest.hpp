#pragma once

#include <filesystem>
#include <string>
#include <string_view>

namespace uxtri {

// SHA-256 as 64 lower-case hex digits
std::string sha256_hex(std::string_view data);

// Of a file's bytes; throws Error naming the file when it cannot be read.
std::string file_sha256(const std::filesystem::path& path);

}  // namespace uxtri
