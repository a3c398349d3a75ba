#include "kit/inputs.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "util/digest.hpp"

namespace uxtri {

namespace fs = std::filesystem;

namespace {

void add_tree(const fs::path& root, const fs::path& folder, std::vector<InputFile>& out) {
    if (!fs::is_directory(root / folder))
        throw Error(fmt::format("{} is missing, so the inputs digest cannot be taken", (root / folder).string()));
    for (const auto& entry : fs::recursive_directory_iterator(root / folder))
        if (entry.is_regular_file())
            out.push_back({fs::relative(entry.path(), root).generic_string(), entry.path()});
}

void add_file(const fs::path& root, const fs::path& relative, std::vector<InputFile>& out) {
    if (!fs::is_regular_file(root / relative))
        throw Error(fmt::format("{} is missing, so the inputs digest cannot be taken", (root / relative).string()));
    out.push_back({relative.generic_string(), root / relative});
}

// Kit files are named under $PDK_ROOT, so a clone elsewhere gives the same digest.
void add_kit_file(const fs::path& path, std::vector<InputFile>& out) {
    if (!fs::is_regular_file(path))
        throw Error(fmt::format("kit file {} is missing, so the inputs digest cannot be taken", path.string()));
    std::string name = path.generic_string();
    if (const char* pdk = std::getenv("PDK_ROOT"); pdk && *pdk) {
        const std::string prefix = fs::path(pdk).generic_string();
        if (name.rfind(prefix + "/", 0) == 0) name = "$PDK_ROOT" + name.substr(prefix.size());
    }
    out.push_back({name, path});
}

}  // namespace

std::vector<InputFile> session_inputs(const fs::path& root, const KitConfig& config, const std::string& corner) {
    config.corner(corner);
    if (config.cells_file.empty() || config.limits_file.empty())
        throw Error(fmt::format("kit {} names no cells or limits file, so the inputs digest cannot be taken",
                                config.kit));

    std::vector<InputFile> files;
    add_tree(root, "decks", files);
    add_file(root, config.cells_file, files);
    add_file(root, config.limits_file, files);
    for (const auto room : digest_source_rooms) add_tree(root, fs::path(room), files);
    add_file(root, "src/error.hpp", files);
    add_kit_file(config.liberty_for(corner), files);
    add_kit_file(config.netlist, files);
    add_kit_file(config.lef, files);

    std::sort(files.begin(), files.end(), [](const InputFile& a, const InputFile& b) { return a.name < b.name; });
    for (std::size_t i = 1; i < files.size(); ++i)
        if (files[i].name == files[i - 1].name)
            throw Error(fmt::format("{} is named twice among the inputs of {}", files[i].name, config.kit));
    return files;
}

std::string ngspice_version() {
    static const std::string version = [] {
        std::string out;
        FILE* pipe = popen("ngspice --version 2>&1", "r");
        if (!pipe) throw Error("cannot run ngspice --version");
        char buffer[256];
        while (fgets(buffer, sizeof buffer, pipe)) out += buffer;
        const int status = pclose(pipe);
        static const std::regex name(R"(ngspice-[0-9][0-9A-Za-z.+_-]*)");
        std::smatch match;
        if (status != 0 || !std::regex_search(out, match, name))
            throw Error(fmt::format("ngspice --version names no version (status {}): {}", status, out.substr(0, 200)));
        return match.str();
    }();
    return version;
}

std::string inputs_manifest(const std::vector<InputFile>& files, const std::string& ngspice) {
    std::string text = fmt::format("uxtri inputs\n{}\n", ngspice);
    for (const auto& file : files) text += fmt::format("{}  {}\n", file_sha256(file.path), file.name);
    return text;
}

std::string inputs_digest(const std::vector<InputFile>& files, const std::string& ngspice) {
    return "sha256:" + sha256_hex(inputs_manifest(files, ngspice));
}

std::string inputs_digest(const fs::path& root, const KitConfig& config, const std::string& corner) {
    return inputs_digest(session_inputs(root, config, corner), ngspice_version());
}

std::string named_digest(std::string_view text, const std::string& source) {
    static const std::regex form(R"(Inputs digest: `?(sha256:[0-9a-f]{64})`?( \*/|\.)?\s*$)");
    std::istringstream in{std::string(text)};
    std::string line;
    for (std::size_t n = 0; n < digest_head_lines && std::getline(in, line); ++n) {
        if (line.find("Inputs digest") == std::string::npos) continue;
        std::smatch match;
        if (!std::regex_search(line, match, form))
            throw Error(fmt::format("{}: garbled inputs digest line: {}", source, line));
        return match[1].str();
    }
    throw Error(fmt::format("{}: names no inputs digest in its first {} lines", source, digest_head_lines));
}

}  // namespace uxtri
