#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

struct Device {
    std::string name;       // X0
    std::string drain, gate, source, bulk;
    std::string model;      // sky130_fd_pr__nfet_01v8
    std::map<std::string, std::string> params;   // lower-case keys, values as written
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// The named subcircuit of a kit SPICE or CDL file (continuation lines joined, case of
// names kept). Throws InputError naming the file and the cell when it is not there.
Subckt read_subckt(const std::filesystem::path& netlist, const std::string& cell);
Subckt parse_subckt(std::string_view text, const std::string& cell, const std::string& source);

// Cell area in square microns from the MACRO's SIZE in a LEF file.
double read_lef_area(const std::filesystem::path& lef, const std::string& cell);
double parse_lef_area(std::string_view text, const std::string& cell, const std::string& source);

// Letters, digits and underscores, not starting with a digit.
bool is_plain_identifier(std::string_view name);

}  // namespace uxtri
