#pragma once

#include <array>
#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include "kit/kit_config.hpp"

namespace uxtri {

// Source folders whose files make a session's library and study report; the deck templates,
// the cells file, the locked limits and the kit files of the corner join them.
inline constexpr std::array<std::string_view, 8> digest_source_rooms = {
    "src/kit", "src/deck", "src/spice", "src/characterise", "src/liberty", "src/methods", "src/study", "src/util"};

struct InputFile {
    std::string name;               // decks/session.sp, or $PDK_ROOT/... for a kit file
    std::filesystem::path path;
};

// Every file of a session of config at corner, sorted by name. A missing deck folder, source
// room or kit file throws Error naming it.
std::vector<InputFile> session_inputs(const std::filesystem::path& root, const KitConfig& config,
                                      const std::string& corner);

// "ngspice-45", from ngspice --version; throws Error when ngspice does not run or names no version.
std::string ngspice_version();

// The text that is hashed: the ngspice version, then each file's SHA-256 and name.
std::string inputs_manifest(const std::vector<InputFile>& files, const std::string& ngspice);

// sha256:<hex> of the manifest
std::string inputs_digest(const std::vector<InputFile>& files, const std::string& ngspice);
std::string inputs_digest(const std::filesystem::path& root, const KitConfig& config, const std::string& corner);

// Lines a generated file carries at its head
constexpr std::size_t digest_head_lines = 5;

// The digest a generated file names in its first lines ("Inputs digest: sha256:<hex>"). Throws
// Error naming source when no such line is there, or when the line holds no well-formed digest.
std::string named_digest(std::string_view text, const std::string& source);

}  // namespace uxtri
