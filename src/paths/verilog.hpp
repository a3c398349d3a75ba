#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

struct Instance {
    std::string cell;
    std::string name;
    std::map<std::string, std::string> pins;   // pin to net, or to "1'b0" and "1'b1"
    int line = 0;
};

struct Module {
    std::string name;
    std::vector<std::string> inputs, outputs, wires;
    std::vector<Instance> instances;
};

// One flat module of scalar nets with named connections, as paths/KIT.v is written:
// ANSI or plain port declarations, wire declarations, and cell instances whose pins
// go to a net or to the constants 1'b0 and 1'b1. Anything else throws InputError
// naming the source and line.
Module parse_structural_verilog(std::string_view text, const std::string& source);
Module read_structural_verilog(const std::filesystem::path& path);

bool is_constant(const std::string& net);

}  // namespace uxtri
