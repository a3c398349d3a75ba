#pragma once

#include <filesystem>
#include <string>
#include <string_view>

#include "liberty/model.hpp"

namespace uxtri {

// Reads Liberty as our own writer lays it out, back into SI with the file's own units.
// Anything garbled throws InputError naming the file and line.
Library parse_liberty(std::string_view text, const std::string& source);
Library read_liberty(const std::filesystem::path& path);

}  // namespace uxtri
