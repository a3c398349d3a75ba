// The bus with a driver of our own on each three-state net. With the probe enabled a
// net that the bus leaves floating takes the probe's value, and one that the bus
// drives conflicts, so a difference in the z behaviour shows up as a difference in
// value or as a failed conflict assertion of tribuf -formal.
module bus_probe (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire en_a,
    input  wire en_b,
    input  wire en_c_n,
    input  wire x,
    input  wire y,
    input  wire s,
    input  wire line_enable,
    input  wire line_value,
    input  wire pick_enable,
    input  wire pick_value,
    output wire line_out,
    output wire line_n,
    output wire pick_out
);
    wire line, pick;

    bus dut (.a(a), .b(b), .c(c), .en_a(en_a), .en_b(en_b), .en_c_n(en_c_n), .x(x), .y(y), .s(s),
             .line(line), .line_n(line_n), .pick(pick));

    assign line = line_enable ? line_value : 1'bz;
    assign pick = pick_enable ? pick_value : 1'bz;
    assign line_out = line;
    assign pick_out = pick;
endmodule
