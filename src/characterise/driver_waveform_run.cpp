#include "characterise/driver_waveform_run.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "error.hpp"
#include "spice/progress.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "spice/waveform.hpp"
#include "util/text.hpp"

namespace uxtri {

std::vector<double> waveform_sweep() {
    std::vector<double> capacitors = {0};
    for (double c = 0.5e-15; capacitors.back() < 4e-12; c *= 1.4) capacitors.push_back(c);
    return capacitors;
}

namespace {

// Time at which samples k-1 and k cross level, by linear interpolation
double crossing(const std::vector<double>& time, const std::vector<double>& share, std::size_t k, double level) {
    const double f = (level - share[k - 1]) / (share[k] - share[k - 1]);
    return time[k - 1] + f * (time[k] - time[k - 1]);
}

}  // namespace

std::vector<double> edge_crossings(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                                   bool rising, double from, double to, const std::vector<double>& shares,
                                   const std::string& what, double band) {
    if (time.size() != volts.size() || time.size() < 2) throw Error(fmt::format("{}: no samples", what));
    std::vector<double> share(volts.size());
    for (std::size_t k = 0; k < volts.size(); ++k) share[k] = rising ? volts[k] / vdd : 1 - volts[k] / vdd;

    const auto first = static_cast<std::size_t>(std::lower_bound(time.begin(), time.end(), from) - time.begin());
    const auto last = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), to) - time.begin());
    if (first + 1 >= last) throw Error(fmt::format("{}: no samples between {:.4g} and {:.4g} ns", what, from * 1e9, to * 1e9));

    // the 50% point
    std::size_t half = first;
    while (half < last && share[half] < 0.5) ++half;
    if (half == last) throw Error(fmt::format("{}: the edge never reaches half its swing", what));

    // share 0: the last exit from the start band before the 50% point
    std::size_t exit = half;
    while (exit > first && !(share[exit - 1] <= band && share[exit] > band)) --exit;
    if (exit == first) throw Error(fmt::format("{}: the edge does not start within {:g}% of its rail", what, band * 100));

    // share 1: the first entry into the end band after it
    std::size_t entry = half;
    while (entry < last && share[entry] < 1 - band) ++entry;
    if (entry == last) throw Error(fmt::format("{}: the edge does not reach within {:g}% of its end rail by {:.4g} ns", what,
                                               band * 100, to * 1e9));

    // monotonic between them, within the band
    double highest = share[exit - 1];
    for (std::size_t k = exit; k <= entry; ++k) {
        highest = std::max(highest, share[k]);
        if (highest - share[k] > waveform_band)
            throw Error(fmt::format("{}: the edge turns back by {:.3g}% of its swing at {:.6g} ns, so it is not monotonic",
                                    what, (highest - share[k]) * 100, time[k] * 1e9));
    }

    std::vector<double> found;
    for (const double s : shares) {
        if (s <= 0) {
            found.push_back(crossing(time, share, exit, band));
            continue;
        }
        if (s >= 1) {
            found.push_back(crossing(time, share, entry, 1 - band));
            continue;
        }
        std::size_t k = exit;
        while (k <= entry && share[k] < s) ++k;
        found.push_back(crossing(time, share, k, s));
    }
    for (std::size_t k = 1; k < found.size(); ++k)
        if (!(found[k] > found[k - 1]))
            throw Error(fmt::format("{}: shares {:g} and {:g} are crossed at the same time", what, shares[k - 1], shares[k]));
    return found;
}

std::optional<double> capacitor_for(const std::vector<double>& capacitors, const std::vector<double>& times,
                                    double target, const std::string& what) {
    if (capacitors.size() != times.size() || capacitors.size() < 2)
        throw Error(fmt::format("{}: a sweep of {} capacitors and {} times", what, capacitors.size(), times.size()));
    for (std::size_t k = 1; k < times.size(); ++k)
        if (!(capacitors[k] > capacitors[k - 1]) || !(times[k] > times[k - 1]))
            throw Error(fmt::format("{}: the sweep's times do not rise with its capacitors at {:.4g} fF", what,
                                    capacitors[k] * 1e15));
    if (target <= times.front()) return std::nullopt;
    if (target > times.back())
        throw Error(fmt::format("{}: {:.4g} ps lies past the sweep's slowest edge, {:.4g} ps at {:.4g} fF", what,
                                target * 1e12, times.back() * 1e12, capacitors.back() * 1e15));
    std::size_t k = 1;
    while (times[k] < target) ++k;
    const double f = (target - times[k - 1]) / (times[k] - times[k - 1]);
    return capacitors[k - 1] + f * (capacitors[k] - capacitors[k - 1]);
}

