===================
letra-sense review
===================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the specification.
Each finding below is a failing case, its severity, the fix taken into the design and the bench, test or run of
this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lattice sweep orbit is 64 cycles. Steps of +Δ+δ and −Δ+δ with δ = Δ/32 rotate by 33/64 of a 2Δ loop,
       so a 32-cycle average errs by up to Δ/32 (0.52 fF) and breaks the nonlinearity row.
     - breaks nonlinearity
     - The level is averaged over the last 64 cycles after lock. The sweep is a unit of the DAC's own array.
     - function bench (last 64 of 86 cycles); dac bench ``sweep_error_pct``
   * - R2
     - DAC switches in triode let the steering nodes follow AOUT. Each toggle moves 2 to 5 fF × 150 mV between
       AOUTP and AOUTN, 200 to 500 MΩ across the integrator.
     - breaks nonlinearity
     - Fixed-bias cascodes between the steering pairs and AOUT. All charge moved onto AOUT is budgeted together at
       4 GΩ differential or more.
     - dac bench ``step_match_pct`` and ``leak_gohm``
   * - R3
     - At power-up only the 0.25 µA DAC tail moves the integrator common mode, about 180 cycles to reach VCM.
     - breaks the function
     - AOUTP and AOUTN are precharged to VCM while RST_N is low, and the SC CMFB refresh runs in reset.
     - function bench ``startup_cycles`` (supply ramp, RST_N release); int_loop bench
   * - R4
     - Averaging windows began before lock, up to −25 % in sensitivity.
     - breaks nonlinearity and sensitivity
     - The measurement code refuses a window that begins before lock.
     - ``test_function_refuses_window_before_lock`` and ``test_locked_average_refuses_window_before_lock``
   * - R5
     - The simulation budget allowed too few transitions a cycle for ten shifted phases and a delay chain.
     - breaks CI
     - Whole-loop runs only in the function bench; one shared delay chain; one shifter for each distinct pair
       of edges; at most 400 MOS and 100 transitions a cycle.
     - CPU per cycle recorded in the simulation-cost note
   * - R6
     - The offset budget missed √2 on the Ccm pair and a preamp floor of 1.4 to 1.6 mV.
     - degrades offset margin
     - The preamp offset is stored on the comparator input caps while x is tracked.
     - offset row (10 samples); ``make mc`` (30 samples)
   * - R7
     - τ ≤ 50 ns does not follow from fu ≥ 40 MHz at β = 0.064 with the OTA input capacitance included.
     - degrades settling margin
     - ota_fc is sized for fu of at least 50 MHz into 2 pF at slow_cold.
     - ca_settling row (ca_loop loop crossover of at least 3.2 MHz, a 50 ns time constant, at 2 and 5 pF);
       ota_unity_gain and ota_dc_gain rows (ota bench, every corner)

2. Second review
================

A second reading of the plan against the specification gave the case below. It was checked with the shortest
simulation that shows it, the whole front end at slow_cold at 2 and 5 pF per input.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Ccm is a fixed cap_cmim and does not track the sensor. At slow_cold the MIM caps are 10 % high, so Ccm is
       1.1 pF against a 1 pF sensor, and the input common mode steps by Vs·(Cs − Ccm)/Ctotal in phase B (−33 mV
       at 2 pF and −20 mV at 5 pF per input, simulated). The sensitivity moves by −ΔVcm/Vs, so the change from
       2 to 5 pF reaches 0.91 % against the 1 % row, and the term takes about 2 % of the ±5 % sensitivity row at
       both cap corners.
     - degrades margin on the parasitic row
     - Fixed. The CMFB of the charge amplifier senses SP and SN, so the input common mode is held at its phase-A
       value in phase B and the output common mode takes up the residual charge Vs·(Cs − Ccm). It is the
       switched-capacitor cmfb_sc, refreshed from A3 to A4 and on the loop from A4 to the next A3 (rows S2 and
       R11). Continuous-time PMOS pairs against VCM (cmfb_ct) held the input common mode until row S2 was mended.
     - parasitic row at slow_cold; input_cm_change row at every corner at 2 and 5 pF; frontend sensitivity row at
       every corner

