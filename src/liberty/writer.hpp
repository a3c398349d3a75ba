#pragma once

#include <filesystem>
#include <functional>
#include <ostream>
#include <string>

#include "kit/liberty_header.hpp"
#include "liberty/model.hpp"

namespace uxtri {

// Liberty text of a whole library, in the units and thresholds of the kit's header.
std::string write_liberty(const Library& library, const LibertyHeader& header);

// Writes to a temporary name beside path and renames it into place. When produce throws,
// or the stream fails, the temporary file is removed and nothing appears at path.
void write_file_atomic(const std::filesystem::path& path,
                       const std::function<void(std::ostream&)>& produce);
void write_file_atomic(const std::filesystem::path& path, const std::string& text);

}  // namespace uxtri
