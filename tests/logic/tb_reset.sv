// ==============================================================================
// tb_reset.sv  unknown outputs of the phase logic after reset
// ==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module tb_reset;

    // ------------------------------------------------------------------ settings
    localparam real PERIOD    = 1000.0;
    localparam real CLK_TO_D1 = 0.6;
    localparam real D1_TO_D2  = 3.1;
    localparam real D2_TO_D3  = 4.4;
    localparam real D3_TO_D4  = 5.3;
    localparam real RELEASE   = 5250.0;
    localparam real JUDGED    = 1250.0;
    localparam real SAMPLE    = 0.5;
    localparam int  CYCLES    = 16;
    localparam int  OUTPUTS   = 8;

    // ------------------------------------------------------------------ stimulus
    // RST_N is low from time zero with no edge, and DEC stays unknown until the
    // release, so only the reset can set the outputs.
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic dec   = 1'bx;
    int   seed  = 11;

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #(RELEASE) rst_n = 1'b1;
        forever @(negedge clk) #40.0 dec = $random(seed);
    end

    wire D1, D2, D3, D4;
    assign #(CLK_TO_D1)                                  D1 = clk;
    assign #(CLK_TO_D1 + D1_TO_D2)                       D2 = clk;
    assign #(CLK_TO_D1 + D1_TO_D2 + D2_TO_D3)            D3 = clk;
    assign #(CLK_TO_D1 + D1_TO_D2 + D2_TO_D3 + D3_TO_D4) D4 = clk;

    // ------------------------------------------------------------------ design
    wire RST, CLP, STM, SMP, HLD, RFS, INIT, BITS;

    phase_logic dut (.D1(D1), .D2(D2), .D3(D3), .D4(D4), .RST_N(rst_n), .DEC(dec),
                     .RST(RST), .CLP(CLP), .STM(STM), .SMP(SMP), .HLD(HLD), .RFS(RFS), .INIT(INIT),
                     .BITS(BITS));

    // ------------------------------------------------------------------ judge
    // From the second CLK rise on, every output is sampled every half
    // nanosecond and at each of its own changes.
    string names [OUTPUTS] = '{"RST", "CLP", "STM", "SMP", "HLD", "RFS", "INIT", "BITS"};
    wire [OUTPUTS-1:0] outputs = {BITS, INIT, RFS, HLD, SMP, STM, CLP, RST};
    bit  [OUTPUTS-1:0] unknown;
    int  samples = 0;

    task automatic judge;
        if ($realtime < JUDGED) return;
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown %s at %0.3f ns", names[i], $realtime);
            end
    endtask

    always #(SAMPLE) judge;
    always @(outputs) #0.001 judge;

    // ------------------------------------------------------------------ verdict
    initial begin
        #(CYCLES * PERIOD);
        if (samples < 1000) begin
            $display("reset test: only %0d samples", samples);
            $fatal(1);
        end
        $display("reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

`default_nettype wire