double next_capacitor(double capacitor, double time, double earlier_capacitor, double earlier_time, double target) {
    if (time == earlier_time || capacitor == earlier_capacitor)
        throw Error("a secant of two equal points");
    return capacitor + (target - time) * (capacitor - earlier_capacitor) / (time - earlier_time);
}

std::vector<double> scaled_row(const std::vector<double>& crossings, const std::vector<double>& shares,
                               const LibertyHeader& header, bool rising, double slew) {
    DriverWaveform one{"row", {slew}, shares, {crossings}};
    return shaped_edge(one, header, slew, rising).times;
}

double replay_miss(const std::vector<double>& buffer, const std::vector<double>& replay, double slew,
                   const std::string& what) {
    if (buffer.size() != replay.size() || buffer.empty())
        throw Error(fmt::format("{}: a replay of {} shares against the buffer's {}", what, replay.size(), buffer.size()));
    double worst = 0;
    std::size_t at = 0;
    for (std::size_t k = 0; k < buffer.size(); ++k)
        if (std::abs(buffer[k] - replay[k]) / slew > worst) worst = std::abs(buffer[k] - replay[k]) / slew, at = k;
    if (worst > waveform_replay_share)
        throw Error(fmt::format("{}: the source crosses share {:g} {:.3f}% of the slew away from the buffer, past {:g}%",
                                what, stored_shares().size() == buffer.size() ? stored_shares()[at] : double(at),
                                worst * 100, waveform_replay_share * 100));
    return worst;
}

std::vector<double> waveform_slews(const std::vector<SessionCell>& cells) {
    std::set<double> slews;
    for (const auto& cell : cells) slews.insert(cell.spec.slews.begin(), cell.spec.slews.end());
    return {slews.begin(), slews.end()};
}

std::string describe_waveform_rows(const std::vector<WaveformRow>& rows) {
    std::string text;
    for (const auto& row : rows)
        text += fmt::format("driver waveform | {} at {:.4g} ps | {} | buffer {:.4g} ps, span {:.3f} slews | replay within "
                            "{:.3f}% of the slew | {} passes\n",
                            row.rising ? "rise" : "fall", row.slew * 1e12,
                            row.capacitor > 0 ? fmt::format("{:.4g} fF", row.capacitor * 1e15)
                                              : std::string("lightest load, the buffer is slower"),
                            row.buffer_slew * 1e12, row.span / row.slew, row.replay * 100, row.passes);
    return text;
}

Results pass_results(const RunOutcome& outcome, const std::filesystem::path& folder, const std::string& what) {
    const LogReport log = scan_log(outcome.log);
    if (outcome.exit_code != 0)
        throw Error(fmt::format("{}: ngspice exited with {} (run folder {})\n{}", what, outcome.exit_code,
                                folder.string(), log_excerpt(outcome.log, "rror")));
    if (!log.failed_measures.empty())
        throw Error(fmt::format("{}: ngspice could not measure {} (run folder {})\n{}", what,
                                *log.failed_measures.begin(), folder.string(),
                                log_excerpt(outcome.log, *log.failed_measures.begin())));
    if (!log.other_errors.empty())
        throw Error(fmt::format("{}: ngspice reported an error (run folder {})\n{}", what, folder.string(),
                                log_excerpt(outcome.log, log.other_errors.front())));
    return parse_results(read_text(folder / "results.txt"), (folder / "results.txt").string());
}

