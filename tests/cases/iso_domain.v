// a sleeping domain's outputs clamped high beside an always-on clock, combinational only,
// so that a mapped netlist needs both the inverter and the OR-style isolation cell
module iso_domain (
    input        clk,
    input        sleep,
    input  [3:0] data,
    output       clk_n,
    output [3:0] held,
    output       both,
    output       differ
);
    wire [3:0] clamped = data | {4{sleep}};

    assign clk_n  = ~clk;
    assign held   = clamped;
    assign both   = clamped[0] & clamped[1];
    assign differ = clamped[2] ^ clamped[3];
endmodule
