#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace uxtri {

// Whole file as text; throws Error naming the file when it cannot be read.
std::string read_text(const std::filesystem::path& path);

// Lines joined with newlines, none after the last.
std::string join_lines(const std::vector<std::string>& lines);

}  // namespace uxtri
