#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "spice/checks.hpp"

namespace uxtri {

std::string leakage_when(const Family& family, int data, int enable_pin) {
    return fmt::format("{}{}&{}{}", data ? "" : "!", family.data_pin, enable_pin ? "" : "!",
                       family.enable_pin);
}

void assemble_leakage(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.arcs != ArcSet::all) return;
    const auto& spec = setup.cells[assembly.c].spec;
    const auto& fam = setup.cells[assembly.c].family;
    const Results& r = assembly.r;
    CellOutcome& out = assembly.out;
    Cell& cell = assembly.cell;

    double sum = 0;
    for (int a = 0; a < 2; ++a)
        for (int pin = 0; pin < 2; ++pin) {
            const std::string state = fmt::format("a{}e{}", a, pin);
            const double power = r.at(assembly.key("leak", state, "power", 0, 0));
            const double check = r.at(assembly.key("leak", state, "check", 0, 0));
            cell.leakage.push_back({leakage_when(fam, a, pin), power});
            sum += power;
            out.checks.push_back({spec.name,
                                  fmt::format("leakage {} at gmin {:g} S against {:g} S",
                                              leakage_when(fam, a, pin), leakage_gmin, leakage_gmin / 10),
                                  power * 1e12, check * 1e12, "pW", within(power, check, leakage_check_pct, 0)});
        }
    cell.cell_leakage_power = sum / 4;
}

}  // namespace uxtri
