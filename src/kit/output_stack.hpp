#pragma once

#include <string>
#include <vector>

#include "kit/kit_config.hpp"
#include "kit/netlist.hpp"

namespace uxtri {

// One device position of a series stack: the devices in parallel between two nets with one gate
struct StackLevel {
    std::string gate;
    std::string upper;                // net toward the output
    std::string lower;                // net toward the rail
    std::vector<Device> devices;
    bool data = false;                // data device, else enable device
};

// The transistors in series between the output and one rail, listed from the output
struct OutputStack {
    bool pull_up = false;             // p devices to the supply, else n devices to ground
    std::string rail;
    std::vector<StackLevel> levels;

    const StackLevel& data_level() const;
    const StackLevel& enable_level() const;
};

struct OutputStacks {
    OutputStack pull_down, pull_up;
};

// The output stacks of a cell. Each must be two device positions in series, one gated by the
// data pin or a net that the data pin drives, the other by the enable pin or a net it drives.
// Throws InputError naming the cell for any other arrangement.
OutputStacks find_output_stacks(const Subckt& cell, const Family& family, const PowerPins& pins);

}  // namespace uxtri
