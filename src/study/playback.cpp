#include "study/playback.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "deck/session.hpp"
#include "deck/steps.hpp"
#include "error.hpp"
#include "methods/switching_charge.hpp"
#include "spice/checks.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

using deck::number;

// The swept stack's current at |Vgs| = |Vds| = VDD, the sweep's last point
double stack_current(const CellStudy& cell, bool rise, const std::string& arc) {
    const std::string side = rise ? "pull_up" : "pull_down";
    for (const auto& stack : cell.stacks)
        if (stack.side == side) {
            const SweepCurve& curve = arc == "data" ? stack.data : stack.enable;
            if (curve.current.empty()) break;
            return curve.current.back();
        }
    throw Error(fmt::format("{}: no {} sweep of the {} gate", cell.name, side, arc));
}

// Time from an item's step to its measured event, which sizes the transient
double span(const PlaybackItem& item) {
    if (item.method == Method::load_slew_line) return item.resistance * item.capacitance;
    return item.formula;
}

}  // namespace

std::vector<PlaybackItem> playback_items(const std::vector<EdgeFits>& edges, const std::vector<CellStudy>& cells,
                                         double vdd) {
    std::vector<PlaybackItem> items;
    for (const auto& cell : cells) {
        for (const auto& point : cell.points) {
            const auto edge = std::find_if(edges.begin(), edges.end(), [&](const EdgeFits& e) {
                return e.cell == cell.name && e.arc == point.arc && e.rise == point.rise;
            });
            if (edge == edges.end()) continue;
            for (const Method method : all_methods) {
                const auto formula = predict(*edge, method, cell, point.load, point.slew, vdd);
                if (!formula) continue;
                PlaybackItem item;
                item.cell = cell.name;
                item.arc = point.arc;
                item.rise = point.rise;
                item.index = point.index;
                item.method = method;
                item.slew = point.slew;
                item.load = point.load;
                item.direct = predicts_transition(method) ? point.transition : point.delay;
                item.formula = *formula;
                const double external = point.load - cell.z_capacitance;
                switch (method) {
                    case Method::closed_form:
                    case Method::closed_form_scaled:
                        item.vt0 = edge->square_law->vt0;
                        item.beta = edge->square_law->beta;
                        item.stack_current = stack_current(cell, point.rise, point.arc);
                        item.capacitance =
                            point.load * (method == Method::closed_form ? 1 : *edge->closed_form_scale);
                        break;
                    case Method::load_line:
                        item.resistance = edge->load_line->resistance;
                        item.capacitance = edge->load_line->intrinsic + external;
                        break;
                    case Method::load_slew_line:
                        // The slew term often leaves C_int below -C_load, where no capacitor could stand
                        // for it, so R C_int goes into the step's delay with s S_in.
                        item.resistance = edge->load_slew_line->resistance;
                        item.capacitance = external;
                        item.step_delay = edge->load_slew_line->resistance * edge->load_slew_line->intrinsic +
                                          edge->load_slew_line->slew_coefficient * point.slew;
                        break;
                    case Method::switching_charge:
                    case Method::switching_scaled:
                        item.current = edge->switching->on_current - edge->switching->off_current;
                        item.capacitance = effective_load(edge->switching->charge, vdd, external) *
                                           (method == Method::switching_charge ? 1 : *edge->switching_scale);
                        break;
                }
                if (!(item.capacitance > 0))
                    item.problem = fmt::format("its capacitor of {:.4g} fF cannot be simulated",
                                               item.capacitance * 1e15);
                items.push_back(item);
            }
        }
    }
    return items;
}