std::vector<double> file_crossings(const std::filesystem::path& file, const std::string& column, double vdd,
                                   bool rising, double from, double to, const std::string& what, double band) {
    const Waveforms waves = read_waveforms(file);
    return edge_crossings(waves.at("time"), waves.at(column), vdd, rising, from, to, stored_shares(),
                          fmt::format("{} ({})", what, file.string()), band);
}

std::string waveform_table(const std::vector<WaveformRow>& rows) {
    std::string text = "| Edge | Slew (ps) | Capacitor (fF) | Buffer's slew (ps) | Span (slews) | Replay (% of slew) |\n"
                       "|---|---:|---:|---:|---:|---:|\n";
    for (const auto& row : rows)
        text += fmt::format("| {} | {:.1f} | {} | {:.2f} | {:.3f} | {:.3f} |\n", row.rising ? "rise" : "fall",
                            row.slew * 1e12,
                            row.capacitor > 0 ? fmt::format("{:.3f}", row.capacitor * 1e15) : std::string("none, lightest load"),
                            row.buffer_slew * 1e12, row.span / row.slew, row.replay * 100);
    return text;
}

namespace {

constexpr double first_edge = 0.1e-9;
constexpr double sweep_resistance = 20e3;     // ohms, sizes the sweep's windows generously
constexpr double least_capacitor = 1e-18;

struct Transient {
    double capacitor[2] = {0, 0};     // fall, rise
    double stop = 0, step = 0;
    double fall_start = 0;
    std::string file;                 // wrdata, none when empty
    std::vector<double> replay[2];    // PWL of vfall and vrise, none when empty
};

class WaveformDeck {
public:
    WaveformDeck(const SessionSetup& setup) : setup_(setup), lv_(deck::levels_of(setup.header, setup.corner.vdd)) {}

    // one transient, its two measurements named name_rise and name_fall
    void add(const std::string& name, const Transient& t) {
        using deck::number;
        const double ramp = ramp_full_time(setup_.header, setup_.cells.front().spec.slews.front(), true);
        const double vdd = setup_.corner.vdd;
        text_ += fmt::format("\n* {}\ndestroy all\ndelete all\necho {}\n", name, step_marker(++count_));
        text_ += fmt::format("alter cfall = {}\nalter crise = {}\n", number(std::max(t.capacitor[0], least_capacitor)),
                             number(std::max(t.capacitor[1], least_capacitor)));
        text_ += fmt::format("alter @vin[pwl] = [ 0 0 {} 0 {} {} {} {} {} 0 ]\n", number(first_edge),
                             number(first_edge + ramp), number(vdd), number(t.fall_start), number(vdd),
                             number(t.fall_start + ramp));
        std::string saves = "save v(uxtri_or) v(uxtri_of)";
        if (!t.replay[0].empty()) {
            text_ += fmt::format("alter @vfall[pwl] = [{} ]\nalter @vrise[pwl] = [{} ]\n", values(t.replay[0]),
                                 values(t.replay[1]));
            saves += " v(uxtri_rr) v(uxtri_rf)";
        }
        text_ += saves + "\n";
        text_ += fmt::format("tran {0} {1} 0 {0}\n", number(t.step), number(t.stop));
        text_ += fmt::format("meas tran {}_rise trig v(uxtri_or) val={} rise=1 targ v(uxtri_or) val={} rise=1\n", name,
                             number(lv_.low_rise), number(lv_.high_rise));
        text_ += fmt::format("meas tran {}_fall trig v(uxtri_of) val={} fall=1 targ v(uxtri_of) val={} fall=1\n", name,
                             number(lv_.high_fall), number(lv_.low_fall));
        text_ += fmt::format("print {0}_rise >> results.txt\nprint {0}_fall >> results.txt\n", name);
        if (!t.file.empty())
            text_ += fmt::format("wrdata {} v(uxtri_or) v(uxtri_of){}\n", t.file,
                                 t.replay[0].empty() ? "" : " v(uxtri_rr) v(uxtri_rf)");
    }

