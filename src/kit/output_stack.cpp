#include "kit/output_stack.hpp"

#include <algorithm>
#include <set>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

constexpr int most_levels = 4;

bool is_pull_up(const Device& device, const Subckt& cell, const PowerPins& pins) {
    if (device.bulk == pins.supply || (!pins.nwell.empty() && device.bulk == pins.nwell)) return true;
    if (device.bulk == pins.ground || (!pins.pwell.empty() && device.bulk == pins.pwell)) return false;
    throw InputError(fmt::format("{}: device {} has its bulk on {}, which is neither rail nor well", cell.name,
                                 device.name, device.bulk));
}

bool touches(const Device& device, const std::string& net) { return device.drain == net || device.source == net; }

const std::string& far_end(const Device& device, const std::string& net) {
    return device.drain == net ? device.source : device.drain;
}

// The pin itself, or a net that a device gated by the pin drives
bool driven_from(const Subckt& cell, const std::string& net, const std::string& pin) {
    if (net == pin) return true;
    return std::any_of(cell.devices.begin(), cell.devices.end(),
                       [&](const Device& d) { return d.gate == pin && touches(d, net); });
}

OutputStack trace_stack(const Subckt& cell, const Family& family, const PowerPins& pins, bool pull_up) {
    OutputStack stack;
    stack.pull_up = pull_up;
    stack.rail = pull_up ? pins.supply : pins.ground;
    const char* side = pull_up ? "pull-up" : "pull-down";

    std::set<std::string> used;
    std::string net = family.output_pin;
    while (net != stack.rail) {
        if (static_cast<int>(stack.levels.size()) == most_levels)
            throw InputError(fmt::format("{}: the {} path from {} does not reach {} within {} devices", cell.name,
                                         side, family.output_pin, stack.rail, most_levels));
        StackLevel level;
        level.upper = net;
        for (const auto& device : cell.devices) {
            if (!touches(device, net) || used.count(device.name)) continue;
            if (is_pull_up(device, cell, pins) != pull_up) {
                if (net == family.output_pin) continue;
                throw InputError(fmt::format("{}: inner {} node {} also reaches device {} of the other type",
                                             cell.name, side, net, device.name));
            }
            level.devices.push_back(device);
        }
        if (level.devices.empty())
            throw InputError(fmt::format("{}: no {} device continues from {}", cell.name, side, net));
        level.gate = level.devices.front().gate;
        level.lower = far_end(level.devices.front(), net);
        for (const auto& device : level.devices) {
            if (device.gate != level.gate || far_end(device, net) != level.lower)
                throw InputError(fmt::format("{}: the {} devices at {} are not one position of a series stack "
                                             "({} has gate {} and leads to {}, {} has gate {} and leads to {})",
                                             cell.name, side, net, level.devices.front().name, level.gate,
                                             level.lower, device.name, device.gate, far_end(device, net)));
            used.insert(device.name);
        }
        net = level.lower;
        stack.levels.push_back(std::move(level));
    }

    if (stack.levels.size() != 2)
        throw InputError(fmt::format("{}: the {} stack has {} device positions, and the study needs two (data "
                                     "and enable)", cell.name, side, stack.levels.size()));
    for (auto& level : stack.levels) {
        const bool data = driven_from(cell, level.gate, family.data_pin);
        const bool enable = driven_from(cell, level.gate, family.enable_pin);
        if (data == enable)
            throw InputError(fmt::format("{}: the {} gate {} is driven from {}", cell.name, side, level.gate,
                                         data ? "both the data and the enable pin" : "neither the data nor the enable pin"));
        level.data = data;
    }
    if (stack.levels[0].data == stack.levels[1].data)
        throw InputError(fmt::format("{}: both {} devices are {} devices", cell.name, side,
                                     stack.levels[0].data ? "data" : "enable"));
    return stack;
}

}  // namespace

const StackLevel& OutputStack::data_level() const {
    return levels.at(0).data ? levels.at(0) : levels.at(1);
}

const StackLevel& OutputStack::enable_level() const {
    return levels.at(0).data ? levels.at(1) : levels.at(0);
}

OutputStacks find_output_stacks(const Subckt& cell, const Family& family, const PowerPins& pins) {
    return {trace_stack(cell, family, pins, false), trace_stack(cell, family, pins, true)};
}

}  // namespace uxtri
