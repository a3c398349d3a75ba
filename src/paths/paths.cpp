#include "paths/paths.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "error.hpp"
#include "kit/inputs.hpp"
#include "kit/kit_config.hpp"
#include "kit/liberty_header.hpp"
#include "kit/netlist.hpp"
#include "liberty/reader.hpp"
#include "paths/bench.hpp"
#include "paths/sta.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "study/study.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace fs = std::filesystem;

namespace {

std::string from_environment(const std::string& given, const char* variable, const char* what) {
    if (!given.empty()) return given;
    const char* value = std::getenv(variable);
    if (!value || !*value) throw InputError(fmt::format("no {}: give it, or run under signoff, which sets ${}", what, variable));
    return value;
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw Error(fmt::format("cannot write {}", path.string()));
}

void refuse_complaints(const ToolRun& run, const std::string& what, const fs::path& log) {
    if (run.exit_code != 0) throw Error(fmt::format("{} exited with {} ({})", what, run.exit_code, log.string()));
    const auto lines = complaints(run.log);
    if (!lines.empty()) throw Error(fmt::format("{} complained ({}): {}", what, log.string(), lines.front()));
}

// Arrival of a named pin among a path's points
const StaPoint& point_at(const std::vector<StaPoint>& points, const std::string& pin, const std::string& source) {
    for (const auto& point : points)
        if (point.pin == pin) return point;
    throw Error(fmt::format("{}: the path does not pass {}", source, pin));
}

StaPath read_sta_path(const fs::path& file, const TimedPath& path) {
    if (!fs::exists(file)) throw Error(fmt::format("OpenSTA wrote no {}", file.string()));
    StaPath result;
    result.points = parse_sta_path(read_text(file), file.string());
    if (result.points.front().pin != path.input)
        throw Error(fmt::format("{}: the path starts at {}, not {}", file.string(), result.points.front().pin, path.input));
    if (result.points.back().pin != path.output)
        throw Error(fmt::format("{}: the path ends at {}, not {}", file.string(), result.points.back().pin, path.output));
    result.arrivals.push_back(result.points.front().arrival);
    for (const auto& stage : path.stages) {
        point_at(result.points, stage.instance + "/" + stage.from_pin, file.string());
        result.arrivals.push_back(point_at(result.points, stage.instance + "/" + stage.to_pin, file.string()).arrival);
    }
    return result;
}

std::string path_key(int path, const std::string& edge) { return fmt::format("p{}_{}", path, edge); }

fs::path library_file(const PathsOptions& options, const KitConfig& kit, const std::string& corner) {
    if (!options.lib.empty()) return options.lib;
    return options.root / "liberty" / kit.kit / fmt::format("{}__{}.lib", kit.kit, corner);
}

}  // namespace

