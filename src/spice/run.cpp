#include "spice/run.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

RunOutcome run_ngspice(const std::filesystem::path& folder, const std::string& deck,
                       const std::vector<std::string>& spiceinit, const std::map<std::string, std::string>& files) {
    namespace fs = std::filesystem;
    fs::create_directories(folder);
    for (const char* stale : {"results.txt", "ngspice.log"}) fs::remove(folder / stale);

    {
        std::ofstream out(folder / "session.sp");
        out << deck;
        if (!out) throw Error(fmt::format("cannot write {}", (folder / "session.sp").string()));
    }
    for (const auto& [name, text] : files) {
        std::ofstream out(folder / name);
        out << text;
        if (!out) throw Error(fmt::format("cannot write {}", (folder / name).string()));
    }
    {
        std::ofstream out(folder / ".spiceinit");
        for (const auto& line : spiceinit) out << line << "\n";
        if (!out) throw Error(fmt::format("cannot write {}", (folder / ".spiceinit").string()));
    }

    const std::string command = fmt::format(
        "cd '{}' && OMP_NUM_THREADS=1 ngspice -b session.sp > ngspice.log 2>&1", folder.string());
    const int status = std::system(command.c_str());

    RunOutcome outcome;
    outcome.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128;
    std::ifstream in(folder / "ngspice.log");
    std::stringstream buffer;
    buffer << in.rdbuf();
    outcome.log = buffer.str();
    return outcome;
}

std::string log_excerpt(const std::string& log, const std::string& needle, int context) {
    std::vector<std::string> lines;
    std::istringstream in(log);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    int hit = -1;
    for (int i = 0; i < static_cast<int>(lines.size()); ++i)
        if (lines[i].find(needle) != std::string::npos) {
            hit = i;
            break;
        }
    if (hit < 0) hit = static_cast<int>(lines.size()) - 1;
    std::string out;
    for (int i = std::max(0, hit - context); i < std::min<int>(lines.size(), hit + context + 1); ++i)
        out += "  | " + lines[i] + "\n";
    return out;
}

}  // namespace uxtri
