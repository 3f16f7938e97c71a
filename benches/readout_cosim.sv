// Co-simulation wrapper of readout_ctrl

`timescale 1ns / 1ps
`default_nettype none

// Keep every port at 32 bits or less, because ngspice's Icarus interface stalls on a wider one.
module readout_cosim (
    input  wire [24:0] IN,
    output wire [31:0] THERM_LOW,
    output wire [30:0] THERM_HIGH,
    output wire [22:0] OUT
);

    // Drive RST inverted, because the bench's output driver on RST is an inverter. Its output is high while
    // the bridges still give 0 V in the operating point, so the integrator starts in reset.
    wire reset;
    assign OUT[20] = ~reset;

    readout_ctrl control (
        .CLK(IN[24]),
        .RST_N(IN[23]),
        .START(IN[22]),
        .CODE(IN[21:12]),
        .SETTLE(IN[11:2]),
        .CHOP(IN[1]),
        .ZC(IN[0]),
        .ZC_CLK(OUT[22]),
        .EN(OUT[21]),
        .RST(reset),
        .DIS(OUT[19]),
        .POL(OUT[18]),
        .THERM({THERM_HIGH, THERM_LOW}),
        .BIN(OUT[17:14]),
        .RESULT(OUT[13:3]),
        .SIGN(OUT[2]),
        .OVF(OUT[1]),
        .READY(OUT[0])
    );

endmodule

`default_nettype wire
