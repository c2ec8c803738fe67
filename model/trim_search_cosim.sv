// ------------------------------------------------------------------
// trim_search_cosim.sv   trim_search for ngspice's d_cosim bridge
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's Icarus bridge (ivlng) stalls on a port wider than 32 bits, so the 45 trim bits leave in two
// halves. The bench restores no stored codes: load is held low.
module trim_search_cosim #(
    parameter int SETTLE = 3,
    parameter int VOTES  = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  tap,
    input  logic [3:0]  dout,
    output logic        busy,
    output logic        done,
    output logic        bad_tap,
    output logic [23:0] trim_low,
    output logic [20:0] trim_high
);

    logic [44:0] trim;

    trim_search #(.TAPS(15), .BITS(3), .SETTLE(SETTLE), .VOTES(VOTES)) search (
        .clk(clk), .rst_n(rst_n), .start(start), .tap(tap), .load(1'b0), .load_codes(45'd0),
        .busy(busy), .done(done), .bad_tap(bad_tap), .dout(dout), .trim(trim)
    );

    assign trim_low  = trim[23:0];
    assign trim_high = trim[44:24];

endmodule
