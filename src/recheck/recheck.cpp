#include "recheck/recheck.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include <fmt/format.h>

#include "error.hpp"
#include "util/text.hpp"
#include "kit/kit_config.hpp"
#include "liberty/assemble.hpp"
#include "liberty/characterise.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

constexpr double arc_pct = 5;
constexpr double arc_s = 2e-12;
constexpr double energy_factor = 1.35;

std::vector<std::string> split(const std::string& text, char by) {
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, by);) parts.push_back(part);
    return parts;
}

// index of value in a sorted grid built from the same numbers
std::size_t grid_index(const std::vector<double>& grid, double value) {
    for (std::size_t i = 0; i < grid.size(); ++i)
        if (std::abs(grid[i] - value) <= 1e-9 * std::abs(value)) return i;
    throw Error("recheck point is not on its own grid");
}

void add_unique(std::vector<double>& grid, double value) {
    for (double g : grid)
        if (std::abs(g - value) <= 1e-9 * std::abs(value)) return;
    grid.push_back(value);
    std::sort(grid.begin(), grid.end());
}

}  // namespace

RecheckItem parse_recheck_item(const nlohmann::json& item) {
    if (!item.is_object() || !item.contains("name") || !item.contains("text"))
        throw Error("an arcs item without a name or text");
    RecheckItem r;
    r.name = item.at("name").get<std::string>();
    const std::string text = item.at("text").get<std::string>();
    const auto parts = split(r.name, '/');
    if (parts.size() < 4) throw Error(fmt::format("arcs item {}: name not understood", r.name));
    r.cell = parts[0];
    r.corner = parts[1];
    r.kind = parts[2];

    static const std::regex point(R"(at slew ([0-9.eE+-]+) ps(?: \(a straight ramp\))?, load ([0-9.eE+-]+) fF)");
    std::smatch m;
    if (!std::regex_search(text, m, point))
        throw Error(fmt::format("arcs item {}: no slew and load in '{}'", r.name, text));
    r.slew = std::stod(m[1]) * 1e-12;
    r.load = std::stod(m[2]) * 1e-15;

    if (r.kind == "energy") {
        static const std::regex sum(R"(rise_power plus fall_power from ([A-Za-z_0-9]+), when [01], is ([0-9.eE+-]+) fJ)");
        if (!std::regex_search(text, m, sum))
            throw Error(fmt::format("arcs item {}: energy sum not found in '{}'", r.name, text));
        r.arc = "data";
        r.edge = "both";
        r.related_pin = m[1];
        r.table = std::stod(m[2]) * 1e-15;
        return r;
    }
    if (r.kind != "delay" && r.kind != "slew")
        throw Error(fmt::format("arcs item {}: kind {} is not rechecked", r.name, r.kind));
    if (parts.size() < 5) throw Error(fmt::format("arcs item {}: name not understood", r.name));
    const std::string& arc = parts[3];
    r.arc = arc.find('~') == std::string::npos ? "data" : "enable";
    r.edge = parts[4];
    if (r.edge != "rise" && r.edge != "fall") throw Error(fmt::format("arcs item {}: edge {} unknown", r.name, r.edge));
    if (!item.contains("table_ps") || !item.at("table_ps").is_number())
        throw Error(fmt::format("arcs item {}: no table_ps", r.name));
    r.table = item.at("table_ps").get<double>() * 1e-12;
    return r;
}

std::vector<RecheckItem> select_recheck_items(const nlohmann::json& report, const std::vector<PendingRow>& rows,
                                              const std::string& kit) {
    if (!report.contains("checks") || !report.at("checks").contains("arcs"))
        throw Error("signoff's report has no arcs check");
    const auto& items = report.at("checks").at("arcs").at("items");
    std::vector<RecheckItem> picked;
    for (const auto& item : items) {
        const std::string key = kit + ":arcs:" + item.at("name").get<std::string>();
        const bool held = std::any_of(rows.begin(), rows.end(), [&](const PendingRow& row) {
            return row.is_tool() && key_matches(row.key, key);
        });
        if (held) picked.push_back(parse_recheck_item(item));
    }
    return picked;
}