3. Review of the changes after the first cut
============================================

The input common mode of the charge amplifier, the split of the logic into an analog delay line and synthesised
logic, and the drawn core were reviewed by hand calculation before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - With a switched-capacitor CMFB sensing SP and SN, the transfer switches on CMC open at B1 and inject about
       4.5 fC. The loop then holds the input common mode about 11 mV off for the rest of phase B, and the sensor is
       driven by Vs − 11 mV (−0.7 % of sensitivity).
     - breaks the 3 mV input common-mode budget
     - No switch on CMC moves between B1 and the x sample. The switched caps of cmfb_sc are refreshed from A3 to
       A4, while the reset holds the inputs, and the transfer switches stay closed from A4 until the next A3 (row
       R11). Half-size dummies on both sides of each reset switch take back its channel charge. Until row S2 was
       mended, continuous-time pairs whose gates hold no charge sensed the inputs instead.
     - input_cm_change row (parasitic bench) at every corner at 2 and 5 pF; sensitivity and parasitic rows;
       ca_cm_stability row
   * - R9
     - The flow's netlist adds about 60 MOS to a first cut that already cost 18 s of CPU a cycle, so the
       function deck would take about 37 minutes at tt and CI about 210 CPU minutes.
     - breaks CI
     - The logic runs as its SystemVerilog through d_cosim in the whole-circuit and loop-free decks, and its
       transistor netlist only in the phases bench. The function deck has no idle time beyond start-up.
     - simulation-cost record with each whole run; CI wall time
   * - R10
     - The drawn charge_amp must pass LVS with no ideal element, but ota_fc and cmfb_sc, which it shares with the
       CDS stage, carried wire-estimate capacitors on inner nodes.
     - breaks LVS
     - No wire estimate sits inside ota_fc or cmfb_sc, where the device capacitance is tens of
       femtofarads. The CDS keeps its estimates on its own nets (GP, GN, XP, XN, CMC).
     - LVS of charge_amp in signoff/charge_amp.toml; cds_loop rows

4. Review of the signed-off design
==================================

