#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

// One point of an OpenSTA path, in seconds and farads
struct StaPoint {
    std::string pin;                 // u1/Z, or a port
    double arrival = 0;
    double slew = 0;
    double capacitance = -1;         // on driver pins and ports only
};

// The one path of report_checks -format json. Throws Error naming the source when the report
// holds no path, more than one, or a point without its figures.
std::vector<StaPoint> parse_sta_path(std::string_view json, const std::string& source);

// Runs sta on script in folder, its output to log_name. Returns the output.
struct ToolRun {
    int exit_code = 0;
    std::string log;
};
ToolRun run_sta(const std::filesystem::path& folder, const std::string& script, const std::string& log_name);

// Lines of a tool's output that report an error or a warning
std::vector<std::string> complaints(std::string_view log);

// Rise or fall delay of one IOPATH of an SDF file, in seconds. For an enable arc the rise
// is the transition from Z to 1 and the fall from Z to 0. Throws Error when the instance or
// path is missing or its value does not parse.
double sdf_iopath(std::string_view sdf, const std::string& instance, const std::string& from,
                  const std::string& to, const std::string& edge, bool enable, const std::string& source);

// A Tcl list element, braced
std::string tcl_word(const std::string& text);

}  // namespace uxtri