int recheck(const RecheckOptions& options) {
    const KitConfig config = load_kit_config(options.root, options.kit);
    const auto report_path = options.report.empty()
                                 ? options.build / "signoff" / options.kit / "report.json"
                                 : options.report;
    const auto rows = parse_pending(read_text(options.pending), options.pending.string());
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(read_text(report_path));
    } catch (const nlohmann::json::exception& e) {
        throw Error(fmt::format("{}: {}", report_path.string(), e.what()));
    }
    const auto items = select_recheck_items(report, rows, options.kit);
    const bool any_tool_row = std::any_of(rows.begin(), rows.end(), [&](const PendingRow& row) {
        return row.is_tool() && row.key.rfind(options.kit + ":arcs:", 0) == 0;
    });
    if (items.empty()) {
        if (any_tool_row) throw Error("the 'tool:' rows name no arcs item of signoff's report");
        std::cout << "recheck: no arcs item of " << options.kit << " stands under a 'tool:' row\n";
        return 0;
    }

    // one session per cell and corner, on the grid of its items' points
    std::map<std::pair<std::string, std::string>, CellSpec> grids;
    for (const auto& item : items) {
        auto key = std::make_pair(item.corner, item.cell);
        if (!grids.count(key)) {
            CellSpec spec = config.cell(item.cell);
            spec.slews.clear();
            spec.loads.clear();
            grids[key] = spec;
        }
        add_unique(grids[key].slews, item.slew);
        add_unique(grids[key].loads, item.load);
    }

    std::vector<std::pair<std::string, std::string>> jobs;
    for (const auto& [key, spec] : grids) jobs.push_back(key);
    std::map<std::pair<std::string, std::string>, std::optional<Cell>> cells;
    std::map<std::pair<std::string, std::string>, std::string> errors;
    std::mutex lock;
    std::atomic<std::size_t> next{0};
    auto worker = [&] {
        for (std::size_t i; (i = next++) < jobs.size();) {
            const auto& [corner, cell] = jobs[i];
            try {
                const auto folder = options.build / "recheck" / config.kit / corner / cell;
                SessionRun run = run_session(options.root, folder, config, corner, {grids.at(jobs[i])}, ArcSet::all,
                                             false);
                std::lock_guard<std::mutex> guard(lock);
                if (run.failed.count(0)) {
                    errors[jobs[i]] = run.failed.at(0);
                    continue;
                }
                CellOutcome outcome = assemble_cell(run.setup, 0, run.results, run.areas[0]);
                if (!outcome.cell) {
                    errors[jobs[i]] = outcome.errors.empty() ? "refused" : outcome.errors.front();
                    continue;
                }
                cells[jobs[i]] = outcome.cell;
            } catch (const std::exception& e) {
                std::lock_guard<std::mutex> guard(lock);
                errors[jobs[i]] = e.what();
            }
        }
    };
    std::vector<std::thread> pool;
    for (int j = 0; j < std::max(1, std::min<int>(options.jobs, jobs.size())); ++j) pool.emplace_back(worker);
    for (auto& t : pool) t.join();

    int failed = 0;
    std::cout << fmt::format("{:<70} {:>12} {:>12} {:>8}  verdict\n", "item", "table", "recheck", "error");
    for (const auto& item : items) {
        const auto key = std::make_pair(item.corner, item.cell);
        if (!cells.count(key)) {
            std::cout << fmt::format("{:<70} session failed: {}\n", item.name, errors[key]);
            ++failed;
            continue;
        }
        const Cell& cell = *cells.at(key);
        const CellSpec& spec = grids.at(key);
        const std::size_t i = grid_index(spec.slews, item.slew), j = grid_index(spec.loads, item.load);
        const Pin& z = cell.pins.back();
        double value = 0;
        bool pass = false;
        std::string unit = "ps";
        double scale = 1e12;
        if (item.kind == "energy") {
            const EnergyArc& energy = z.internal_power.front();
            if (energy.related_pin != item.related_pin)
                throw Error(fmt::format("{}: energy from {} is not rechecked, only from {}", item.name,
                                        item.related_pin, energy.related_pin));
            value = energy.rise_power.values[i][j] + energy.fall_power.values[i][j];
            pass = within_factor(value, item.table, energy_factor);
            unit = "fJ";
            scale = 1e15;
        } else {
            const std::string type = item.arc == "data" ? "combinational" : "three_state_enable";
            const auto arc = std::find_if(z.timing.begin(), z.timing.end(),
                                          [&](const TimingArc& a) { return a.timing_type == type; });
            if (arc == z.timing.end()) throw Error(fmt::format("{}: no {} arc", item.name, type));
            const Table& table = item.kind == "delay" ? (item.edge == "rise" ? arc->cell_rise : arc->cell_fall)
                                                      : (item.edge == "rise" ? arc->rise_transition
                                                                             : arc->fall_transition);
            value = table.values[i][j];
            pass = within(value, item.table, arc_pct, arc_s);
        }
        const double error_pct = 100 * (item.table - value) / std::max(std::abs(value), 1e-30);
        std::cout << fmt::format("{:<70} {:>9.2f} {} {:>9.2f} {} {:>7.1f}%  {}\n", item.name, item.table * scale, unit,
                                 value * scale, unit, error_pct, pass ? "pass" : "FAIL");
        if (!pass) ++failed;
    }
    std::cout << fmt::format("recheck: {} of {} items within bounds\n", items.size() - failed, items.size());
    return failed == 0 ? 0 : 1;
}

}  // namespace uxtri
