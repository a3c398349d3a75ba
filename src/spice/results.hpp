#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

// Every measurement of a session is named c<cell>_<arc>_<edge>_<quantity>_s<slew>_l<load>,
// for example c0_data_rise_delay_s3_l5. ngspice folds names to lower case.
struct MeasureKey {
    int cell = 0;
    std::string arc;        // data, enable, disable, dcheck, cap, zcap, zac, leak
    std::string edge;       // rise, fall, or a state such as a0e1
    std::string quantity;   // delay, slew, zstart, zend, ...
    int slew = 0;
    int load = 0;

    std::string str() const;
};

std::optional<MeasureKey> parse_measure_key(std::string_view name);

struct Results {
    std::map<std::string, double> values;

    bool has(const std::string& key) const { return values.count(key) != 0; }
    double at(const std::string& key) const;   // throws Error naming the key when missing
};

// Parses "name = value" lines as ngspice's print writes them. A line that does not parse
// throws Error naming the source and line number.
Results parse_results(std::string_view text, const std::string& source);

// What an ngspice log says went wrong.
struct LogReport {
    std::set<std::string> failed_measures;     // from "Error: measure  NAME ..." lines
    std::vector<std::string> other_errors;     // error lines that no measurement name explains
};

LogReport scan_log(std::string_view log);

// The cells of a session that have every measurement they need. For each other cell the
// message names the cell, arc, edge and point of its first missing or failed measurement,
// and whether ngspice reported the measure as failed or it is simply absent from results.
// required[i] lists the keys of cell i, names[i] its name.
std::map<int, std::string> failed_cells(const Results& results, const LogReport& log,
                                        const std::vector<std::vector<std::string>>& required,
                                        const std::vector<std::string>& names);

}  // namespace uxtri