StaTiming time_in_sta(const fs::path& root, const fs::path& run, const fs::path& lib, const Library& library,
                      const LibertyHeader& header, const PathNetlist& netlist, const PathsConfig& config) {
    fs::create_directories(run);
    // an earlier run's reports must not stand in for this one's
    for (const auto& entry : fs::directory_iterator(run)) {
        const std::string name = entry.path().filename().string();
        if (name.starts_with("sta_s") || name.starts_with("sdf_s") || name.starts_with("paths_s") || name == "sta.log")
            fs::remove_all(entry.path());
    }
    write_file(run / "paths.spef", write_spef(netlist));
    write_file(run / "paths.v", read_text(root / config.netlist));

    // OpenSTA, and its SDF read back
    std::string path_list;
    for (std::size_t p = 0; p < netlist.paths.size(); ++p)
        for (const auto& edge : netlist.paths[p].input_edges)
            path_list += fmt::format(" {{p{} {} {} {} {}}}", p, netlist.paths[p].input, netlist.paths[p].output, edge,
                                     path_edges(netlist.paths[p], edge, netlist.families, netlist.module).back());
    std::string slew_list;
    for (double slew : config.slews) slew_list += fmt::format(" {}", deck::number(slew / header.time_scale));
    const std::string common = fmt::format(
        "set uxtri_liberty {}\nset uxtri_verilog paths.v\nset uxtri_top {}\nset uxtri_paths {{{}}}\nset uxtri_out .\n",
        tcl_word(fs::absolute(lib).string()), config.top, path_list);
    write_file(run / "run.tcl", common + fmt::format("set uxtri_spef paths.spef\nset uxtri_slews {{{}}}\nsource {}\n",
                                                     slew_list, tcl_word(fs::absolute(root / "sta/paths.tcl").string())));
    refuse_complaints(run_sta(run, "run.tcl", "sta.log"), "OpenSTA", run / "sta.log");

    StaTiming result;
    result.by_slew.resize(config.slews.size());
    auto& sta = result.by_slew;
    double& longest = result.longest;
    for (std::size_t s = 0; s < config.slews.size(); ++s) {
        for (std::size_t p = 0; p < netlist.paths.size(); ++p) {
            const TimedPath& path = netlist.paths[p];
            for (const auto& edge : path.input_edges) {
                const fs::path file = run / fmt::format("sta_s{}_p{}_{}.json", s, p, edge);
                StaPath timed = read_sta_path(file, path);
                const auto edges = path_edges(path, edge, netlist.families, netlist.module);
                for (std::size_t k = 0; k < path.stages.size(); ++k) {
                    const Stage& stage = path.stages[k];
                    check_stage_range(library, stage, edges[k + 1],
                                      point_at(timed.points, stage.instance + "/" + stage.from_pin, file.string()),
                                      point_at(timed.points, stage.instance + "/" + stage.to_pin, file.string()));
                }
                longest = std::max(longest, timed.arrivals.back() - timed.arrivals.front());
                sta[s].emplace(path_key(static_cast<int>(p), edge), std::move(timed));
            }
        }

        const fs::path written = run / fmt::format("sta_s{}.sdf", s);
        if (!fs::exists(written)) throw Error(fmt::format("OpenSTA wrote no {}", written.string()));
        write_file(run / fmt::format("paths_s{}.sdf", s), expand_enable_iopaths(read_text(written), netlist, written.string()));

        const fs::path folder = run / fmt::format("sdf_s{}", s);
        fs::create_directories(folder);
        fs::copy_file(run / "paths.v", folder / "paths.v", fs::copy_options::overwrite_existing);
        write_file(folder / "sdf_run.tcl",
                   common + fmt::format("set uxtri_sdf ../paths_s{}.sdf\nset uxtri_slew {}\nsource {}\n", s,
                                        deck::number(config.slews[s] / header.time_scale),
                                        tcl_word(fs::absolute(root / "sta/sdf.tcl").string())));
        refuse_complaints(run_sta(folder, "sdf_run.tcl", "sta.log"), "OpenSTA reading the SDF back", folder / "sta.log");
        for (std::size_t p = 0; p < netlist.paths.size(); ++p)
            for (const auto& edge : netlist.paths[p].input_edges) {
                const StaPath back = read_sta_path(folder / fmt::format("sdf_p{}_{}.json", p, edge), netlist.paths[p]);
                const StaPath& first = sta[s].at(path_key(static_cast<int>(p), edge));
                const double delay = first.arrivals.back() - first.arrivals.front();
                const double again = back.arrivals.back() - back.arrivals.front();
                if (std::abs(again - delay) > std::max(1e-3 * delay, 0.1e-12))
                    throw Error(fmt::format("path {} {}: {:.2f} ps read back from the SDF against {:.2f} ps", netlist.paths[p].name,
                                            edge, again * 1e12, delay * 1e12));
            }
    }

    return result;
}

int paths(const PathsOptions& options) {
    const KitConfig kit = load_kit_config(options.root, options.kit);
    const std::string corner = from_environment(options.corner, "SIGNOFF_CORNER", "corner");
    return paths(options, read_liberty(library_file(options, kit, kit.corner(corner).name)));
}

