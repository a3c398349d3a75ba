#include <filesystem>
#include <fstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "kit/inputs.hpp"
#include "kit/kit_config.hpp"
#include "util/digest.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

// A project root with one file in every listed room, files outside the list, and a kit under
// its own PDK_ROOT.
class InputsTree {
public:
    InputsTree() {
        std::string pattern = (fs::temp_directory_path() / "uxtri_inputs_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
        write("cells/sky130hd.toml", slurp(cases / "kit_cells.toml"));
        write("signoff/kit_limits.toml", slurp(cases / "kit_limits.toml"));
        write("decks/session.sp", "* session\n");
        write("decks/fixture.sp", "* fixture\n");
        for (const auto room : digest_source_rooms) write(fs::path(room) / "part.cpp", "int part;\n");
        write("src/error.hpp", "#pragma once\n");
        write("src/recheck/recheck.cpp", "int recheck;\n");
        write("doc/methods.rst", "Methods\n=======\n");
        const std::string kit = "pdk/sky130A/libs.ref/sky130_fd_sc_hd/";
        write(kit + "lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "library (tt) {}\n");
        write(kit + "lib/sky130_fd_sc_hd__ss_100C_1v60.lib", "library (ss) {}\n");
        write(kit + "spice/sky130_fd_sc_hd.spice", ".subckt x a\n.ends\n");
        write(kit + "lef/sky130_fd_sc_hd.lef", "MACRO x\nEND x\n");
    }
    ~InputsTree() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }

    void write(const fs::path& relative, const std::string& text) const {
        fs::create_directories((path / relative).parent_path());
        std::ofstream(path / relative) << text;
    }

    void append(const fs::path& relative, const std::string& text) const {
        std::ofstream(path / relative, std::ios::app) << text;
    }

    std::string digest() const {
        const KitConfig config = load_kit_config(path, "sky130hd");
        return inputs_digest(session_inputs(path, config, "tt_025C_1v80"), "ngspice-45");
    }

    fs::path path;
};

}  // namespace