After sign-off the netlists, the drawn core, the records and whole-converter waveforms were read as at a design
review. The findings below are faults in what was built, not in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2
     - The CMFB of the charge amplifier was continuous-time (cmfb_ct), while the specification lists a
       switched-capacitor CMFB in the charge amplifier, and the datasheet said that the drawn core held one.
     - departs from the specification
     - The charge amplifier instances cmfb_sc sensing SP and SN. Its caps are refreshed from A3 to A4 (RFS) and
       stay on the loop from A4 to the next A3 (TRF), from a fourth delay tap and one more level shifter (row
       R11). cmfb_ct is gone.
     - input_cm_change, parasitic, sensitivity and nonlinearity rows (parasitic and frontend benches) and
       ca_cm_stability (ca_loop bench, switched caps on the loop), every corner, extracted core; phase_gaps row
       with A4 (phases bench)
   * - S3
     - The halves of the drawn core were translated, not mirrored. SP carried 105.9 fF of wiring and SN 119.0 fF,
       and SN had 7.7 fF more to VDDA than SP, so a 10 mV VDDA step between the clamp opening and the x sample
       moved x by 0.23 mV (0.076 fF) at 0 fF in a trial of the tt front-end point, against 0.000 fF with the
       schematic core.
     - degrades margin
     - The core is drawn mirror-symmetric about its vertical axis, each device of one half with its twin at the
       mirrored place, and SP/SN and CAP/CAN on mirrored tracks.
     - supply_step row (at most 0.01 fF, every corner, extracted core), met since the extraction's misplaced
       junction areas of design failure 3.6 fall alike on both virtual grounds; the extraction record of datasheet
       section 7
   * - S4
     - The integrator's 20 pF a side was one cap_cmim of 13,340 µm², against the 5,625 µm² that the kit's DRC
       allows a device, and the DAC's array and sweep units and its sweep cascodes had gates of 48 to 50 µm,
       against the kit's 10 µm, beyond the range in which the model's mismatch scaling is characterised. Five
       OTA devices had fingers wider than the kit's 10 µm.
     - cannot be drawn; DAC mismatch outside the model's range
     - Each integrator side is four cap_cmim units, placed as a common-centroid array in the netlist. Every DAC
       gate longer than 10 µm is a series stack of 10 µm devices of the same area, each its own instance. Wide
       devices are drawn with more fingers. The ranges are listed in doc/kit_devices.rst.
     - kit-device test in pytest over every circuit file; dac, dac_sweep_mismatch, int_loop, function and model
       rows; make mc
   * - S5
     - The co-simulation bridges drove the level shifters with ideal 150 ps edges, an ideal element between blocks,
       and BITS was never judged on transistors (the phases bench printed bits_ok, and no row read it).
     - departs from the bench rules of the specification
     - Each output bridge drives the kit buffer that the flow's netlist has at that output (sg13g2_buf_1), and the
       buffer drives the shifter, whose input inverter it replaces. A row holds the registered BITS against the
       decision in every cycle of the phases bench.
     - bits row and the phase-gap rows (phases bench, flow netlist, every corner); function deck
   * - S6
     - The whole converter at slow_cold with a sensor value other than +50 fF stopped with 'timestep too small' at
       1.1 µs, in the supply ramp, where the comparator's SR latch regenerated as VDDA passed 1.2 V. The 1 TΩ node
       shunt carried only the values that CI runs (1 of 8 slow_cold values stopped).
     - breaks the function at some inputs
     - While INIT is asserted the comparator's StrongARM is reset as by HLD, its tail is cut, and DEC is pulled
       low, so the SR latch holds as static logic through the ramp. The node shunt is gone from every converter
       deck. The stop itself could not be brought back for a test (design failure 2.19).
     - make corners, 15 runs (five values off the DAC-step lattice, three corners) in doc/corners.rst; function,
       frontend, parasitic, supply_step and offset benches without the shunt
   * - S7
     - The datasheet named no logic view for top-level simulation and no order of VDDD against VDDA, and gave
       BITS timing without the 1 ns CLK edges it holds for.
     - misleads a user
     - Pins sections state all three.
     - not tested (documents)

5. Review of the changes after sign-off
=======================================

The changes after sign-off (the charge amplifier's CMFB and its phases, the kit device limits, the kit buffers
ahead of the shifters and the simulation cost) were reviewed by hand calculation before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The taps change only at A1 to A3 and B1 to B3, so no edge lies between A3 and B1 for the CMFB refresh to
       end on. The reset phase and its complement would close the transfer switches at B1 or later, where they
       draw about 4.5 fC from CMC and freeze it for phase B, an 11 mV input common-mode move after the clamp opens
       (about +0.7 % of sensitivity).
     - breaks the input common-mode row
     - A fourth tap D4 (one more RC section of the delay line) and one more level shifter. The refresh runs from
       A3 to A4 and the transfer from A4 to the next A3, so no switch on CMC toggles between B1 and the x sample.
     - input_cm_change row at every corner at 2 and 5 pF; phase_gaps row with the A3 to A4 gap (phases bench)

   * - R13
     - The kit buffers, the gate stacks and later rows add about 43 CPU-minutes to a CI of 125 to 141.
     - breaks CI
     - The shifters take their complement from the kit buffers that now feed them, so each loses its own input
       inverter, the function deck is cut to the cycles that start-up and the 64-cycle average need, while
       `make sim` runs the 100 cycles of the specification, and the front-end points start their clock 0.75 µs
       before the release, so the 5 µs reset that the port table asks for holds no clock edge.
     - CI's CPU and wall time with the MOS count and the function deck's CPU a cycle, in doc/simulation_cost.rst