PlaybackDeck playback_deck(const std::filesystem::path& root, const std::vector<PlaybackItem>& items,
                           const std::string& kit, const std::string& corner, double vdd, double temperature) {
    PlaybackDeck out;
    out.keys.resize(items.size());
    std::string steps;
    int step = 0;
    for (std::size_t first = 0; first < items.size();) {
        // one transient per study point of a cell
        std::size_t last = first;
        const auto same_point = [&](const PlaybackItem& a, const PlaybackItem& b) {
            return a.cell == b.cell && a.arc == b.arc && a.rise == b.rise && a.index == b.index;
        };
        while (last < items.size() && same_point(items[last], items[first])) ++last;

        const PlaybackItem& head = items[first];
        const bool rise = head.rise;
        double longest = 0, lead = 0, late = 0;
        for (std::size_t i = first; i < last; ++i) {
            if (!items[i].problem.empty()) continue;
            longest = std::max(longest, std::abs(span(items[i])));
            lead = std::max(lead, -items[i].step_delay);
            late = std::max(late, items[i].step_delay);
        }
        const double t0 = 10e-12 + lead;
        // Four times the slowest formula catches a playback up to four times as slow. The step
        // is not cut to the fastest circuit of the point, because ngspice resolves a short time
        // constant after the source's breakpoint by itself, and steps of a 500th of it took
        // 4.9 million steps on sky130_fd_sc_hd for results within 0.1% of these.
        const double stop = t0 + late + 4 * longest;
        const double max_step = stop / 4000;

        steps += fmt::format("\n* {} {} arc, output {}, study point {}\n", head.cell, head.arc, edge_name(rise),
                             head.index);
        std::string params = fmt::format("t0={} lfrom={} lto={} direction={}", number(t0), number(rise ? 0 : vdd),
                                         number(rise ? vdd : 0), rise ? 1 : -1);
        std::vector<std::pair<std::string, std::string>> measures;   // key, line
        for (std::size_t i = first; i < last; ++i) {
            const PlaybackItem& item = items[i];
            if (!item.problem.empty()) continue;
            const std::string key = fmt::format("pb{}_{}", step, method_slug(item.method));
            out.keys[i] = key;
            const double half = 0.5 * vdd, lto = rise ? vdd : 0;
            switch (item.method) {
                case Method::closed_form:
                case Method::closed_form_scaled: {
                    const bool scaled = item.method == Method::closed_form_scaled;
                    params += rise ? fmt::format(" pvt={} pkp={}", number(-item.vt0), number(item.beta))
                                   : fmt::format(" nvt={} nkp={}", number(item.vt0), number(item.beta));
                    params += fmt::format(" {}={}", scaled ? "cfkc" : "cfc", number(item.capacitance));
                    const std::string node = fmt::format("pb_cf{}{}", scaled ? "k" : "", rise ? "p" : "n");
                    const char* sense = rise ? "rise" : "fall";
                    measures.emplace_back(key, fmt::format("meas tran {} trig v({}) val={} {}=1 targ v({}) val={} {}=1",
                                                           key, node, number(rise ? 0.1 * vdd : 0.9 * vdd), sense,
                                                           node, number(rise ? 0.9 * vdd : 0.1 * vdd), sense));
                    measures.emplace_back(key + "_i",
                                          fmt::format("let {}_i = abs(i({})[0])", key, rise ? "vchp" : "vchn"));
                    break;
                }
                case Method::load_line:
                    params += fmt::format(" llr={} llc={}", number(item.resistance), number(item.capacitance));
                    measures.emplace_back(key, fmt::format("meas tran {} trig at={} targ v(pb_ll) val={} cross=1", key,
                                                           number(t0), number(half)));
                    break;
                case Method::load_slew_line:
                    params += fmt::format(" lsr={} lsc={} lsd={}", number(item.resistance), number(item.capacitance),
                                          number(item.step_delay));
                    measures.emplace_back(key, fmt::format("meas tran {} trig at={} targ v(pb_ls) val={} cross=1", key,
                                                           number(t0), number(half)));
                    break;
                case Method::switching_charge:
                case Method::switching_scaled: {
                    const bool scaled = item.method == Method::switching_scaled;
                    params += fmt::format(" sci={} {}={}", number(item.current), scaled ? "sckc" : "scc",
                                          number(item.capacitance));
                    measures.emplace_back(key, fmt::format("meas tran {} trig at={} targ v({}) val={} cross=1", key,
                                                           number(t0), scaled ? "pb_sk" : "pb_sc", number(lto)));
                    break;
                }
            }
        }
        first = last;
        if (measures.empty()) continue;

        // alterparam takes one parameter a line
        for (std::size_t at = 0; at < params.size();) {
            const std::size_t end = std::min(params.find(' ', at), params.size());
            steps += "alterparam " + params.substr(at, end - at) + "\n";
            at = end + 1;
        }
        steps += "reset\n";
        steps += "save v(pb_cfn) v(pb_cfkn) v(pb_cfp) v(pb_cfkp) i(vchn) i(vchp) v(pb_ll) v(pb_ls) v(pb_sc) v(pb_sk)\n";
        steps += fmt::format("tran {0} {1} 0 {0}\n", number(max_step), number(stop));
        for (const auto& [key, line] : measures) steps += fmt::format("{}\nprint {} >> results.txt\n", line, key);
        steps += "destroy all\n";
        ++step;
    }
    out.deck = render_template(read_text(root / "decks/playback.sp"),
                               {{"kit", kit}, {"corner", corner}, {"temp", number(temperature)},
                                {"vdd", number(vdd)}, {"steps", steps}},
                               "decks/playback.sp");
    return out;
}