    std::string render(const std::filesystem::path& root) const {
        const auto buffer = [&](const std::string& input, const std::string& output) {
            return buffer_ports(setup_.buffer_subckt.ports, setup_.buffer, setup_.pins, input, output, "uxtri_vp",
                                "uxtri_vg");
        };
        std::string pairs;
        for (const char* edge : {"r", "f"}) {
            pairs += fmt::format("xd{0} {1} {2}\n", edge, buffer("uxtri_in", fmt::format("uxtri_m{}", edge)), setup_.buffer.cell);
            pairs += fmt::format("xb{0} {1} {2}\n", edge, buffer(fmt::format("uxtri_m{}", edge), fmt::format("uxtri_o{}", edge)),
                                 setup_.buffer.cell);
        }
        const std::string source = "decks/waveform.sp";
        return render_template(
            read_text(root / source),
            {{"kit", setup_.kit}, {"corner", setup_.corner.name}, {"buffer", setup_.buffer.cell},
             {"models", join_lines(model_lines(setup_.models, setup_.model_includes, setup_.corner.process))},
             {"netlist", setup_.netlist.string()}, {"temp", deck::number(setup_.corner.temp)},
             {"vdd", deck::number(setup_.corner.vdd)}, {"pairs", pairs}, {"steps", text_}},
            source);
    }

    const deck::Levels& levels() const { return lv_; }

private:
    static std::string values(const std::vector<double>& points) {
        std::string text;
        for (const double v : points) text += " " + deck::number(v);
        return text;
    }

    const SessionSetup& setup_;
    deck::Levels lv_;
    std::string text_;
    int count_ = 0;
};

// Each pass's transients count on from the last pass's on the progress line.
Results run_pass(const std::filesystem::path& folder, const std::string& deck, const std::vector<std::string>& spiceinit,
                 const std::string& what, const StepCallback& on_step, int& done) {
    const int before = done;
    const RunOutcome outcome = run_ngspice(folder, deck, spiceinit, {}, [&](int ordinal) {
        done = before + ordinal;
        if (on_step) on_step(done);
    });
    return pass_results(outcome, folder, what);
}

}  // namespace

