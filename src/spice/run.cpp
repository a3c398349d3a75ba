#include "spice/run.hpp"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "error.hpp"
#include "spice/progress.hpp"

namespace uxtri {

namespace {

struct PipeCloser {
    void operator()(FILE* pipe) const { pclose(pipe); }
};

}  // namespace

RunOutcome run_ngspice(const std::filesystem::path& folder, const std::string& deck,
                       const std::vector<std::string>& spiceinit, const std::map<std::string, std::string>& files,
                       const StepCallback& on_step) {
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

    const std::string command =
        fmt::format("cd '{}' && OMP_NUM_THREADS=1 ngspice -b session.sp 2>&1", folder.string());
    const auto log_path = folder / "ngspice.log";
    std::ofstream log(log_path, std::ios::binary);
    if (!log) throw Error(fmt::format("cannot write {}", log_path.string()));

    // close-on-exec, so that ngspice runs started by other threads do not hold the pipe open
    std::unique_ptr<FILE, PipeCloser> pipe(popen(command.c_str(), "re"));
    if (!pipe) throw Error(fmt::format("cannot start ngspice in {}", folder.string()));

    // Read from the descriptor, not through stdio, which would wait to fill its buffer.
    RunOutcome outcome;
    StepScanner scanner;
    const auto take = [&](const std::vector<int>& markers) {
        for (const int ordinal : markers) {
            outcome.last_step = std::max(outcome.last_step, ordinal);
            if (on_step) on_step(ordinal);
        }
    };
    char buffer[4096];
    int read_error = 0;
    while (true) {
        const ssize_t got = read(fileno(pipe.get()), buffer, sizeof buffer);
        if (got < 0 && errno == EINTR) continue;
        if (got < 0) read_error = errno;
        if (got <= 0) break;
        log.write(buffer, got);
        log.flush();
        outcome.log.append(buffer, got);
        take(scanner.feed({buffer, static_cast<std::size_t>(got)}));
    }
    take(scanner.finish());

    const int status = pclose(pipe.release());
    outcome.exit_code = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : 128;
    if (!log) throw Error(fmt::format("cannot write {}", log_path.string()));
    // a log cut short would hide the errors that the log scan looks for
    if (read_error != 0)
        throw Error(fmt::format("reading ngspice's output in {} failed: {}", folder.string(), std::strerror(read_error)));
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
