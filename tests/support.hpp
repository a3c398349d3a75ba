#pragma once

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>
#include <system_error>
#include <unistd.h>

#include "kit/liberty_header.hpp"
#include "liberty/driver_waveform.hpp"
#include "util/text.hpp"

namespace uxtri::testing {

inline const std::filesystem::path cases = std::filesystem::path(UXTRI_ROOT) / "tests" / "cases";

inline std::string slurp(const std::filesystem::path& path) { return read_text(path); }

// The sky130_fd_sc_hd units and thresholds: 1 ns, 1 pF, 1 V, 1 mA, 1 nW, 1 kohm, 50% and 20/80%.
inline LibertyHeader plain_header(double derate = 1) {
    LibertyHeader h;
    h.source = "test header";
    h.time_unit = "1ns";
    h.voltage_unit = "1V";
    h.current_unit = "1mA";
    h.leakage_power_unit = "1nW";
    h.pulling_resistance_unit = "1kohm";
    h.capacitive_load_value = 1;
    h.capacitive_load_name = "pf";
    h.time_scale = 1e-9;
    h.voltage_scale = 1;
    h.current_scale = 1e-3;
    h.leakage_power_scale = 1e-9;
    h.resistance_scale = 1e3;
    h.capacitance_scale = 1e-12;
    h.input_threshold_pct_rise = h.input_threshold_pct_fall = 50;
    h.output_threshold_pct_rise = h.output_threshold_pct_fall = 50;
    h.slew_lower_threshold_pct_rise = h.slew_lower_threshold_pct_fall = 20;
    h.slew_upper_threshold_pct_rise = h.slew_upper_threshold_pct_fall = 80;
    h.slew_derate_from_library = derate;
    return h;
}

// Straight ramps as a library's driver waveforms, which give every input edge today's ramp
inline DriverWaveforms straight_waveforms() { return {straight_ramp("ramp_rise"), straight_ramp("ramp_fall")}; }

// A folder of its own under the system's temporary folder, emptied first and removed after
struct ScratchDir {
    std::filesystem::path path;
    explicit ScratchDir(const std::string& name)
        : path(std::filesystem::temp_directory_path() / ("uxtri_" + name + "_" + std::to_string(::getpid()))) {
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
    }
    ~ScratchDir() {
        std::error_code ignored;
        std::filesystem::remove_all(path, ignored);
    }
};

// Sets or clears an environment variable for one test and puts it back after.
class ScopedEnv {
public:
    ScopedEnv(const char* name, const char* value) : name_(name) {
        if (const char* old = std::getenv(name))
            old_ = old;
        if (value)
            setenv(name, value, 1);
        else
            unsetenv(name);
    }
    ~ScopedEnv() {
        if (old_)
            setenv(name_.c_str(), old_->c_str(), 1);
        else
            unsetenv(name_.c_str());
    }

private:
    std::string name_;
    std::optional<std::string> old_;
};

// Runs a shell command and returns what it prints, stdout and stderr together; status is its
// exit status as pclose gives it, or -1 when the pipe could not be opened.
inline std::string command_output(const std::string& command, int& status) {
    std::string output;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe) {
        status = -1;
        return output;
    }
    char buffer[4096];
    while (const auto count = std::fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
    status = ::pclose(pipe);
    return output;
}

}  // namespace uxtri::testing