TEST_CASE("SHA-256 of a known text and of a file; a missing file fails by name", "[inputs]") {
    CHECK(sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    CHECK(sha256_hex("") == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    CHECK(file_sha256(cases / "kit_limits.toml") == sha256_hex(slurp(cases / "kit_limits.toml")));
    CHECK_THROWS_WITH(file_sha256(cases / "no_such_file.lib"), ContainsSubstring("no_such_file.lib"));
}

TEST_CASE("the inputs of a session are sorted, and kit files are named under PDK_ROOT", "[inputs]") {
    const InputsTree tree;
    const ScopedEnv pdk("PDK_ROOT", (tree.path / "pdk").c_str());
    const KitConfig config = load_kit_config(tree.path, "sky130hd");
    const auto files = session_inputs(tree.path, config, "tt_025C_1v80");
    REQUIRE(files.size() == 2 + 2 + digest_source_rooms.size() + 1 + 3);
    for (std::size_t i = 1; i < files.size(); ++i) CHECK(files[i - 1].name < files[i].name);
    CHECK(files.front().name == "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    CHECK(files[1].name == "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    for (const auto& file : files) {
        CHECK(file.name.find("recheck") == std::string::npos);
        CHECK(file.name.find("doc/") == std::string::npos);
        CHECK(file.name.find("ss_100C") == std::string::npos);
    }
    const std::string manifest = inputs_manifest(files, "ngspice-45");
    CHECK(manifest.starts_with("uxtri inputs\nngspice-45\n"));
    CHECK_THAT(manifest, ContainsSubstring(sha256_hex("* session\n") + "  decks/session.sp\n"));
}

TEST_CASE("one byte of a listed file changes the digest, a file outside the list does not", "[inputs]") {
    const InputsTree tree;
    const ScopedEnv pdk("PDK_ROOT", (tree.path / "pdk").c_str());
    const std::string first = tree.digest();
    CHECK(first.starts_with("sha256:"));
    CHECK(first.size() == 7 + 64);
    CHECK(tree.digest() == first);

    SECTION("outside the list") {
        tree.append("doc/methods.rst", "x");
        tree.append("src/recheck/recheck.cpp", "x");
        tree.append("pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib", "x");
        tree.write("reports/study_sky130hd_tt_025C_1v80.md", "report\n");
        CHECK(tree.digest() == first);
    }
    SECTION("a deck template") {
        tree.append("decks/fixture.sp", "x");
        CHECK(tree.digest() != first);
    }
    SECTION("the cells file") {
        tree.append("cells/sky130hd.toml", "\n");
        CHECK(tree.digest() != first);
    }
    SECTION("the locked limits") {
        tree.append("signoff/kit_limits.toml", "\n");
        CHECK(tree.digest() != first);
    }
    SECTION("a source of each listed room") {
        for (const auto room : digest_source_rooms) {
            const InputsTree fresh;
            const ScopedEnv again("PDK_ROOT", (fresh.path / "pdk").c_str());
            const std::string before = fresh.digest();
            fresh.append(fs::path(room) / "part.cpp", "x");
            CHECK(fresh.digest() != before);
        }
    }
    SECTION("a kit file of the corner") {
        tree.append("pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "x");
        CHECK(tree.digest() != first);
    }
    SECTION("the ngspice version") {
        const KitConfig config = load_kit_config(tree.path, "sky130hd");
        CHECK(inputs_digest(session_inputs(tree.path, config, "tt_025C_1v80"), "ngspice-44") != first);
    }
}

TEST_CASE("a missing kit file or source room fails by name", "[inputs]") {
    const InputsTree tree;
    const ScopedEnv pdk("PDK_ROOT", (tree.path / "pdk").c_str());
    const KitConfig config = load_kit_config(tree.path, "sky130hd");
    fs::remove(tree.path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    CHECK_THROWS_WITH(session_inputs(tree.path, config, "tt_025C_1v80"), ContainsSubstring("sky130_fd_sc_hd.lef"));
    tree.write("pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", "MACRO x\n");
    fs::remove_all(tree.path / "src/methods");
    CHECK_THROWS_WITH(session_inputs(tree.path, config, "tt_025C_1v80"), ContainsSubstring("src/methods"));
    CHECK_THROWS_WITH(session_inputs(tree.path, config, "nokit_corner"), ContainsSubstring("nokit_corner"));
}

TEST_CASE("the digest a file names in its first lines", "[inputs]") {
    const std::string hex(64, 'a');
    CHECK(named_digest("/* Generated by uxtri: x */\n/* Inputs digest: sha256:" + hex + " */\nlibrary (x) {\n", "x.lib") ==
          "sha256:" + hex);
    CHECK(named_digest("Generated by `uxtri study` at commit abc1234.\nInputs digest: `sha256:" + hex + "`.\n\n# Study\n",
                       "x.md") == "sha256:" + hex);
    CHECK_THROWS_WITH(named_digest("/* Generated by uxtri: x */\nlibrary (x) {\n", "x.lib"),
                      ContainsSubstring("x.lib: names no inputs digest"));
    CHECK_THROWS_WITH(named_digest("/* Inputs digest: sha256:" + hex.substr(1) + " */\n", "x.lib"),
                      ContainsSubstring("x.lib: garbled inputs digest line"));
    CHECK_THROWS_WITH(named_digest("/* Inputs digest: sha256:" + std::string(64, 'G') + " */\n", "x.lib"),
                      ContainsSubstring("garbled"));
    // only the head counts
    CHECK_THROWS_WITH(named_digest("1\n2\n3\n4\n5\n/* Inputs digest: sha256:" + hex + " */\n", "x.lib"),
                      ContainsSubstring("names no inputs digest"));
    CHECK(named_digest("1\n2\n3\n4\n/* Inputs digest: sha256:" + hex + " */\n", "x.lib") == "sha256:" + hex);
}

TEST_CASE("the ngspice version is read from ngspice itself", "[inputs]") {
    CHECK(ngspice_version().starts_with("ngspice-"));
}