void run_playback(const std::filesystem::path& root, const std::filesystem::path& folder,
                  std::vector<PlaybackItem>& items, const std::string& kit, const std::string& corner, double vdd,
                  double temperature) {
    const PlaybackDeck deck = playback_deck(root, items, kit, corner, vdd, temperature);
    const RunOutcome outcome = run_ngspice(folder, deck.deck, {"set num_threads=1"});
    const LogReport log = scan_log(outcome.log);
    if (outcome.exit_code != 0)
        throw Error(fmt::format("playback of {} at {}: ngspice exited with {} (run folder {})\n{}", kit, corner,
                                outcome.exit_code, folder.string(), log_excerpt(outcome.log, "rror")));
    if (!log.other_errors.empty())
        throw Error(fmt::format("playback of {} at {}: ngspice reported an error no measurement explains (run folder "
                                "{})\n{}",
                                kit, corner, folder.string(), log_excerpt(outcome.log, log.other_errors.front())));
    const Results results = parse_results(read_text(folder / "results.txt"), (folder / "results.txt").string());

    for (std::size_t i = 0; i < items.size(); ++i) {
        PlaybackItem& item = items[i];
        if (!item.problem.empty()) continue;
        const std::string& key = deck.keys[i];
        if (!results.has(key)) {
            item.problem = log.failed_measures.count(key) ? "ngspice could not measure the playback"
                                                          : "the playback is missing from results.txt";
            continue;
        }
        item.played = results.at(key);
        if (predicts_transition(item.method)) {
            if (!results.has(key + "_i")) {
                item.problem = "the playback device's current is missing from results.txt";
                continue;
            }
            item.device_current = results.at(key + "_i");
        }
    }
}

std::optional<std::string> playback_miss(const PlaybackItem& item) {
    const std::string where = fmt::format("{}: {} {} arc, output {}, study point {}", method_name(item.method),
                                          item.cell, item.arc, edge_name(item.rise), item.index);
    if (!item.problem.empty()) return fmt::format("{}: {}", where, item.problem);
    if (!item.played) return fmt::format("{}: not played back", where);
    // The slew line's step can come early by nearly the whole charging time, so its sum may be a
    // small difference of two long times. It is held to 1% of the longer of the sum and R C_load,
    // the time the playback resolves.
    const double scale = item.method == Method::load_slew_line
                             ? std::max(std::abs(item.formula), item.resistance * item.capacitance)
                             : std::abs(item.formula);
    if (!(std::abs(*item.played - item.formula) <= playback_bound_pct / 100 * scale))
        return fmt::format("{}: the playback gives {:.3f} ps against {:.3f} ps by formula, more than {:g}% of {:.3f} ps "
                           "apart",
                           where, *item.played * 1e12, item.formula * 1e12, playback_bound_pct, scale * 1e12);
    if (predicts_transition(item.method) && !item.device_current)
        return fmt::format("{}: the playback device's current was not measured", where);
    return std::nullopt;
}

}  // namespace uxtri
