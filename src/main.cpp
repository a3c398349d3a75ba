#include <iostream>
#include <thread>
#include <unistd.h>

#include <CLI/CLI.hpp>

#include "characterise/characterise.hpp"
#include "error.hpp"
#include "paths/mapping.hpp"
#include "paths/paths.hpp"
#include "provenance/provenance.hpp"
#include "recheck/between.hpp"
#include "util/pending.hpp"
#include "recheck/recheck.hpp"
#include "study/study.hpp"

#include <fstream>
#include <sstream>

int main(int argc, char** argv) {
    CLI::App app{"Uxtri: three-state cell characterisation with ngspice"};
    app.require_subcommand(1);

    uxtri::CharacteriseOptions options;
    options.jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::string arcs = "all";
    auto* characterise = app.add_subcommand("characterise", "simulate the cells and write Liberty");
    characterise->add_option("--kit", options.kit, "kit, as cells/KIT.toml names it")->required();
    characterise->add_option("--corner", options.corners, "corner (repeatable; default every corner)");
    characterise->add_option("--cells", options.cells, "cells (default every cell of the kit)");
    characterise->add_option("--arcs", arcs, "all, data, enable or disable");
    characterise->add_option("-j,--jobs", options.jobs, "parallel ngspice sessions");
    characterise->add_option("--build", options.build, "build folder");
    characterise->add_option("--root", options.root, "project root, where cells/, decks/ and signoff/ lie");
    std::string progress = "auto";
    const auto progress_modes = CLI::IsMember({"auto", "lines", "none"});
    characterise
        ->add_option("--progress", progress,
                     "auto (an updating line on a terminal, else lines), lines (one a tenth of the steps) or none")
        ->check(progress_modes);

    uxtri::RecheckOptions recheck_options;
    recheck_options.jobs = options.jobs;
    auto* recheck = app.add_subcommand(
        "recheck", "hold signoff's own ngspice figures of the items under 'tool:' rows to the written tables");
    recheck->add_option("--kit", recheck_options.kit, "kit")->required();
    recheck->add_option("--report", recheck_options.report, "signoff's report.json");
    recheck->add_option("--pending", recheck_options.pending, "pending list");
    recheck->add_option("--lib-dir", recheck_options.lib_dir, "folder of the written libraries (default liberty/KIT)");
    recheck->add_option("-j,--jobs", recheck_options.jobs, "parallel ngspice runs of the held-start items");
    recheck->add_option("--build", recheck_options.build, "build folder");

    uxtri::BetweenOptions between_options;
    between_options.jobs = options.jobs;
    auto* between = app.add_subcommand("between", "simulate between grid points and compare with the written tables");
    between->add_option("--kit", between_options.kit, "kit")->required();
    between->add_option("--corner", between_options.corners,
                        "corner (repeatable; default every corner with a library in the folder)");
    between->add_option("--lib-dir", between_options.lib_dir, "folder of the written libraries (default BUILD/liberty/KIT)");
    between->add_flag("--every-cell", between_options.every_cell,
                      "the centre of every grid cell instead of the fixed points (outside CI)");
    between->add_option("-j,--jobs", between_options.jobs, "parallel ngspice sessions");
    between->add_option("--build", between_options.build, "build folder");
    between->add_option("--root", between_options.root, "project root, where cells/, decks/ and signoff/ lie");
    between->add_option("--progress", progress, "auto, lines or none, as for characterise")->check(progress_modes);

    uxtri::StudyOptions study_options;
    auto* study = app.add_subcommand(
        "study", "the methods and the written tables against the direct runs at the study points");
    study->add_option("--kit", study_options.kit, "kit")->required();
    study->add_option("--corner", study_options.corners, "corner (repeatable; default every corner with a study.json)");
    study->add_option("--lib-dir", study_options.lib_dir, "folder of the written libraries (default BUILD/liberty/KIT)");
    study->add_option("--out", study_options.out, "folder of the reports");
    study->add_option("--build", study_options.build, "build folder");
    study->add_option("--root", study_options.root, "project root, where cells/ lies and git names the commit");
    study->add_option("--pending", study_options.pending, "pending list, whose rows may hold a check's miss");

    uxtri::PathsOptions paths_options;
    auto* paths = app.add_subcommand("paths", "time the kit's paths in OpenSTA and ngspice, with SPEF and SDF");
    paths->add_option("--kit", paths_options.kit, "kit")->required();
    paths->add_option("--corner", paths_options.corner, "corner (default $SIGNOFF_CORNER)");
    paths->add_option("--lib", paths_options.lib, "Liberty file (default liberty/KIT/KIT__CORNER.lib)");
    paths->add_option("--header", paths_options.header, "models header (default $SIGNOFF_HEADER)");
    paths->add_option("--netlist", paths_options.netlist, "cell netlists (default $SIGNOFF_NETLIST)");
    paths->add_option("--run", paths_options.run, "run folder (default $SIGNOFF_DIR, else build/paths/KIT/CORNER)");
    paths->add_option("--report", paths_options.report, "report file (default RUN/paths_KIT_CORNER.md)");
    paths->add_option("--root", paths_options.root, "project root, where paths/, decks/ and sta/ lie");
    paths->add_flag("--kit-models", paths_options.kit_models,
                    "load the models and cell netlist that cells/KIT.toml names, in place of signoff's");

    uxtri::MapOptions map_options;
    auto* map = app.add_subcommand("map", "map synth/bus.v onto a written library with Yosys and read it in OpenSTA");
    map->add_option("--kit", map_options.kit, "kit")->required();
    map->add_option("--corner", map_options.corner, "corner (default $SIGNOFF_CORNER)");
    map->add_option("--lib", map_options.lib, "Liberty file (default liberty/KIT/KIT__CORNER.lib)");
    map->add_option("--run", map_options.run, "run folder (default $SIGNOFF_DIR, else build/map/KIT/CORNER)");
    map->add_option("--root", map_options.root, "project root, where synth/ lies");
    map->add_flag("--every-corner", map_options.every_corner, "map onto the library of every corner of the kit");

    uxtri::ProvenanceOptions provenance_options;
    auto* provenance = app.add_subcommand(
        "provenance", "hold every committed library, study report and path report to the digest of today's inputs");
    provenance->add_option("--kit", provenance_options.kits, "kit (repeatable; default every cells/KIT.toml)");
    provenance->add_option("--root", provenance_options.root, "project root");
    provenance->add_option("--pending", provenance_options.pending, "pending list, under the root");
    provenance->add_flag("--list", provenance_options.list, "print the files of each corner's digest, sorted");

    std::string pending_path;
    auto* pending = app.add_subcommand("pending", "print the pending list; fail when an accuracy gate stands on it");
    pending->add_option("file", pending_path, "pending list")->required();

    CLI11_PARSE(app, argc, argv);

    try {
        const auto mode = uxtri::progress_mode(progress, isatty(STDOUT_FILENO) != 0);
        if (*characterise) {
            options.arcs = uxtri::parse_arc_set(arcs);
            options.progress = mode;
            return uxtri::characterise(options);
        }
        if (*recheck) return uxtri::recheck(recheck_options);
        if (*between) {
            between_options.progress = mode;
            return uxtri::between(between_options);
        }
        if (*study) return uxtri::study(study_options);
        if (*paths) return uxtri::paths(paths_options);
        if (*map) return uxtri::map_design(map_options);
        if (*provenance) return uxtri::provenance(provenance_options);
        if (*pending) {
            std::ifstream in(pending_path);
            if (!in) throw uxtri::Error(pending_path + " is missing");
            std::stringstream text;
            text << in.rdbuf();
            const auto rows = uxtri::parse_pending(text.str(), pending_path);
            std::cout << "pending (" << rows.size() << " rows):\n" << text.str();
            const auto held = uxtri::accuracy_rows(rows);
            for (const auto& row : held)
                std::cerr << "error: " << pending_path << ":" << row.line << ": accuracy gate " << row.key
                          << " stands on the pending list\n";
            return held.empty() ? 0 : 1;
        }
    } catch (const uxtri::Error& e) {
        std::cerr << "error: " << e.what() << "\n";
        return e.code;
    } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
