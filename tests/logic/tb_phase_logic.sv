// ==============================================================================
// tb_phase_logic.sv  phase logic around the behavioural model
// ==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module tb_phase_logic;

    // ------------------------------------------------------------------ settings
    // The tap delays are unequal, so a phase decoded from the wrong tap moves.
    localparam real PERIOD    = 1000.0;
    localparam real CLK_TO_D1 = 0.6;
    localparam real D1_TO_D2  = 3.1;
    localparam real D2_TO_D3  = 4.4;
    localparam real D3_TO_D4  = 5.3;
    localparam real MIN_GAP   = 2.0;
    localparam real DECIDE    = 40.0;
    localparam real STEP_FF   = 8.3;
    localparam real SWEEP_FF  = STEP_FF / 32.0;
    localparam int  RESET     = 6;
    localparam int  STEP_AT   = 100;
    localparam int  CYCLES    = 240;
    localparam int  WINDOW    = 64;
    localparam int  SETTLE    = 36;
    localparam int  SHOWN     = 20;

    // ------------------------------------------------------------------ stimulus
    logic clk = 1'b0;
    logic rst_n;
    real  cdiff_ff = 20.0;
    real  cpar_pf  = 2.0;
    int   cycle    = 0;

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) cycle <= cycle + 1;

    initial begin
        rst_n = 1'b0;
        #(RESET * PERIOD + 250.0) rst_n = 1'b1;
    end

    always @(posedge clk) if (cycle == STEP_AT) cdiff_ff <= -30.0;

    // taps of the delay line
    wire D1, D2, D3, D4;
    assign #(CLK_TO_D1)                                  D1 = clk;
    assign #(CLK_TO_D1 + D1_TO_D2)                       D2 = clk;
    assign #(CLK_TO_D1 + D1_TO_D2 + D2_TO_D3)            D3 = clk;
    assign #(CLK_TO_D1 + D1_TO_D2 + D2_TO_D3 + D3_TO_D4) D4 = clk;

    // ------------------------------------------------------------------ design
    logic dec;
    real  level_ff, x_ff;
    wire  DEC;
    wire  RST, CLP, STM, SMP, HLD, RFS, INIT, BITS;

    letra_model model (.clk(clk), .rst_n(rst_n), .cdiff_ff(cdiff_ff), .cpar_pf(cpar_pf),
                       .dec(dec), .level_ff(level_ff), .x_ff(x_ff));

    // The model decides at the CLK rise, the comparator only after B1. DEC
    // follows the falling edge here, as it does through the latch and the
    // level shifter.
    assign #(PERIOD / 2 + DECIDE) DEC = dec;

    phase_logic dut (.D1(D1), .D2(D2), .D3(D3), .D4(D4), .RST_N(rst_n), .DEC(DEC),
                     .RST(RST), .CLP(CLP), .STM(STM), .SMP(SMP), .HLD(HLD), .RFS(RFS), .INIT(INIT),
                     .BITS(BITS));

    // ------------------------------------------------------------------ bookkeeping
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN) $display("miss at %0.3f ns, cycle %0d: %s", $realtime, cycle, what);
        end
    endtask

    realtime d1_rise, d1_fall, d2_rise, d2_fall, d3_rise, d3_fall, d4_rise, d4_fall;
    always @(posedge D1) d1_rise = $realtime;
    always @(negedge D1) d1_fall = $realtime;
    always @(posedge D2) d2_rise = $realtime;
    always @(negedge D2) d2_fall = $realtime;
    always @(posedge D3) d3_rise = $realtime;
    always @(negedge D3) d3_fall = $realtime;
    always @(posedge D4) d4_rise = $realtime;
    always @(negedge D4) d4_fall = $realtime;

    function automatic bit at_tap(input realtime at, input realtime tap);
        return at - tap < 0.001 && at - tap > -0.001;
    endfunction

    // The first cycle may still hold unknown states, and the release cycle is
    // judged by its edges alone.
    bit judged, in_reset;
    always @(posedge clk) begin
        judged   <= cycle >= 1;
        in_reset <= !rst_n;
    end

    // ------------------------------------------------------------------ phase edges
    // Every output edge must fall on the tap edge that the phase table gives it.
    // The check waits 1 ps, so the tap records of the same instant are in.
    localparam int SMP_ = 0, HLD_ = 1, RFS_ = 2, STM_ = 3, RST_ = 4, CLP_ = 5, INIT_ = 6, PHASES = 7;
    string   names [PHASES] = '{"SMP", "HLD", "RFS", "STM", "RST", "CLP", "INIT"};
    int      toggles [PHASES];
    realtime last_rise [PHASES];
    realtime last_fall [PHASES];

    task automatic judge_edge(input int phase, input logic value, input realtime rise_tap,
                              input realtime fall_tap, input bit held);
        realtime at;
        at = $realtime;
        #0.001;
        if (!judged) return;
        if (value) last_rise[phase] = at; else last_fall[phase] = at;
        toggles[phase]++;
        check(value !== 1'bx && value !== 1'bz, $sformatf("%s unknown", names[phase]));
        check(!held, $sformatf("%s moved while the logic was held in reset", names[phase]));
        check(at_tap(at, value ? rise_tap : fall_tap),
              $sformatf("%s %s off its tap edge", names[phase], value ? "rose" : "fell"));
    endtask

    always @(SMP)  judge_edge(SMP_,  SMP,  d3_fall, d1_rise, 1'b0);
    always @(HLD)  judge_edge(HLD_,  HLD,  d3_rise, d1_fall, 1'b0);
    always @(RFS)  judge_edge(RFS_,  RFS,  d3_rise, d4_rise, 1'b0);
    always @(STM)  judge_edge(STM_,  STM,  d3_fall, d2_rise, INIT);
    always @(RST)  judge_edge(RST_,  RST,  d3_rise, d1_fall, INIT);
    always @(CLP)  judge_edge(CLP_,  CLP,  d3_rise, d2_fall, INIT);
    always @(INIT) judge_edge(INIT_, INIT, -1.0,    d3_rise, 1'b0);

    // ------------------------------------------------------------------ phase table
    // A quarter cycle after each CLK edge the order and gaps of its phase
    // edges are judged. In reset RST and CLP stay high and STM low, while the
    // CMFB refresh phases SMP, HLD and RFS keep running.
    function automatic realtime gap(input realtime later, input realtime earlier);
        return later - earlier;
    endfunction

    bit held_at_b;
    always @(negedge clk) held_at_b <= INIT;

    always @(posedge clk) if (judged) begin
        #(PERIOD / 4);
        if (!INIT && !held_at_b) begin
            check(gap(last_fall[STM_], last_fall[SMP_]) >= MIN_GAP, "A1 to A2 gap");
            check(gap(last_rise[RST_], last_fall[STM_]) >= MIN_GAP, "A2 to A3 gap");
            check(last_rise[CLP_] == last_rise[RST_] && last_rise[HLD_] == last_rise[RST_],
                  "RST, CLP and HLD do not rise together at A3");
        end
        check(gap(last_rise[HLD_], last_fall[SMP_]) >= MIN_GAP, "SMP to HLD separation at A");
        check(!(SMP && HLD), "SMP and HLD overlap in phase A");
        check(last_rise[RFS_] == last_rise[HLD_], "RFS and HLD do not rise together at A3");
        check(gap(last_fall[RFS_], last_rise[RFS_]) >= MIN_GAP, "A3 to A4 gap");
        check(RFS === 1'b0, "RFS still high after A4");
    end

    always @(negedge clk) if (judged) begin
        #(PERIOD / 4);
        if (!INIT && !in_reset) begin
            check(gap(last_fall[CLP_], last_fall[RST_]) >= MIN_GAP, "B1 to B2 gap");
            check(gap(last_rise[STM_], last_fall[CLP_]) >= MIN_GAP, "B2 to B3 gap");
            check(last_fall[HLD_] == last_fall[RST_], "RST and HLD do not fall together at B1");
            check(last_rise[SMP_] == last_rise[STM_], "SMP and STM do not rise together at B3");
        end
        if (INIT) check(RST === 1'b1 && CLP === 1'b1 && STM === 1'b0 && BITS === 1'b0,
                        "reset values of RST, CLP, STM and BITS");
        check(gap(last_rise[SMP_], last_fall[HLD_]) >= MIN_GAP, "HLD to SMP separation at B");
        check(!(STM && (CLP || RST)), "STM overlaps CLP or RST");
        check(RFS === 1'b0, "RFS high in phase B");
    end

    // Every judged cycle that is wholly in or out of reset toggles each phase
    // the number of times that the table gives.
    bit was_reset;
    always @(posedge clk) begin
        #0.0005;
        if (judged && cycle >= 3) begin
            check(toggles[SMP_] == 2, $sformatf("SMP toggled %0d times in a cycle", toggles[SMP_]));
            check(toggles[HLD_] == 2, $sformatf("HLD toggled %0d times in a cycle", toggles[HLD_]));
            check(toggles[RFS_] == 2, $sformatf("RFS toggled %0d times in a cycle", toggles[RFS_]));
            if (!was_reset && !INIT)
                for (int phase = STM_; phase <= CLP_; phase++)
                    check(toggles[phase] == 2,
                          $sformatf("%s toggled %0d times in a cycle", names[phase], toggles[phase]));
            if (was_reset && INIT)
                check(toggles[RST_] + toggles[CLP_] + toggles[STM_] == 0, "a held phase toggled in reset");
        end
        for (int phase = 0; phase < PHASES; phase++) toggles[phase] = 0;
        was_reset = INIT;
    end

    // ------------------------------------------------------------------ bitstream
    // The decision of cycle n reaches BITS at the D1 rise of cycle n + 1.
    logic decision;
    always @(negedge clk) begin
        #(DECIDE + 10.0);
        decision = DEC;
    end

    always @(posedge D1) if (judged) begin
        logic want;
        want = INIT ? 1'b0 : decision;
        #0.5;
        check(BITS === want, $sformatf("BITS %b where the decision of the last cycle was %b", BITS, want));
    end

    // ------------------------------------------------------------------ tracking
    // The loop must follow a step of x. The level is rebuilt from BITS alone,
    // one step up for a one and down for a zero, plus the sweep.
    real rebuilt = 0.0;
    real level_sum [2], x_sum [2], rebuilt_sum [2];
    int  window;

    always @(posedge clk) begin
        #(PERIOD / 2 - 1.0);
        if (!INIT) rebuilt += (BITS ? STEP_FF : -STEP_FF) + SWEEP_FF;
        window = cycle >= STEP_AT - WINDOW && cycle < STEP_AT ? 0
               : cycle >= STEP_AT + SETTLE && cycle < STEP_AT + SETTLE + WINDOW ? 1 : -1;
        if (window >= 0) begin
            level_sum[window]   += level_ff;
            x_sum[window]       += x_ff;
            rebuilt_sum[window] += rebuilt;
        end
    end

    // ------------------------------------------------------------------ verdict
    initial begin
        #(CYCLES * PERIOD);
        for (int w = 0; w < 2; w++)
            check((level_sum[w] - x_sum[w]) / WINDOW < 1.0 && (level_sum[w] - x_sum[w]) / WINDOW > -1.0,
                  $sformatf("level %0.2f fF against x %0.2f fF over window %0d",
                            level_sum[w] / WINDOW, x_sum[w] / WINDOW, w));
        check((rebuilt_sum[1] - rebuilt_sum[0]) / WINDOW - (x_sum[1] - x_sum[0]) / WINDOW < 2.0 &&
              (rebuilt_sum[1] - rebuilt_sum[0]) / WINDOW - (x_sum[1] - x_sum[0]) / WINDOW > -2.0,
              $sformatf("level from BITS moved %0.2f fF where x moved %0.2f fF",
                        (rebuilt_sum[1] - rebuilt_sum[0]) / WINDOW, (x_sum[1] - x_sum[0]) / WINDOW));
        check(checks > 1000, $sformatf("only %0d checks ran", checks));
        $display("logic bench: %0d checks, %0d missed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
