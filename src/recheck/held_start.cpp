#include "recheck/held_start.hpp"

#include <cmath>

#include <fmt/format.h>

#include "deck/session.hpp"
#include "error.hpp"
#include "spice/run.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

std::string number(double value) { return fmt::format("{:.9g}", value); }

// edge timing
constexpr double ramp_start = 0.1e-9;
constexpr double release_time = 5e-12;
constexpr double release_lead = 20e-12;

// The window ends this many drive time constants after the ramp, plus 0.5 ns.
constexpr double settle_time_constants = 5;
constexpr double settle_extra_load = 20e-15;
constexpr double settle_floor = 0.5e-9;

double measured(const Results& results, const LogReport* log, const std::string& key, const std::string& what) {
    if (results.has(key)) return results.at(key);
    if (log && log->failed_measures.count(key))
        throw Error(fmt::format("{}: ngspice could not measure {}", what, key));
    throw Error(fmt::format("{}: {} is not in the results", what, key));
}

HeldStartFigures figures_of(const Results& results, const LogReport* log, const LibertyHeader& header, double vdd,
                            bool z_rises, const std::string& what) {
    HeldStartFigures out;
    out.delay = measured(results, log, "held_delay", what);
    out.slew = table_transition(header, measured(results, log, "held_slew", what));
    out.z_start = measured(results, log, "held_zstart", what);
    out.z_end = measured(results, log, "held_zend", what);

    const double start_rail = z_rises ? 0 : vdd;
    const double end_rail = z_rises ? vdd : 0;
    const double allowed = held_start_rail_pct / 100 * vdd;
    if (!(std::abs(out.z_start - start_rail) <= allowed))
        throw Error(fmt::format("{}: Z is at {:.4f} V when the enable ramp starts, not within {}% of VDD of {} V",
                                what, out.z_start, held_start_rail_pct, start_rail));
    if (!(std::abs(out.z_end - end_rail) <= allowed))
        throw Error(fmt::format("{}: Z ends at {:.4f} V, not within {}% of VDD of {} V", what, out.z_end,
                                held_start_rail_pct, end_rail));
    return out;
}

}  // namespace

std::string held_start_deck(const std::filesystem::path& root, const KitConfig& config, const Corner& corner,
                            const LibertyHeader& header, const CellSpec& spec, const Subckt& subckt,
                            const HeldStartEdge& edge, const DriverWaveforms& waveforms) {
    if (!(edge.slew > 0) || !std::isfinite(edge.slew))
        throw InputError(fmt::format("{}: held-start slew {} is not positive", spec.name, edge.slew));
    if (!(edge.load > 0) || !std::isfinite(edge.load))
        throw InputError(fmt::format("{}: held-start load {} is not positive", spec.name, edge.load));
    if (!(spec.drive_resistance > 0))
        throw InputError(fmt::format("{}: no drive resistance to size the window", spec.name));

    const Family& family = family_named(spec.family);
    const double vdd = corner.vdd;
    const bool high = family.enable_active_high;

    // levels
    const bool data_high = edge.z_rises != family.inverting;
    const double enable_off = high ? 0 : vdd;
    const double enable_on = high ? vdd : 0;
    const double enable_threshold = vdd * (high ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    const double z_threshold =
        vdd * (edge.z_rises ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100;
    const double lower = vdd * (edge.z_rises ? header.slew_lower_threshold_pct_rise
                                             : header.slew_lower_threshold_pct_fall) / 100;
    const double upper = vdd * (edge.z_rises ? header.slew_upper_threshold_pct_rise
                                             : header.slew_upper_threshold_pct_fall) / 100;

    // times
    const EdgeShape shape = shaped_edge(waveforms.of(high), header, edge.slew, high);
    const double settle =
        settle_time_constants * spec.drive_resistance * (edge.load + settle_extra_load) + settle_floor;
    const Window window = edge_window(shape.span(), settle, ramp_full_time(header, edge.slew, high));
    const double stop = ramp_start + window.stop;
    std::string enable_edge;
    for (std::size_t k = 0; k < shape.times.size(); ++k)
        enable_edge += fmt::format("{}{} {}", k ? " " : "", number(ramp_start + shape.times[k]),
                                   number(enable_off + (enable_on - enable_off) * shape.shares[k]));

    const std::string source = "decks/held_start.sp";
    return render_template(
        read_text(root / source),
        {{"cell", spec.name},
         {"kit", config.kit},
         {"corner", corner.name},
         {"models", join_lines(model_lines(config.models, config.model_includes, corner.process))},
         {"netlist", config.netlist.string()},
         {"temp", number(corner.temp)},
         {"seed", fmt::format("{}", config.seed)},
         {"vdd", number(vdd)},
         {"data_level", number(data_high ? vdd : 0)},
         {"enable_off", number(enable_off)},
         {"ramp_start", number(ramp_start)},
         {"enable_edge", enable_edge},
         {"ports", instance_ports(subckt.ports, spec.name, family, config.pins, {"a", "en", "z", "vp", "vg"})},
         {"load", number(edge.load)},
         {"release_start", number(ramp_start - release_lead - release_time)},
         {"release_end", number(ramp_start - release_lead)},
         {"z_start", number(edge.z_rises ? 0 : vdd)},
         {"hold_resistance", number(held_start_resistance)},
         {"step", number(window.max_step)},
         {"stop", number(stop)},
         {"enable_threshold", number(enable_threshold)},
         {"z_threshold", number(z_threshold)},
         {"z_edge", edge.z_rises ? "rise" : "fall"},
         {"slew_from", number(edge.z_rises ? lower : upper)},
         {"slew_to", number(edge.z_rises ? upper : lower)},
         {"z_end_at", number(stop - 1e-12)}},
        source);
}

HeldStartFigures read_held_start(const Results& results, const LibertyHeader& header, double vdd, bool z_rises,
                                 const std::string& what) {
    return figures_of(results, nullptr, header, vdd, z_rises, what);
}

HeldStartFigures run_held_start(const std::filesystem::path& root, const std::filesystem::path& folder,
                                const KitConfig& config, const std::string& corner_name, const std::string& cell,
                                const HeldStartEdge& edge, const DriverWaveforms& waveforms) {
    const Corner& corner = config.corner(corner_name);
    const LibertyHeader header = read_liberty_header(config.liberty_for(corner_name));
    const CellSpec spec = config.cell(cell, corner_name);
    const Subckt subckt = read_subckt(config.netlist, cell);
    const std::string deck = held_start_deck(root, config, corner, header, spec, subckt, edge, waveforms);

    const std::string what = fmt::format("{} {} held start (run folder {})", cell, corner_name, folder.string());
    const RunOutcome outcome = run_ngspice(folder, deck, config.spiceinit);
    const LogReport log = scan_log(outcome.log);
    if (outcome.exit_code != 0)
        throw Error(fmt::format("{}: ngspice exited with {}\n{}", what, outcome.exit_code,
                                log_excerpt(outcome.log, "rror")));
    if (!log.other_errors.empty())
        throw Error(fmt::format("{}: ngspice reported an error no measurement explains\n{}", what,
                                log_excerpt(outcome.log, log.other_errors.front())));
    if (!std::filesystem::exists(folder / "results.txt"))
        throw Error(fmt::format("{}: ngspice wrote no results", what));
    const Results results = parse_results(read_text(folder / "results.txt"), (folder / "results.txt").string());
    return figures_of(results, &log, header, corner.vdd, edge.z_rises, what);
}

}  // namespace uxtri