int paths(const PathsOptions& options, const Library& library) {
    const fs::path root = options.root;
    const KitConfig kit = load_kit_config(root, options.kit);
    const std::string corner_name = from_environment(options.corner, "SIGNOFF_CORNER", "corner");
    const Corner& corner = kit.corner(corner_name);
    const fs::path lib = library_file(options, kit, corner.name);
    const char* signoff_dir = std::getenv("SIGNOFF_DIR");
    const fs::path run = !options.run.empty() ? options.run
                         : signoff_dir && *signoff_dir
                             ? fs::path(signoff_dir)
                             : root / "build" / "paths" / kit.kit / corner.name;
    fs::create_directories(run);
    fs::path header_file, netlist_file;
    if (options.kit_models) {
        if (!options.header.empty() || !options.netlist.empty())
            throw InputError("--kit-models takes the place of --header and --netlist");
        header_file = run / "kit_header.spice";
        write_file(header_file, fmt::format("* {} models of cells/{}.toml\n{}\n.temp {}\n.param vdd={}\n", corner.name,
                                            kit.kit, join_lines(model_lines(kit.models, kit.model_includes, corner.process)),
                                            deck::number(corner.temp), deck::number(corner.vdd)));
        netlist_file = kit.netlist;
    } else {
        header_file = from_environment(options.header.string(), "SIGNOFF_HEADER", "models header");
        netlist_file = from_environment(options.netlist.string(), "SIGNOFF_NETLIST", "cell netlist");
    }
    const fs::path report = options.report.empty() ? run / fmt::format("paths_{}_{}.md", kit.kit, corner.name)
                                                   : options.report;

    // netlist, library and wires
    const fs::path config_file = root / "paths" / (kit.kit + ".toml");
    if (!fs::exists(config_file)) throw InputError(fmt::format("{} is missing", config_file.string()));
    const PathsConfig config = parse_paths_config(read_text(config_file), config_file.string());
    if (library.corner != corner.name)
        throw InputError(fmt::format("{} is written for {}, not {}", lib.string(), library.corner, corner.name));
    const LibertyHeader header = read_liberty_header(lib);
    const DriverWaveforms waveforms = input_waveforms(library, lib.string());
    const std::string digest = inputs_digest(root, kit, corner.name);
    const Module module = read_structural_verilog(root / config.netlist);
    if (module.name != config.top)
        throw InputError(fmt::format("{} holds module {}, not {}", config.netlist.string(), module.name, config.top));
    const PathNetlist netlist = build_path_netlist(module, kit, library, config.wires);
    std::map<std::string, Subckt> subckts;
    for (const auto& cell : library.cells) subckts.emplace(cell.name, read_subckt(netlist_file, cell.name));

    const StaTiming sta = time_in_sta(root, run, lib, library, header, netlist, config);
    const double longest = sta.longest;

    // ngspice, one run a slew
    const std::string deck_template = read_text(root / "decks/paths.sp");
    const std::string instances = spice_instances(netlist, subckts, kit.pins);
    std::vector<EdgeTiming> timings;
    for (std::size_t s = 0; s < config.slews.size(); ++s) {
        const EdgeTimes times = edge_times(longest, longest_edge(waveforms, header, config.slews[s]));
        const std::string deck =
            paths_deck(deck_template, netlist, header, waveforms, corner.vdd, config.slews[s], times, instances,
                       {{"top", config.top}, {"kit", kit.kit}, {"corner", corner.name},
                        {"header", fs::absolute(header_file).string()},
                        {"netlist", fs::absolute(netlist_file).string()}});
        const fs::path folder = run / fmt::format("spice_s{}", s);
        const RunOutcome outcome = run_ngspice(folder, deck, kit.spiceinit);
        const LogReport log = scan_log(outcome.log);
        if (outcome.exit_code != 0 || !log.other_errors.empty())
            throw Error(fmt::format("ngspice failed in {}:\n{}", folder.string(),
                                    log_excerpt(outcome.log, log.other_errors.empty() ? "rror" : log.other_errors.front())));
        if (!fs::exists(folder / "results.txt")) throw Error(fmt::format("ngspice wrote no results in {}", folder.string()));
        const Results results = parse_results(read_text(folder / "results.txt"), (folder / "results.txt").string());

        for (std::size_t p = 0; p < netlist.paths.size(); ++p) {
            const TimedPath& path = netlist.paths[p];
            for (std::size_t e = 0; e < path.input_edges.size(); ++e) {
                const std::string& edge = path.input_edges[e];
                const std::string what = fmt::format("{} path {}, input {}", path.enable ? "enable" : "data", path.name, edge);
                const double start = e == 0 ? times.first : times.second;
                const double end = e == 0 ? times.second : times.stop;
                if (path.enable) {
                    const std::string name = fmt::format("p{}_hold", p);
                    if (log.failed_measures.count(name) || !results.has(name))
                        throw Error(fmt::format("{}: the three-state net was not measured at the edge", what));
                    const auto edges = path_edges(path, edge, netlist.families, netlist.module);
                    const double held = edges[1] == "rise" ? 0 : corner.vdd;
                    if (std::abs(results.at(name) - held) > 0.1 * corner.vdd)
                        throw Error(fmt::format("{}: {} stood at {:.3f} V at the edge, not at the other rail ({:.3f} V)",
                                                what, path.stages.front().to_net, results.at(name), held));
                }

                EdgeTiming timing;
                timing.path = static_cast<int>(p);
                timing.input_edge = edge;
                timing.slew = config.slews[s];
                timing.sta = sta.by_slew[s].at(path_key(static_cast<int>(p), edge)).arrivals;
                for (std::size_t j = 0; j <= path.stages.size(); ++j) {
                    const std::string name = measure_name(static_cast<int>(p), static_cast<int>(e), static_cast<int>(j));
                    if (log.failed_measures.count(name) || !results.has(name))
                        throw Error(fmt::format("{}: {} did not switch after the edge ({} failed)", what,
                                                j == 0 ? path.input : path.stages[j - 1].to_net, name));
                    const double at = results.at(name);
                    if (at < start || at > end)
                        throw Error(fmt::format("{}: {} switched at {:.4g} ns, outside its edge's window", what,
                                                j == 0 ? path.input : path.stages[j - 1].to_net, at * 1e9));
                    timing.spice.push_back(at);
                }
                timings.push_back(std::move(timing));
            }
        }
    }

    // figures
    const double worst = worst_path_error_pct(timings);
    double worst_stage_ps = 0, mean = 0;
    for (const auto& timing : timings) {
        worst_stage_ps = std::max(worst_stage_ps, std::abs(worst_stage(timing).error()) * 1e12);
        mean += path_error_pct(timing) / static_cast<double>(timings.size());
    }
    const std::string command = fmt::format("uxtri paths --kit {} --corner {}", kit.kit, corner.name);
    std::string commit;
    try {
        commit = describe_commit(root);
    } catch (const Error&) {
        commit = "(no git)";
    }
    write_file(report, paths_report(netlist, config, timings, command, commit, digest));

    std::cout << fmt::format("timed_edges = {}\n", timings.size());
    std::cout << fmt::format("mean_error_pct = {:.3f}\n", mean);
    std::cout << fmt::format("worst_stage_error_ps = {:.3f}\n", worst_stage_ps);
    std::cout << fmt::format("worst_error_pct = {:.3f}\n", worst);
    return 0;
}

}  // namespace uxtri
