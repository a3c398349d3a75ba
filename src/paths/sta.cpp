#include "paths/sta.hpp"

#include <cctype>
#include <cstdlib>
#include <sstream>
#include <sys/wait.h>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "error.hpp"
#include "util/text.hpp"

namespace uxtri {

std::vector<StaPoint> parse_sta_path(std::string_view json, const std::string& source) {
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(json);
    } catch (const nlohmann::json::exception& e) {
        throw Error(fmt::format("{}: not JSON: {}", source, e.what()));
    }
    if (!report.contains("checks") || !report["checks"].is_array() || report["checks"].empty())
        throw Error(fmt::format("{}: OpenSTA found no path", source));
    if (report["checks"].size() != 1) throw Error(fmt::format("{}: OpenSTA gave {} paths, not one", source, report["checks"].size()));

    const auto& check = report["checks"][0];
    if (!check.contains("source_path") || !check["source_path"].is_array() || check["source_path"].size() < 2)
        throw Error(fmt::format("{}: the path has no points", source));

    std::vector<StaPoint> points;
    for (const auto& entry : check["source_path"]) {
        StaPoint point;
        if (!entry.contains("pin") || !entry["pin"].is_string() || !entry.contains("arrival") ||
            !entry["arrival"].is_number() || !entry.contains("slew") || !entry["slew"].is_number())
            throw Error(fmt::format("{}: a point lacks its pin, arrival or slew", source));
        point.pin = entry["pin"].get<std::string>();
        point.arrival = entry["arrival"].get<double>();
        point.slew = entry["slew"].get<double>();
        if (entry.contains("capacitance")) {
            if (!entry["capacitance"].is_number()) throw Error(fmt::format("{}: {} has a garbled capacitance", source, point.pin));
            point.capacitance = entry["capacitance"].get<double>();
        }
        points.push_back(point);
    }
    return points;
}

ToolRun run_sta(const std::filesystem::path& folder, const std::string& script, const std::string& log_name) {
    const std::string command = fmt::format("cd '{}' && sta -no_init -no_splash -exit '{}' > '{}' 2>&1",
                                            folder.string(), script, log_name);
    const int status = std::system(command.c_str());
    ToolRun run;
    run.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128;
    if (!std::filesystem::exists(folder / log_name)) throw Error(fmt::format("sta left no log in {}", folder.string()));
    run.log = read_text(folder / log_name);
    return run;
}

std::vector<std::string> complaints(std::string_view log) {
    std::vector<std::string> lines;
    std::istringstream in{std::string(log)};
    for (std::string line; std::getline(in, line);) {
        std::string lower = line;
        for (auto& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (lower.find("warning") != std::string::npos || lower.find("error") != std::string::npos)
            lines.push_back(line);
    }
    return lines;
}

namespace {

// The parenthesised groups after an IOPATH's pins, as their text
std::vector<std::string> value_groups(std::string_view text, std::size_t at) {
    std::vector<std::string> groups;
    while (at < text.size()) {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) ++at;
        if (at >= text.size() || text[at] != '(') break;
        const auto end = text.find(')', at);
        if (end == std::string_view::npos) break;
        groups.emplace_back(text.substr(at + 1, end - at - 1));
        at = end + 1;
    }
    return groups;
}

}  // namespace

double sdf_iopath(std::string_view sdf, const std::string& instance, const std::string& from,
                  const std::string& to, const std::string& edge, bool enable, const std::string& source) {
    const std::string marker = "(INSTANCE " + instance + ")";
    const auto cell = sdf.find(marker);
    if (cell == std::string_view::npos) throw Error(fmt::format("{}: no instance {}", source, instance));
    const auto next_cell = sdf.find("(CELL", cell);

    const std::string path = "(IOPATH " + from + " " + to + " ";
    const auto at = sdf.find(path, cell);
    if (at == std::string_view::npos || (next_cell != std::string_view::npos && at > next_cell))
        throw Error(fmt::format("{}: {} has no IOPATH {} {}", source, instance, from, to));
    const auto groups = value_groups(sdf, at + path.size());

    // 01 10, or 01 10 0Z Z1 1Z Z0
    std::size_t index = edge == "rise" ? 0 : 1;
    if (enable) {
        if (groups.size() == 6)
            index = edge == "rise" ? 3 : 5;
        else if (groups.size() != 2)
            throw Error(fmt::format("{}: IOPATH {} {} of {} has {} values", source, from, to, instance, groups.size()));
    } else if (groups.size() < 2) {
        throw Error(fmt::format("{}: IOPATH {} {} of {} has {} values", source, from, to, instance, groups.size()));
    }
    std::string value = groups[index];
    const auto colon = value.find(':');
    if (colon != std::string::npos) value = value.substr(0, colon);
    try {
        std::size_t used = 0;
        const double ns = std::stod(value, &used);
        if (used != value.size()) throw std::invalid_argument(value);
        const auto unit_at = sdf.find("(TIMESCALE");
        double scale = 1e-9;
        if (unit_at != std::string_view::npos) {
            const auto unit = sdf.substr(unit_at + 10, sdf.find(')', unit_at) - unit_at - 10);
            if (unit.find("ps") != std::string_view::npos) scale = 1e-12;
            else if (unit.find("ns") == std::string_view::npos)
                throw Error(fmt::format("{}: timescale {} not read", source, std::string(unit)));
            const auto digits = unit.find_first_of("0123456789");
            if (digits != std::string_view::npos) scale *= std::stod(std::string(unit.substr(digits)));
        }
        return ns * scale;
    } catch (const std::invalid_argument&) {
        throw Error(fmt::format("{}: IOPATH {} {} of {} gives '{}'", source, from, to, instance, groups[index]));
    }
}

std::string tcl_word(const std::string& text) { return "{" + text + "}"; }

}  // namespace uxtri
