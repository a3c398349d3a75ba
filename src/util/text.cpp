#include "util/text.hpp"

#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

std::string read_text(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{} is missing or unreadable", path.string()));
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string join_lines(const std::vector<std::string>& lines) {
    std::string out;
    for (const auto& line : lines) out += (out.empty() ? "" : "\n") + line;
    return out;
}

}  // namespace uxtri
