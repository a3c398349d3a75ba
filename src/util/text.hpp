#pragma once

#include <filesystem>
#include <string>

namespace uxtri {

// Whole file as text; throws Error naming the file when it cannot be read.
std::string read_text(const std::filesystem::path& path);

}  // namespace uxtri
