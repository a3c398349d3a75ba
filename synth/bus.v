// A small three-state bus built from inverters and three-state buffers only. Three
// drivers share the line (one with inverted data, one with an active-low enable) and
// the line is read back through an inverter. A second net picks x or y with a pair of
// drivers enabled by s and !s.

// One driver onto a shared net. We give each driver an inout port of its own instance
// because Yosys's check counts every output-only cell port on a net as a driver, and
// three-state cells on one flat net then fail check -assert as conflicting drivers.
module bus_driver (
    input  wire data,
    input  wire enable,
    inout  wire line
);
    assign line = enable ? data : 1'bz;
endmodule

module bus (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire en_a,
    input  wire en_b,
    input  wire en_c_n,
    input  wire x,
    input  wire y,
    input  wire s,
    inout  wire line,
    output wire line_n,
    inout  wire pick
);
    // shared line
    bus_driver drive_a (.data(a),  .enable(en_a),    .line(line));
    bus_driver drive_b (.data(~b), .enable(en_b),    .line(line));
    bus_driver drive_c (.data(c),  .enable(~en_c_n), .line(line));

    // read back
    assign line_n = ~line;

    // 2:1 select
    bus_driver pick_x (.data(x), .enable(s),  .line(pick));
    bus_driver pick_y (.data(y), .enable(~s), .line(pick));
endmodule
