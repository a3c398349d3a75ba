#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>

#include "error.hpp"
#include "liberty/characterise.hpp"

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

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise) {
            options.arcs = uxtri::parse_arc_set(arcs);
            return uxtri::characterise(options);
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
