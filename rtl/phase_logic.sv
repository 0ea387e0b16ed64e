// ==============================================================================
// phase_logic.sv  reset synchroniser, phase decode and BITS register
// ==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module phase_logic (
    input  wire  D1,
    input  wire  D2,
    input  wire  D3,
    input  wire  D4,
    input  wire  RST_N,
    input  wire  DEC,
    output wire  RST,
    output wire  CLP,
    output wire  STM,
    output wire  SMP,
    output wire  HLD,
    output wire  RFS,
    output wire  INIT,
    output logic BITS
);

    logic released;

    // reset synchroniser
    // The release is clocked by D3 rising (A3). RST and CLP are high and STM is
    // low at that moment anyway, so lifting the force cannot cut a runt pulse.
    always_ff @(posedge D3 or negedge RST_N)
        if (!RST_N) released <= 1'b0;
        else        released <= 1'b1;

    assign INIT = ~released;

    // phase decode
    // Every term is a two- or three-input AND or NOR of taps that change one at
    // a time, a few nanoseconds apart, so no output can glitch.
    assign HLD = D1 & D3;                   // A3 to B1
    assign RST = HLD | ~released;           // A3 to B1
    assign CLP = (D2 & D3) | ~released;     // A3 to B2
    assign STM = ~(D2 | D3 | ~released);    // B3 to A2
    assign SMP = ~(D1 | D3);                // B3 to A1
    assign RFS = D3 & ~D4;                  // A3 to A4

    // bitstream register
    // DEC settles after B1 and holds through phase A, so D1 rising samples it
    // with half a cycle of margin.
    always_ff @(posedge D1 or negedge released)
        if (!released) BITS <= 1'b0;
        else           BITS <= DEC;

endmodule

`default_nettype wire