MeasuredWaveforms measure_driver_waveforms(const std::filesystem::path& root, const std::filesystem::path& folder,
                                           const SessionSetup& setup, const std::vector<std::string>& spiceinit,
                                           const std::vector<double>& slews, const StepCallback& on_step) {
    int done = 0;
    const std::string corner = fmt::format("{} {} driver waveform", setup.kit, setup.corner.name);
    if (slews.empty()) throw Error(fmt::format("{}: no slews", corner));
    const double derate = setup.header.slew_derate_from_library;
    const double ramp = ramp_full_time(setup.header, setup.cells.front().spec.slews.front(), true);
    const auto& shares = stored_shares();

    // capacitor sweep
    const std::vector<double> sweep = waveform_sweep();
    std::vector<double> swept[2];
    {
        WaveformDeck deck(setup);
        for (std::size_t k = 0; k < sweep.size(); ++k) {
            Transient t;
            t.capacitor[0] = t.capacitor[1] = sweep[k];
            const double window = ramp + 12 * sweep_resistance * sweep[k] + 1e-9;
            t.fall_start = first_edge + window;
            t.stop = t.fall_start + window;
            t.step = window / 2000;
            deck.add(fmt::format("sw{}", k), t);
        }
        const Results results = run_pass(folder / "sweep", deck.render(root), spiceinit, corner + ", capacitor sweep",
                                         on_step, done);
        for (std::size_t k = 0; k < sweep.size(); ++k)
            for (const int rising : {0, 1}) swept[rising].push_back(results.at(fmt::format("sw{}_{}", k, rising ? "rise" : "fall")));
    }

    // rows, each edge's capacitor moved until the buffer's slew is the row's
    struct Row {
        double target = 0;
        std::optional<double> capacitor;
        std::vector<std::pair<double, double>> tried;    // (capacitor, time)
        bool settled = false;
        std::string file;
        double fall_start = 0, stop = 0, step = 0;
    };
    std::vector<Row> rows[2];
    for (const int rising : {0, 1})
        for (const double slew : slews) {
            Row row;
            row.target = slew * derate;
            row.capacitor = capacitor_for(sweep, swept[rising], row.target,
                                          fmt::format("{}, {} row at {:.4g} ps", corner, rising ? "rise" : "fall", slew * 1e12));
            rows[rising].push_back(row);
        }
    // The sweep's slew of an edge at a capacitor. Both pairs make both edges, and the pair that
    // falls into the heavier capacitor rises slowly too, so the rising window waits for it.
    const auto swept_at = [&](int rising, double capacitor) {
        std::size_t j = 1;
        while (j + 1 < sweep.size() && sweep[j] < capacitor) ++j;
        const double f = (capacitor - sweep[j - 1]) / (sweep[j] - sweep[j - 1]);
        return swept[rising][j - 1] + f * (swept[rising][j] - swept[rising][j - 1]);
    };
    const auto timing = [&](std::size_t k, Transient& t) {
        t.capacitor[0] = rows[0][k].capacitor.value_or(0);
        t.capacitor[1] = rows[1][k].capacitor.value_or(0);
        const double rising = std::max({rows[1][k].target, swept_at(1, t.capacitor[0]), swept_at(1, t.capacitor[1])});
        const double falling = std::max(rows[0][k].target, swept_at(0, t.capacitor[0]));
        t.fall_start = first_edge + ramp + 8 * rising + 0.5e-9;
        t.stop = t.fall_start + ramp + 8 * falling + 0.5e-9;
        const double fastest = std::min(std::max(rows[0][k].target, swept[0].front()), std::max(rows[1][k].target, swept[1].front()));
        t.step = std::max(fastest / 100, 0.05e-12);
    };
    for (int pass = 1; pass <= waveform_passes; ++pass) {
        std::vector<std::size_t> open;
        for (std::size_t k = 0; k < slews.size(); ++k)
            if (!rows[0][k].settled || !rows[1][k].settled) open.push_back(k);
        if (open.empty()) break;
        WaveformDeck deck(setup);
        const std::string name = fmt::format("rows{}", pass);
        for (const std::size_t k : open) {
            Transient t;
            timing(k, t);
            t.file = fmt::format("row{}.txt", k);
            deck.add(fmt::format("rw{}", k), t);
            for (const int rising : {0, 1}) {
                rows[rising][k].file = (folder / name / t.file).string();
                rows[rising][k].fall_start = t.fall_start;
                rows[rising][k].stop = t.stop;
            }
        }
        const Results results = run_pass(folder / name, deck.render(root), spiceinit, fmt::format("{}, rows pass {}", corner, pass),
                                         on_step, done);
        for (const std::size_t k : open)
            for (const int rising : {0, 1}) {
                Row& row = rows[rising][k];
                if (row.settled) continue;
                const double time = results.at(fmt::format("rw{}_{}", k, rising ? "rise" : "fall"));
                if (!row.capacitor) {
                    row.settled = true;
                    continue;
                }
                row.tried.emplace_back(*row.capacitor, time);
                if (std::abs(time / row.target - 1) <= waveform_slew_tolerance) {
                    row.settled = true;
                    continue;
                }
                if (pass == waveform_passes)
                    throw Error(fmt::format("{}: the {} row at {:.4g} ps takes {:.4g} ps between the slew thresholds after "
                                            "{} passes, against {:.4g} ps",
                                            corner, rising ? "rise" : "fall", slews[k] * 1e12, time * 1e12, pass,
                                            row.target * 1e12));
                // the secant of the last two, or of this one and the sweep's two around it
                double earlier_capacitor = 0, earlier_time = 0;
                if (row.tried.size() >= 2) {
                    std::tie(earlier_capacitor, earlier_time) = row.tried[row.tried.size() - 2];
                } else {
                    std::size_t j = 1;
                    while (j + 1 < sweep.size() && sweep[j] < *row.capacitor) ++j;
                    const double slope = (swept[rising][j] - swept[rising][j - 1]) / (sweep[j] - sweep[j - 1]);
                    earlier_capacitor = *row.capacitor - sweep[j] + sweep[j - 1];
                    earlier_time = time - slope * (sweep[j] - sweep[j - 1]);
                }
                row.capacitor = next_capacitor(*row.capacitor, time, earlier_capacitor, earlier_time, row.target);
                if (!(*row.capacitor > 0))
                    throw Error(fmt::format("{}: the {} row at {:.4g} ps asks for a capacitor of {:.4g} fF", corner,
                                            rising ? "rise" : "fall", slews[k] * 1e12, *row.capacitor * 1e15));
            }
    }

    // shares of every row
    MeasuredWaveforms measured;
    DriverWaveform group[2];
    std::vector<std::vector<double>> crossings[2];
    for (const int rising : {0, 1}) {
        group[rising].name = fmt::format("{}_buffer_{}", setup.kit, rising ? "rise" : "fall");
        group[rising].slews = slews;
        group[rising].shares = shares;
        for (std::size_t k = 0; k < slews.size(); ++k) {
            const Row& row = rows[rising][k];
            const std::string what = fmt::format("{}, {} row at {:.4g} ps", corner, rising ? "rise" : "fall",
                                                 slews[k] * 1e12);
            const double from = rising ? first_edge : row.fall_start;
            const double to = rising ? row.fall_start : row.stop;
            crossings[rising].push_back(file_crossings(row.file, rising ? "v(uxtri_or)" : "v(uxtri_of)",
                                                       setup.corner.vdd, rising, from, to, what));
            group[rising].times.push_back(scaled_row(crossings[rising].back(), shares, setup.header, rising, slews[k]));
        }
    }

    // replay of every written row beside its buffer
    {
        WaveformDeck deck(setup);
        std::vector<double> buffer_slews[2];
        for (std::size_t k = 0; k < slews.size(); ++k) {
            Transient t;
            timing(k, t);
            t.file = fmt::format("replay{}.txt", k);
            for (const int rising : {0, 1}) {
                const auto& cross = crossings[rising][k];
                const auto& written = group[rising].times[k];
                // the written row at the buffer's own slew, from its share 0
                const double own = (cross.back() - cross.front()) / written.back();
                buffer_slews[rising].push_back(own * slews[k] * derate);
                std::vector<double>& pwl = t.replay[rising];
                const double start = rising ? 0 : setup.corner.vdd;
                pwl = {0, start};
                for (std::size_t j = 0; j < shares.size(); ++j) {
                    pwl.push_back(cross.front() + written[j] * own);
                    pwl.push_back(rising ? shares[j] * setup.corner.vdd : (1 - shares[j]) * setup.corner.vdd);
                }
            }
            deck.add(fmt::format("rp{}", k), t);
        }
        run_pass(folder / "replay", deck.render(root), spiceinit, corner + ", replay", on_step, done);
        for (std::size_t k = 0; k < slews.size(); ++k) {
            const auto file = folder / "replay" / fmt::format("replay{}.txt", k);
            for (const int rising : {0, 1}) {
                const Row& row = rows[rising][k];
                const std::string what = fmt::format("{}, replay of the {} row at {:.4g} ps", corner,
                                                     rising ? "rise" : "fall", slews[k] * 1e12);
                const double from = rising ? first_edge : row.fall_start;
                const double to = rising ? row.fall_start : row.stop;
                const auto buffer = file_crossings(file, rising ? "v(uxtri_or)" : "v(uxtri_of)", setup.corner.vdd,
                                                   rising, from, to, what + ", buffer");
                const auto replay = file_crossings(file, rising ? "v(uxtri_rr)" : "v(uxtri_rf)", setup.corner.vdd,
                                                   rising, from, to, what + ", source", 0);
                const double miss = replay_miss(buffer, replay, buffer_slews[rising][k], what);
                WaveformRow report;
                report.slew = slews[k];
                report.rising = rising;
                report.capacitor = row.capacitor.value_or(0);
                report.buffer_slew = buffer_slews[rising][k];
                report.span = group[rising].times[k].back();
                report.replay = miss;
                report.passes = static_cast<int>(row.tried.size());
                measured.rows.push_back(report);
            }
        }
    }
    measured.waveforms = {group[1], group[0]};
    return measured;
}

}  // namespace uxtri
