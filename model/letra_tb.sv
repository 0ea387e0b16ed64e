// =============================================================================
// letra_tb.sv  stimulus and per-cycle record of the model
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module letra_tb;

    // -------------------------------------------------------------- run settings
    // stimulus: 1 sine, 2 triangle (ramp up and back), 0 constant

    integer stimulus   = 1;
    integer settle     = 2000;
    integer cycles     = 50000;
    real    amplitude  = 25.0;
    real    frequency  = 200.0;
    real    center     = 0.0;
    real    cpar       = 2.0;
    string  csv        = "model.csv";

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  cdiff_ff = 0.0;
    real  cpar_pf;
    logic dec;
    real  level_ff, x_ff;

    letra_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cdiff_ff (cdiff_ff),
        .cpar_pf  (cpar_pf),
        .dec      (dec),
        .level_ff (level_ff),
        .x_ff     (x_ff)
    );

    // -------------------------------------------------------------- stimulus

    function automatic real input_at(input integer cycle);
        real phase;
        phase = frequency * cycle * 1.0e-6;
        phase = phase - $floor(phase);
        case (stimulus)
            1:       return center + amplitude * $sin(6.283185307179586 * phase);
            2:       return center + amplitude * (phase < 0.5 ? 4.0 * phase - 1.0 : 3.0 - 4.0 * phase);
            default: return center;
        endcase
    endfunction

    // -------------------------------------------------------------- run

    integer file, cycle;

    initial begin
        void'($value$plusargs("stimulus=%d", stimulus));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude_ff=%f", amplitude));
        void'($value$plusargs("frequency_hz=%f", frequency));
        void'($value$plusargs("center_ff=%f", center));
        void'($value$plusargs("cpar_pf=%f", cpar));
        void'($value$plusargs("csv=%s", csv));
        cpar_pf = cpar;

        file = $fopen(csv, "w");
        if (file == 0) begin
            $display("letra_tb: cannot open %s", csv);
            $finish(1);
        end
        $fdisplay(file, "cycle,cdiff_ff,x_ff,level_ff,dec");

        cdiff_ff = input_at(-settle);
        #2000 rst_n = 1'b1;
        #250;

        // The input enters the front end before the CLK rise that samples it.
        for (cycle = -settle; cycle < cycles; cycle = cycle + 1) begin
            cdiff_ff = input_at(cycle);
            #250 clk = 1'b1;
            #1 if (cycle >= 0)
                $fdisplay(file, "%0d,%.6f,%.6f,%.6f,%0d", cycle, cdiff_ff, x_ff, level_ff, dec);
            #249 clk = 1'b0;
            #500;
        end

        $fclose(file);
        $display("letra_tb: %0d cycles written to %s", cycles, csv);
        $finish(0);
    end

endmodule

`default_nettype wire
