#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using uxtri::testing::slurp;

namespace fs = std::filesystem;

namespace {

const fs::path root = UXTRI_ROOT;
const fs::path uxtri = UXTRI_ROOT "/build/uxtri";
constexpr const char* refusal = "enable start state not reached";

// The repo's cells file cut down to ebufn_1 on a 2 x 2 grid. The kit config needs at
// least two slews, so 0.17 ns joins 0.08 ns.
std::string small_cells_file() {
    const std::string text = slurp(root / "cells/sky130hd.toml");
    const std::string marker = "[[cell]]";
    const auto first = text.find(marker);
    REQUIRE(first != std::string::npos);
    std::string out = text.substr(0, first);

    bool found = false;
    for (auto at = first; at != std::string::npos;) {
        const auto next = text.find(marker, at + marker.size());
        const std::string block = text.substr(at, next == std::string::npos ? std::string::npos : next - at);
        at = next;
        if (block.find("name = \"sky130_fd_sc_hd__ebufn_1\"") == std::string::npos) continue;
        found = true;
        std::istringstream lines(block);
        for (std::string line; std::getline(lines, line);) {
            if (line.rfind("slews_ns", 0) == 0)
                line = "slews_ns = [0.08, 0.17]";
            else if (line.rfind("loads_pf", 0) == 0)
                line = "loads_pf = [0.0028, 0.0085]";
            out += line + "\n";
        }
    }
    REQUIRE(found);
    return out;
}

class FaultRoot {
public:
    FaultRoot() {
        std::string pattern = (fs::temp_directory_path() / "uxtri_fault_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;

        // the session takes the digest of its sources too
        for (const char* folder : {"decks", "src"}) fs::copy(root / folder, path / folder, fs::copy_options::recursive);
        fs::create_directories(path / "signoff");
        for (const auto& entry : fs::directory_iterator(root / "signoff")) {
            const std::string name = entry.path().filename().string();
            if (name.ends_with(".limits.toml")) fs::copy_file(entry.path(), path / "signoff" / name);
        }
        fs::create_directories(path / "cells");
        std::ofstream(path / "cells/sky130hd.toml") << small_cells_file();
    }

    ~FaultRoot() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }

    void apply(const fs::path& patch) const {
        const std::string command = "patch -s -p1 -d '" + path.string() + "' < '" + patch.string() + "'";
        REQUIRE(std::system(command.c_str()) == 0);
    }

    // enable arcs of ebufn_1, stdout and stderr together
    int characterise(std::string& output) const {
        const fs::path log = path / "characterise.txt";
        const std::string command =
            "'" + uxtri.string() + "' characterise --root '" + path.string() + "' --build '" +
            (path / "build").string() +
            "' --kit sky130hd --corner tt_025C_1v80 --cells sky130_fd_sc_hd__ebufn_1 --arcs enable -j 1 > '" +
            log.string() + "' 2>&1";
        const int status = std::system(command.c_str());
        output = slurp(log);
        return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
    }

    fs::path path;
};

void require_tools() {
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk != nullptr);
    REQUIRE(*pdk != '\0');
    REQUIRE(fs::exists(uxtri));
}

}  // namespace

TEST_CASE("enable polarity fault is refused at the enable start state", "[fault][ngspice]") {
    require_tools();
    const FaultRoot faulty;
    faulty.apply(root / "tests/faults/enable_polarity.patch");

    std::string output;
    const int code = faulty.characterise(output);
    INFO(output);
    CHECK(code != 0);
    CHECK_THAT(output, ContainsSubstring(refusal));
}

TEST_CASE("enable session without the fault passes its start state check", "[fault][ngspice]") {
    require_tools();
    const FaultRoot clean;

    std::string output;
    const int code = clean.characterise(output);
    INFO(output);
    CHECK(code == 0);
    CHECK_THAT(output, !ContainsSubstring(refusal));
}
