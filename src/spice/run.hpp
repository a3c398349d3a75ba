#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace uxtri {

struct RunOutcome {
    int exit_code = 0;
    std::string log;
    int last_step = 0;     // highest step marker in the log
};

using StepCallback = std::function<void(int ordinal)>;

// Runs ngspice in batch mode on deck inside folder, one thread, and returns its log, also written
// to ngspice.log as it comes. files are written beside the deck. The folder is emptied of an
// earlier session's results first. on_step is called with each step marker as ngspice prints it.
RunOutcome run_ngspice(const std::filesystem::path& folder, const std::string& deck,
                       const std::vector<std::string>& spiceinit,
                       const std::map<std::string, std::string>& files = {}, const StepCallback& on_step = {});

// The log lines around the first line that contains needle, for an error message.
std::string log_excerpt(const std::string& log, const std::string& needle, int context = 4);

}  // namespace uxtri
