#pragma once

#include <filesystem>
#include <string>
#include <string_view>

namespace uxtri {

// Thresholds and units from a kit's Liberty header. Times, capacitances and so on
// are kept in SI inside the program; the scales turn a Liberty number into SI.
struct LibertyHeader {
    std::string source;

    std::string time_unit;                 // as written, e.g. "1ns"
    std::string voltage_unit;              // "1V"
    std::string current_unit;              // "1mA"
    std::string leakage_power_unit;        // "1nW"
    std::string pulling_resistance_unit;   // "1kohm"
    double capacitive_load_value = 0;      // capacitive_load_unit(1, "pf")
    std::string capacitive_load_name;      // "pf" or "ff"

    double time_scale = 0;
    double voltage_scale = 0;
    double current_scale = 0;
    double leakage_power_scale = 0;
    double resistance_scale = 0;
    double capacitance_scale = 0;

    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;
};

// Reads the library-level attributes up to the first cell group. Throws InputError
// naming the attribute when one is missing or its value does not parse.
LibertyHeader parse_liberty_header(std::string_view text, const std::string& source);
LibertyHeader read_liberty_header(const std::filesystem::path& path);

// Time between the lower and upper slew thresholds of the input ramp for a table slew (SI).
double ramp_threshold_time(const LibertyHeader& header, double table_slew);

// Rail-to-rail time of that straight ramp.
double ramp_full_time(const LibertyHeader& header, double table_slew, bool rising);

// A measured lower-to-upper output time as the table's transition.
double table_transition(const LibertyHeader& header, double measured);

}  // namespace uxtri
