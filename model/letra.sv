// =============================================================================
// letra.sv  real-number model of the converter, one step a cycle
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

// Defaults are the tt figures of the model bench.
module letra_model #(
    parameter real VS_V           = 1.5,
    parameter real CF_PF          = 0.5045,
    parameter real CSENSOR_PF     = 1.0,
    parameter real CCM_PF         = 1.0,
    parameter real OTA1_GAIN_DB   = 77.0,
    parameter real OTA1_CIN_PF    = 0.225,
    parameter real CCL_PF         = 1.0,
    parameter real CH_PF          = 1.0,
    parameter real OTA2_GAIN_DB   = 77.0,
    parameter real OTA2_CIN_PF    = 0.225,
    parameter real CMP_OFFSET_MV  = 0.0,
    parameter real CMP_NOISE_MV   = 0.0,
    parameter real X_NOISE_MV     = 0.5,
    parameter real CINT_PF        = 20.0,
    parameter real DAC_UP_FC      = 250.9,
    parameter real DAC_DOWN_FC    = 250.9,
    parameter real DAC_SWEEP_FC   = 7.84,
    parameter real LEAK_GOHM      = 4.0,
    parameter real PERIOD_US      = 1.0,
    parameter integer SEED        = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  cdiff_ff,
    input  real  cpar_pf,
    output logic dec,
    output real  level_ff,
    output real  x_ff
);

    // -------------------------------------------------------------- parameters
    // Each can be overridden at run time by a plusarg of its lower-case name.

    real vs_v, cf_pf, csensor_pf, ccm_pf;
    real ota1_gain_db, ota1_cin_pf, ccl_pf, ch_pf, ota2_gain_db, ota2_cin_pf;
    real cmp_offset_mv, cmp_noise_mv, x_noise_mv;
    real cint_pf, dac_up_fc, dac_down_fc, dac_sweep_fc, leak_gohm, period_us;
    integer seed;

    task automatic override(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            value = given;
    endtask

    initial begin
        vs_v          = VS_V;
        cf_pf         = CF_PF;
        csensor_pf    = CSENSOR_PF;
        ccm_pf        = CCM_PF;
        ota1_gain_db  = OTA1_GAIN_DB;
        ota1_cin_pf   = OTA1_CIN_PF;
        ccl_pf        = CCL_PF;
        ch_pf         = CH_PF;
        ota2_gain_db  = OTA2_GAIN_DB;
        ota2_cin_pf   = OTA2_CIN_PF;
        cmp_offset_mv = CMP_OFFSET_MV;
        cmp_noise_mv  = CMP_NOISE_MV;
        x_noise_mv    = X_NOISE_MV;
        cint_pf       = CINT_PF;
        dac_up_fc     = DAC_UP_FC;
        dac_down_fc   = DAC_DOWN_FC;
        dac_sweep_fc  = DAC_SWEEP_FC;
        leak_gohm     = LEAK_GOHM;
        period_us     = PERIOD_US;
        seed          = SEED;

        override("vs_v",          vs_v);
        override("cf_pf",         cf_pf);
        override("csensor_pf",    csensor_pf);
        override("ccm_pf",        ccm_pf);
        override("ota1_gain_db",  ota1_gain_db);
        override("ota1_cin_pf",   ota1_cin_pf);
        override("ccl_pf",        ccl_pf);
        override("ch_pf",         ch_pf);
        override("ota2_gain_db",  ota2_gain_db);
        override("ota2_cin_pf",   ota2_cin_pf);
        override("cmp_offset_mv", cmp_offset_mv);
        override("cmp_noise_mv",  cmp_noise_mv);
        override("x_noise_mv",    x_noise_mv);
        override("cint_pf",       cint_pf);
        override("dac_up_fc",     dac_up_fc);
        override("dac_down_fc",   dac_down_fc);
        override("dac_sweep_fc",  dac_sweep_fc);
        override("leak_gohm",     leak_gohm);
        override("period_us",     period_us);
        void'($value$plusargs("seed=%d", seed));
    end

    // -------------------------------------------------------------- noise source
    // Box-Muller on the seeded $random stream, so a run repeats exactly.

    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        return ((draw & 32'h7fffffff) + 1.0) / 2147483649.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // -------------------------------------------------------------- front end
    // Charge amplifier: the sensor charge Vs (C+ - C-) lands on Cf, less the
    // share that the finite OTA gain leaves across the input node.

    real beta1, gain1, beta2, gain2;
    real v_ca, v_x;

    always @* begin
        beta1 = cf_pf / (cf_pf + csensor_pf + cpar_pf + ccm_pf + ota1_cin_pf);
        gain1 = 1.0 / (1.0 + 1.0 / (10.0 ** (ota1_gain_db / 20.0) * beta1));
        v_ca  = vs_v * cdiff_ff * 1.0e-3 / cf_pf * gain1;

        // CDS: clamp cap into the hold cap, closed around OTA2
        beta2 = ch_pf / (ch_pf + ccl_pf + ota2_cin_pf);
        gain2 = 1.0 / (1.0 + 1.0 / (10.0 ** (ota2_gain_db / 20.0) * beta2));
        v_x   = ccl_pf / ch_pf * gain2 * v_ca;
    end

    // -------------------------------------------------------------- loop
    // x is sampled at the CLK rise with the amplifier noise of that sample. The
    // comparator sets y against it, and the DAC charge of the cycle, with the
    // sweep unit and the leak, moves y.

    real x_sample, y, leak;
    logic decision;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x_sample = 0.0;
            y        = 0.0;
            dec     <= 1'b0;
        end else begin
            x_sample = v_x + 1.0e-3 * x_noise_mv * gaussian();
            decision = x_sample + 1.0e-3 * (cmp_offset_mv + cmp_noise_mv * gaussian()) > y;
            dec     <= decision;

            leak = y * period_us * 1.0e-6 / (leak_gohm * 1.0e9) * 1.0e15;
            // Each side takes half the differential charge, and fC over pF is mV.
            y    = y + 2.0e-3 * ((decision ? dac_up_fc : -dac_down_fc) + dac_sweep_fc - leak) / cint_pf;
        end
    end

    // -------------------------------------------------------------- outputs
    // read as capacitance through Cf/Vs

    assign level_ff = y * cf_pf * 1.0e3 / vs_v;
    assign x_ff     = x_sample * cf_pf * 1.0e3 / vs_v;

endmodule

`default_nettype wire
