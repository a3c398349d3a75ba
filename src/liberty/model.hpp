#pragma once

#include <string>
#include <vector>

namespace uxtri {

// Values are SI here; the writer turns them into the header's units.
struct Table {
    std::vector<double> index_1;                 // input_net_transition, s
    std::vector<double> index_2;                 // total_output_net_capacitance, F
    std::vector<std::vector<double>> values;     // [index_1][index_2]
    bool scalar = false;                         // a single value, values[0][0]
    // A table with no index_2 runs along index_1 in its one row, values[0][i].
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;      // positive_unate, negative_unate
    std::string timing_type;       // combinational, three_state_enable, three_state_disable
    Table cell_rise, cell_fall, rise_transition, fall_transition;   // s
    std::string comment;           // written above the group when not empty
};

struct EnergyArc {
    std::string related_pin;       // empty in an input pin's own group
    std::string when;              // empty for none
    Table rise_power, fall_power;  // J per transition
};

struct Pin {
    std::string name;
    std::string direction;         // input, output
    double capacitance = 0;        // F
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    double max_transition = 0;     // s, inputs; not written when 0
    double max_capacitance = 0;    // F, outputs; not written when 0
    std::string function;          // outputs only
    std::string three_state;
    std::vector<TimingArc> timing;
    std::vector<EnergyArc> internal_power;
    std::string driver_waveform_rise, driver_waveform_fall;    // inputs, names of the library's groups
};

struct PgPin {
    std::string name;
    std::string pg_type;           // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

struct LeakageState {
    std::string when;
    double value = 0;              // W
};

struct Cell {
    std::string name;
    double area = 0;               // um^2
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
    std::vector<LeakageState> leakage;
    double cell_leakage_power = 0; // W, the mean of the states
};

// One normalized_driver_waveform group: each row the times, from share 0, at which an edge of
// the row's slew has made each share of its swing. A falling edge's shares count its swing
// from VDD down, as signoff reads them.
struct DriverWaveform {
    std::string name;                          // driver_waveform_name, sky130hd_buffer_rise
    std::vector<double> slews;                 // index_1, s
    std::vector<double> shares;                // index_2, 0 to 1
    std::vector<std::vector<double>> times;    // [slew][share], s
};

struct Library {
    std::string name;              // sky130hd__tt_025C_1v80
    std::string generator;         // the command line that made it, for the first line
    std::string inputs_digest;     // sha256:..., for the second line; none when empty
    std::string corner;            // operating_conditions name
    double nom_voltage = 0, nom_temperature = 0, nom_process = 1;
    std::vector<std::pair<std::string, double>> voltage_map;
    std::vector<DriverWaveform> driver_waveforms;
    std::vector<Cell> cells;
};

}  // namespace uxtri
