=============================
letra-sense design failures
=============================

Each failure met while the design was built is kept here with its cause and fix. The figures come from hand
runs of the benches named, on the schematic, unless a section says otherwise. The development decks named in the
first notes (dev_*.sp) were removed once what they measured was folded into the product benches (ota.sp, dac.sp,
dac_sweep.sp, phases.sp and the front-end benches); their figures are quoted as those decks printed them.

1. Analog blocks
================

1.1 OTA gain and bandwidth short in the first cut
-------------------------------------------------

The first ota_fc gave 63 dB and 44 MHz into 2 pF (dev_frontend_ota.sp, tt). The 60 µm hv PMOS pair ran at a
gm/Id of only about 10, and the NMOS side set the output resistance: sinks at L = 1 µm had a gds of 15 µS and
cascodes at L = 0.5 µm a gm/gds of 38. The pair was widened to 120 µm with a 140 µA tail, the sinks were drawn at
L = 2 µm and the cascodes at L = 1 µm. The OTA now gives 74.3 dB and 62.5 MHz at tt, 75.9 dB and 69.4 MHz at
slow_cold and 69.9 dB and 52.5 MHz at fast_hot.

1.2 Stimulus ahead of the analog supply
---------------------------------------

With VS at 1.5 V while VDDA still ramped, the drain-to-well junctions of the PMOS switches in sensor_drive were
forward biased and drew 3.4 mA at the start of the ramp (dev_frontend.sp). VS must never rise ahead of VDDA. The
benches ramp VS with VDDA, and the port table says so.

1.3 VCM output resistance too high
----------------------------------

The first VCM buffer (a 20/1 µm PMOS pair on a 20 µA tail) gave 10.5 kΩ, since a unity-gain buffer's output
resistance is the reciprocal of its pair's gm. A 40/0.5 µm pair in weak inversion on a 30 µA tail brings it to
4.4 to 5.8 kΩ over the corners (bias.sp).

1.4 Level shifter latch too strong
----------------------------------

With latch PMOS of 0.7/0.4 µm or 1/0.5 µm, the pull-down NMOS, with only 1.08 V of gate drive, could not flip the
latch against 3.6 V at ss, and at ff the delay grew to 6 to 11 ns (dev_phases_shifter.sp). The latch PMOS is now
0.5/1 µm with 3 µm pull-downs, for a delay of 0.69 to 2.98 ns over eleven supply, process and temperature
combinations.

1.5 Kit delay cells too short for the phase gaps
------------------------------------------------

The kit's sg13g2_dlygate4sd3_1 gives 0.34 ns at tt and 0.32 ns at fast_hot, so a 3 ns gap needs nine of them, or
144 MOS for two gaps and many transitions a cycle. Each gap is now an rppd and cap_cmim section between two kit
inverters. Its spread is wider (2.7 to 4.9 ns from fast_hot to slow_cold, phases.sp), and 2 ns holds at every
corner and crossing run.

1.6 Comparator latch decided against its input
----------------------------------------------

The SR latch and the done gates hung directly on the StrongARM outputs, and their load depended on the held state,
with an inverted PMOS channel on one side only. That unbalanced the StrongARM by more than its 7 mV input, so RESET
always won (dev_loop_cmp.sp). Two equal inverters are now the only load of the StrongARM, with a NAND SR latch and
NAND done logic behind them. The comparator decides 1 mV within 1.4 ns at tt and 1.8 ns at slow_cold.

1.7 DAC array drain lifted during the supply ramp
-------------------------------------------------

The long-channel NMOS array had a floating drain during INIT, and its channel charge lifted the drain to 7.6 V as
CMT came up. It then took about 2 µs to come down after INIT (dev_loop.sp). The INIT dump path now runs through a
cascode on each side, so the array drains stay at their working level.

1.8 NMOS half of the DAC started late
-------------------------------------

With a 2 µA CMFB tail, the 1 µA CMT diode needed about 20 µs to charge some 30 pF of array gates, so the first steps
were halved and the common mode rose 40 mV (dev_loop.sp). The tail is now 10 µA, the NMOS units are 2 × 50 µm, and
the CMT diode is drawn at L = 10 µm, so the NMOS to PMOS current ratio stays within −6 % and +2 % over the corners.

1.9 CMT followed the level by a step
------------------------------------

The nonlinearity of the CMFB pair moved CMT by about 1 mV a step, so the NMOS current differed by about 2.5 %
between up and down cycles. A 500 kΩ rppd now filters the array gates (about 7.5 µs), bypassed by an NMOS during
INIT to keep start-up fast. The CM loop phase margin fell from 89° to 83°.

1.10 Idle cascode sources leaked across the integrator
------------------------------------------------------

An idle cascode's source node decayed through the cascode for the whole cycle, and with L = 0.5 µm drain-induced
barrier lowering made that current depend on AOUT, about 1.6 GΩ across the integrator (dac.sp). The cascodes are
now 0.5/1.5 µm, and the sweep cascode 0.5/48 µm at the same current density. Clamping the idle nodes to the cascode
gate was tried and dropped, because it pulled the bias nodes hundreds of mV off during INIT.

1.11 CMT followed the square of y
---------------------------------

The CMFB amplifier's sense and reference devices shared one tail, so the sensed current grew with the square of y,
and a step of y to ±150 mV cut the NMOS array current by about 4 %. With the CM loop's unity gain at 4.6 kHz the
current recovered over tens of microseconds, and dac.sp read a step mismatch of 0.134 % at tt and 0.198 % at
slow_cold. Its leak figure of 11 GΩ rested on interpolating that drift between the y = 0 segments and was 2.9 GΩ
without it. Each output is now compared with VCM in a pair with its own 5 µA tail, which cancels y to first order,
and the up and down cycles of dev_loop.sp differ by about 5 µV at CMT. A mirror of SENSE takes 3.75 µA out of CMT,
so the CMT diode carries 1.25 µA and the CM loop reaches unity gain at 27 to 30 kHz. At 500 kΩ the array gate
filter then left 50 to 56° of margin and rang for tens of cycles after INIT, so it is now 125 kΩ, for 72 to 75°
(int_loop.sp). dac.sp compares each ±150 mV segment with the y = 0 segment directly, 8 µs after a 5 µs INIT.

1.12 Input common mode held by stored charge
--------------------------------------------

A switched-capacitor CMFB that senses SP and SN holds the voltage across its sensing caps as it stands just after
B1, so every charge that lands on CMC or on the inputs at B1 stays as an input common-mode offset for the rest of
phase B. On the first cut this moved the input common mode by 31 mV at fast_hot without a dummy and by 15 mV with
one. The CMFB of the charge amplifier was then made a continuous-time block (cmfb_ct), two PMOS pairs comparing SP
and SN with VCM, whose gates store no charge, so that an injection decayed. The specification asks for a
switched-capacitor CMFB there, so the charge amplifier now takes cmfb_sc again with its own phases: its caps are
refreshed from A3 to A4, while the reset holds the inputs, and stay on the loop from A4 to the next A3. No switch
on CMC then moves between B1 and the x sample, and the charge that the reset switches release at B1 decays through
the loop as it did with cmfb_ct. The input common-mode change from the clamp opening to the x sample is 0.66, 1.32
and 2.79 mV at slow_cold, tt and fast_hot on the extracted core (parasitic bench, CI run of commit 240e08c),
against 0.49, 0.93 and 1.53 mV on the schematic and 1.97 mV at fast_hot with cmfb_ct (CI run of c366a19), and the
common-mode loop keeps 88.8 to 89.6° of margin (ca_loop, same run).

1.13 Reset-switch charge at the end of the reset
------------------------------------------------

With the continuous-time CMFB that the charge amplifier had then, the reset switches' channel charge at B1 moved
the input common mode by up to 19 mV at the clamp opening, which the loop then restored during phase B (a hand deck
of the front end with ideal phase edges, fast_hot, 2 pF). Half-size dummies on both sides of each switch, on the
opposite phase, cancel it to within 1 mV.

1.14 Sensor-drive edge at the clamp opening
-------------------------------------------

The switches that hold SDRV at VSS and CDRV at VS in phase A share CLP with the CDS clamp. Their gate edge kicked
SDRV by −20 mV and the input common mode by −9 mV just as the clamp opened, and the loop restored it before the x
sample (a copy of the parasitic point deck with the co-simulated logic, fast_hot, 2 pF). These switches only have
to settle the sensor within phase A, so they were cut from 12 and 16 µm to 1.5 and 2 µm, and the change from the
clamp opening to the x sample fell from 9.1 to 1.9 mV in the same deck.

1.15 OTA output stage at the phase-B common mode
------------------------------------------------

With the input common mode held at VCM, the output common mode takes up the charge Vs·(Cs − Ccm), and at fast_hot
with Ccm 10 % low it falls to about 0.75 V in phase B. There the NMOS cascodes (16/1 µm) and sinks left the
triode edge close, and the sensitivity error at x was −1.1 % at 2 pF and −1.6 % at 5 pF in the hand deck of note
1.13. Lowering the cascode gate made it worse and raising it too, so both sides of the stack were short of
headroom. The cascodes are now 48/1 µm with the gate 0.42 V above CMREF (rppd of 80 µm), which gives −0.6 % and
−0.85 %. The ota bench then also found 69.93 dB of DC gain at fast_hot against 70 dB. Longer cascodes did not help
there, and the PMOS sources drawn at 45/1.5 µm instead of 30/1 µm give 71.3 dB and, with the wider cascodes,
74.2 dB.

1.16 NMOS DAC array out of saturation at 125 °C
-----------------------------------------------

The diode that sets the NMOS cascode gate of the DAC (xmnc, 8/2 µm) ran at 24 times the cascodes' current
density, so the array drain sat at 0.14 V at fast_hot, about 4 kT/q. The weak-inversion array lost its output
resistance there, and the active path drew about 0.5 nA more from whichever output was higher: −249 aC a cycle,
1.2 GΩ on its own (probes of the dac bench, fast_hot). xmnc is now drawn as the cascodes (0.5/1.5 µm), the array
drain sits at 0.27, 0.41 and 0.50 V at fast_hot, tt and slow_cold, and the leak reads 9.0, 45 and 7.0 GΩ.

1.17 Comparator kickback into y
-------------------------------

The y switches and the latch tail were both on HLD, so the latch fired while the y switches were still opening.
How the kickback split between the top plate and the integrator depended on which switch turned off first, which
moves with the level of y: −60 aC a cycle at fast_hot but +46 and +101 aC at tt and slow_cold (probes of the dac
bench). The latch tail now follows HLD through about 5 ns of RC (rppd 0.5/192 µm and 50 fF), and the y switches
are 0.5 µm wide. The decision at 1 mV now takes 3.6 to 5.7 ns against 20 ns.

1.18 DAC bias after a supply ramp
---------------------------------

The old dac bench reached its start only through ngspice's transient fallback, with the bias sources already on,
which left VBP pre-biased below its working point. With a true ramp VBP slews at 1 µA into about 36 pF of array
gates, and 14.5 µs after the ramp the NMOS current was still 10 % low and the sweep error read 11 % (fast_hot). The
dac bench now starts from an operating point at full supply with INIT asserted. The converter itself starts from
a supply ramp in the function bench, whose start-up row holds this slew.

1.19 CMFB refresh window at fast_hot
------------------------------------

The fourth delay tap first took a section equal to the other two (rppd 0.5/54 µm and a 150 fF cmim). The refresh of
the charge amplifier's CMFB then lasted only 1.56 ns at the switch gates at fast_hot (phases bench), against 2.45
ns at tt, because A4 starts at the fast edge of the refresh shifter's complement while A3 ends at the slowest of
four shifters, after the longer decode of RST. The third section's rppd is now 81 µm, which gives 2.92 ns from A3
to A4 at fast_hot and 4.08 ns at tt.

1.20 Stacked DAC units moved the bias balance
---------------------------------------------

Once the DAC's 50 µm units and 48 µm sweep cascodes were stacks of five 10 µm and 9.6 µm devices, dac_step_match
read 0.0711 % at slow_cold against 0.05 %, the leak at tt fell from 44.6 to 15.1 GΩ and the step rose from 25.05
to 26.07 mV (dac bench, schematic). With the same width and total length, a PMOS stack carries 3.5 to 4.7 % more
current than one 50 µm gate at the same bias, and the NMOS stack needs CMT about 5 mV higher for the same current,
so the CMT level that the integrator's diode sets during INIT sat 1.6 to 4.7 mV below the balance point and the
common-mode loop was still settling when the step match was taken. The reference diode xmpd (and xmpm with it) is
4.5 % wider, which brings the units back to 7.8 nA, and a 0.9 kΩ rppd under the CMT diode lifts CMT at INIT by
about 1.5 mV. The step match now reads 0.0028, 0.024 and 0.022 % and the leak 30.8, 10.1 and 9.2 GΩ at tt,
slow_cold and fast_hot (dac bench, schematic, hand runs of the stacked netlist).

1.21 Common-gate pull-down of the shifter
-----------------------------------------

The shifters now take their complement from the kit buffer that drives them: the N2 pull-down is common-gate, gate
on VDDD and source on IN, so the buffer's output stage sinks it while IN is low. At the old 3 µm its falling edge at
1.08 V of VDDD against 3.6 V (ss, −40 °C) took 3.25 ns against 1.62 ns with the input inverter, and the lowest VDDD
that still switched it rose from about 0.88 to 0.95 V, since the source sits about 0.1 V up on the buffer's NMOS
with body effect on top. The common-gate device is 8 µm and the latch PMOS are at the minimum 0.3/1 µm. The fall is
1.80 ns at that condition, the shifter switches down to 0.9 V of VDDD at ss and sf at −40 and 125 °C, and the rise
stays the slower edge (hand decks of the shifter; phases bench at the three corners).

2. Benches and the simulator
============================

2.1 Operating point at zero supply
----------------------------------

The operating point of a whole-circuit deck at zero supply fails, and ngspice silently falls back to a transient
one. The transient decks start with `uic` from all nodes at zero, with the supplies ramping from zero, which is the
same state without the fallback.

2.2 Time step too small at logic edges
--------------------------------------

The whole-circuit and loop-free decks stopped with "timestep too small" at logic edges: during the supply ramp,
at the first clock edge in reset, at the edge after the reset release, and at A1 edges tens of cycles later. The
step fell to 2.5e-20 s, and the node named in the message was stale. The cause was found by logging every
device's terminal voltages at the failing point of the frontend deck at tt (+50 fF, 3.507 µs): at the logic edge
a Newton iterate overshoots inside the kit flip-flops (nodes at +15 to +25 V, then megavolts elsewhere), the PSP
model, which has no voltage limiting, returns NaN there, and ngspice starts every retry at a smaller step from
that NaN iterate, so no step size recovers. Restarting from the last good point with every node fixed by `.ic`
ran through the same edge. Option changes only moved the stop (a 1 or 2 ns step limit, reltol 1e-3, KLU,
trapezoidal integration, cshunt of 0.1 or 1 fF), and a cshunt of 10 fF on every node, which ran everything,
distorts every latch and kit cell.

The logic (reset synchroniser, phase decode, BITS register) is now SystemVerilog (rtl/phase_logic.sv), which
the whole-circuit and loop-free decks co-simulate through d_cosim and Icarus between adc_bridge and dac_bridge
models, while the delay line and the level shifters stay transistors. The kit-cell netlist of the logic is
simulated only in the phases bench, alone with the delay line and the shifters, where it has never stopped. With
this, the function deck ran its 107 µs at tt, slow_cold and fast_hot, the frontend and parasitic benches every
point at every corner, and the offset bench all 10 samples, on the schematic core (`signoff sim` of each bench).

2.3 The output step caps the time step
--------------------------------------

With `.tran 1n`, ngspice never takes a step larger than 1 ns, so phases.sp took 1,350 points a µs and 127 s of
CPU. The benches give a 20 ns output step, and the truncation error still refines every edge. The gaps came out
the same and the run took 47 to 76 s.

2.4 Default relative tolerance stops the phase bench
----------------------------------------------------

With the default reltol, phases.sp stopped with "timestep too small" on node vdda at 11.25 µs, even with 100 pF of
supply decoupling. Gear integration with reltol = 1e-4, set for every bench in the sign-off configuration, ran
it cleanly. The configuration now sets trapezoidal integration, still with reltol = 1e-4 (note 2.12), and the
phases bench keeps Gear in its own options line.

2.5 Loops closed inside blocks
------------------------------

Every loop of the front end closes inside charge_amp or cds, so no wire can be cut from a deck. ca_loop.sp and
cds_loop.sp use Blackman's impedance relation, T = Z0/Z − 1, with the return ratio killed by capacitors on the
inner nodes, and give each switched-capacitor node a DC servo through a 1 GH choke that keeps its charge balance.
The reset-phase operating point then did not converge, and `.nodeset` on the known bias points fixed it.

2.6 Integrator-loop operating point at the corners
--------------------------------------------------

In int_loop.sp, gmin and source stepping failed at tt and slow_cold, and the transient fallback returned a false
state with 12 µA into AOUT. The deck sets a 1 TΩ shunt on every node and gmin = 1e-15, and the operating point
then converges at every corner.

2.7 Control-section measures
----------------------------

A `meas` on `v(a,b)` after `reset` finds no vector, and the results of a netlist `.meas` are not vectors in the
control section. The decks measure a `let` vector, and pass parameters to the control section with `.csparam`.

2.8 Co-simulation traps
-----------------------

Any XSPICE device makes ngspice cut trtol to 1, which doubled the time points, so every co-simulated deck sets
`xtrtol=7`. The bridges' default delay of 1 ns would take half a phase gap, so the input bridge is set to 1 ps,
d_cosim to 50 ps and the output ramps to 150 ps. A second `reset` after a d_cosim run left ngspice asleep, so the
frontend and parasitic benches run one ngspice process a point (letra.points). ngspice folds node names to lower
case, so the digital nets carry a dig_ prefix.

2.9 Co-simulated flip-flops unknown after power-up
--------------------------------------------------

Icarus sets every input to 0 before its processes start, so an RST_N that is low from time zero gave no falling
edge, and RST, CLP and INIT sat at 0 V (not in reset) for the first 2.5 µs of every deck. The co-simulation
include ORs a 1 ns pulse onto the digital RST_N, which gives the edge that the kit flip-flop's level-sensitive
reset does not need.

2.10 Cf of the extracted core
-----------------------------

The benches read Cf from the schematic's four units (`@c.xca.xcfp1.c1[capacitance]` and its siblings), which the
extracted core renumbers, so every run on it was voided after its transient. Each front-end deck now holds one
more Cf unit with both plates grounded and reads Cf as twice its value at the corner.

2.11 Time step too small in the supply ramp on the extracted core
-----------------------------------------------------------------

With the extracted charge amplifier, the function deck and one frontend point (0 fF) stopped with "timestep too
small" at 1.1 µs at slow_cold, in the supply ramp with VDDA at about 1.2 V (CI run of commit bbab894). The same
deck with the schematic core ran through, and so did the extracted one with its coupling capacitors removed, with
its four resistor-body nets tied to VSS, or with a ramp ending at 1.8 or 2.2 µs instead of 2 µs. This is the
Newton overshoot of note 2.2, met at a bias start-up point instead of a logic edge, and it is not mended. A ramp
ending at 1.8 µs ran the first 4 µs of every deck through, but it also moved the clock against the fixed sample
times of the loop-free decks (the clamp opening fell outside the frontend's window, and the offset ramp missed
the trip point). The benches now simulate the schematic core (note 3.4) with the 2 µs ramp again.

2.12 Kit tolerances stop the co-simulated decks at falling clock edges
---------------------------------------------------------------------

With the logic co-simulated (note 2.2), the function deck still cost 14.8 s of CPU a microsecond at tt in the CI
run of commit 7d98c01, against a budget of 10 s a cycle, and a cycle's time points are spent at steps of 10 to
20 ps through the shifter and switch transitions after each clock edge (doc/simulation_cost.rst). The kit's own
examples run at ngspice's default tolerances, which would take about half the points, but on copies of the function
and offset decks of the CI run of commit 7d98c01 they stop:

- Gear at reltol 1e-3 stopped every 107 µs function run, at 27.0 µs at tt, 20.0 µs at slow_cold and 22.0 µs at
  fast_hot, and the offset deck of mismatch sample 5 at 10.0 µs, each 0.5 to 3.8 ns after a falling clock edge,
  with the step at 2.5e-20 s and the cause unrecorded; offset samples 1 and 8 ran and gave the same trip points as
  at reltol 1e-4.
- Trapezoidal integration at reltol 1e-3 stopped the function deck at 18.0 µs, and ngspice's defaults (trapezoidal,
  reltol 1e-3, abstol 1e-12) at 0.92 µs, in the supply ramp.

This is the Newton overshoot of note 2.2 at other devices, which the looser tolerance reaches with larger steps,
and it is not mended. The configuration keeps reltol 1e-4 and takes trapezoidal integration instead, with which a
`signoff run` of the configuration ran every bench at every corner and sample (the function, frontend, parasitic
and offset benches take the configuration's method; the others set Gear in their own decks). Against the CI run of
commit 7d98c01 (Gear, and a function deck of 100 cycles where this run had 86), the function level moved by at most
0.06 fF, the input common-mode change by at most 0.5 mV, the sensitivity error by less than 0.001 % and the
nonlinearity by less than 0.0001 %; the offset samples did not move. The KLU solver, set for every bench in a
second such run, stopped the bias bench at tt at its first time point and offset sample 7 at 0.92 µs in the supply
ramp, while the function deck ran with it at every corner; only the function deck takes it.

2.13 Comparator latch in the supply ramp
---------------------------------------

Once the co-simulated logic's input loads were those of the routed netlist (DECL 11.0 fF instead of 1.4 fF), the −50
fF point of the frontend, parasitic and model benches stopped at tt with 'timestep too small' at 0.94 µs, in the
supply ramp (CI run of 71f0854). Gear integration let that point through, but stopped the −25 fF point at 0.93 µs
(CI run of 4e72941). In both runs the last time points show the comparator's SR latch (SET and RESETB) regenerating
at VDDA = 0.95 V, long before the first strobe, from nodes on which every device is still off, and the load on DECL
appears only to have moved the time points onto or off the stop. A 1 TΩ shunt from every node to ground (rshunt)
gives those nodes a conductance, and both points then ran to their end with the trapezoidal rule, x within 0.15 µV
of the CI run of 590101c. The shunt was first set in the front-end points alone (CI run of d4cb3ea, every bench to
its end). The whole converter at +25.3 fF (`make linearity`) then stopped the same way at 0.93 µs, and ran through
the ramp with the shunt, as did the function deck at the three corners and the ten offset samples (hand runs to 1.6
µs). Set for every bench, the shunt then stopped the model bench's comparator deck at slow_cold at 6.5 µs, just
after a strobe of its y ramp, with the same kind of stop ("trouble with node ibcmps", CI run of 32f2634), though
that deck had run to its end without it. The shunt is therefore set only in the two decks that stopped in the ramp,
the function deck and the front-end points, and every deck now runs as it did in a CI run that reached its end. Its
leak, 1 pA at 1 V, is far below the femtocoulomb charges that the benches measure.

2.14 StrongARM latch in the supply ramp
---------------------------------------

With the switched-capacitor CMFB in the charge amplifier, the +50 fF front-end point of the model bench stopped at
tt with 'timestep too small' at 0.93 µs, in the supply ramp, in two runs of the same files (the node shunt of note
2.13 set). A copy of the point that saved every node showed the comparator's StrongARM regenerating at VDDA of
about 0.95 V: SET and RESETB moving at 5 to 17 V/µs, from nodes on which every device is still nearly off. Before
the first clock edge HLD is low, so the latch's tail is on and its reset off through the whole ramp. An NMOS now
holds SET low while INIT is asserted, the tail then lifts RESET, and DEC starts low, with an equal dummy on RESET.
The same point then ran to its end, and so did the whole model bench and the frontend bench at tt.

2.15 Overlaps hidden in the phases bench
----------------------------------------

ngspice's `compose ... values $&a $&b` reads a negative substituted value as a subtraction from the value before
it, so an overlap of two phase edges merged into its neighbour and could not show as a negative gap. Every value
substituted there is now in parentheses. The gaps of the earlier runs were all positive, and their figures did not
move.

2.16 Point decks without the output buffers
-------------------------------------------

With the kit buffers inside phase_logic.inc, every front-end point stopped at once with "unknown subckt
sg13g2_buf_1". A command bench gets the netlists of its listed blocks and the kit cells that they use, and no listed
block uses sg13g2_buf_1. phase_logic.inc includes the kit's cell library itself, and the points then ran to their
end.

2.17 BITS delays on a 10 ps grid
--------------------------------

The CLK to D1 delay first read exactly 0.2000 ns at tt. A `meas when` result keeps seven significant digits, which
is 10 ps at 11 µs into the run. The BITS delays are measured as trig and targ pairs instead (0.2028 ns).

2.18 Operating points of the DAC benches without the node shunt
---------------------------------------------------------------

The node shunt stays in the three decks that start from an operating point with the supply up, dac, dac_sweep and
int_loop. Each runs to its end without it, but from a point that is unsettled or wrong. Without the 1 TΩ shunt, gmin and source stepping fail in the dac
deck at every corner, in the integrator-loop deck at tt and in 2 of 10 mismatch samples of dac_sweep at slow_cold.
The dac deck then starts from ngspice's transient fallback and gives the same figures, which signoff notes as an
operating point that may leave a node floating or unsettled, so it keeps the shunt, with which gmin stepping
converges at every corner. The points that int_loop and dac_sweep reach without it are false: a loop gain of −134
dB, and a sweep current of −58.8 nA (−1113 %). In dac_sweep the shunt lowers the sweep current by about 0.13 %. The
model's DAC deck converges at all six of its operating points without the shunt and runs without it. Why the
stepping fails has not been traced.

2.19 Comparator nodes in the supply ramp
----------------------------------------

A whole-converter run at slow_cold stopped with 'timestep too small' at 1.1 µs in the supply ramp, with the node
shunt set, at one of eight sensor values. The stop did not come back in 24 runs to 12 µs without the shunt (eight
values from −47 to 49.4 fF, three corners) nor in eight at slow_cold with it, so the change below could not be shown
to remove that stop itself; it removes the regeneration that the traces of the stops showed.
A trace of the ramp at slow_cold shows every comparator node floating at a fraction of VDDA below about 0.88 V; at
0.94 µs the INIT shifter switches and SET, RESET, DEC and DECB move together at 100 to 280 V/µs, and the StrongARM,
whose tail stayed on, then decided in every reset cycle. INIT now resets SET, RESET, QP and QN as HLD does, cuts the
tail through a series PMOS and pulls DEC low, with a dummy on DECB, so the SR latch is held as static logic while
INIT is asserted. The shunt is gone from the function deck and the front-end points, and every 12 µs run and every
frontend, parasitic and supply_step point at the three corners reached its end without it. The decision stays at
3.7 to 6.0 ns (dac bench, three corners).

2.20 Clamp opening read on a 0.1 ns grid
----------------------------------------

With the release moved from 3.25 to 7.25 µs, input_cm_change at tt read −0.54 mV in one run and 2.53 mV in another
whose x did not move. The point deck passed the time of the clamp opening from one measure to the next, and a
substituted time keeps six digits, 10 ps before 10 µs and 0.1 ns after, while the input common mode moves by about
30 mV/ns at that edge. One `meas find when` now finds the edge and reads the common mode there. With it, fast_hot
read 3.02 mV on the core of the CI run of 240e08c, which had given 2.79 mV.

2.21 Operating point of the model's comparator deck
---------------------------------------------------

With the comparator held while INIT, the model bench stopped at tt with 'Transient op failed, timestep too small' in
its comparator deck. The deck took its operating point with HLD low, a live latch, where gmin and source stepping had
failed with the old comparator too and only ngspice's transient fallback had found a point. The deck now starts in
reset (HLD high, INIT high for 5 ns), and the model bench runs at the three corners.

2.22 Supply current and the sensor at 0 fF
------------------------------------------

The function deck's supply current added the 10 µA bias to −i(vdda), which already holds it. It is counted once
now, 0.614 mA at tt against 0.624 mA before. The function post divided by C+ − C−, so `make sim` failed at 0 fF;
the sensitivity is now given only where CDIFF is not 0.

2.23 Reset time of the front-end points
---------------------------------------

RST_N now rises 5.25 µs after the supply ramp instead of 1.25 µs. With the clock running through the reset, a
front-end point took 33 to 34 s of CPU at tt instead of 21 to 23 s. The clock now starts 0.75 µs before the release,
as it did before, so the added reset holds no clock edge, and the 33 frontend, parasitic and supply_step points of
the three corners took 15.3 CPU-minutes (signoff sim on commit 05f402b, six runs at a time).

3. Layout
=========

3.1 Well enclosure and latch-up spacing
---------------------------------------

The first drawing of charge_amp had only 0.3 µm of NWell around the well taps below the input pair, where the
thick-oxide rule asks 0.62 µm (NW.e1), and a 70 µm PMOS row with taps only at its ends, so P+ sat more than
20 µm from a well tie (LU.a). The well now reaches 0.7 µm past every tap, and an n-tap follows every third device
(a p-tap likewise in the NMOS row).

3.2 Floating dummy gate in the input pair
-----------------------------------------

A Metal1 tie spanned two of the three points of the right-hand dummy, so its contact had no metal above it. DRC
flagged Cnt.h, M1.c and M1.c1, and LVS found 22 PMOS against 21 with TAIL, TAILP and TAILN unmatched. The tie now
spans all three.

3.3 Coupling from the track order
---------------------------------

Tracks in alphabetical order put RSTB beside SN (14.0 fF against 3.3 fF to SP) and CAN beside CAP (21 fF). A first
reordering that put each output beside its virtual ground added 29 to 31 fF across each Cf (6 %). Each virtual
ground now lies between VSS and an empty track, with the reset phases and the outputs away from it. RSTB couples
2.9 and 2.6 fF to SP and SN, and SP to CAN is 9.0 fF (signoff extract).

3.4 Reset lines coupled to one output
-------------------------------------

In the CI run of commit 8371b7f, with the extracted core in every bench, the function level read 63.7 fF at tt
instead of about 50 fF. A hand deck of the front end with ideal phase edges gave x = 177.8 mV at +50 fF with the
extracted core against 149.6 mV with the schematic, and 149.6 mV again with the extracted core's coupling
capacitors removed. Removing them in groups pointed at the capacitors between the outputs and the reset lines
and between the two outputs: CAN to RSTB is 17.5 fF against 5.6 fF for CAP, CAN to RST 3.6 fF against 5.2 fF, and
CAN to CAP 23.8 fF, with CAP to IB 10.7 fF as a smaller term. The reset lines must run symmetrically to both
outputs, and away from them.

The core was rerouted. Each output and each virtual ground now runs between two supply tracks, with the reset
lines and bias nets outside them, in the channels and on the Metal4 buses; every reset switch and dummy sits
between its own taps, so no gate contact lies beside the other side's output strip; transistors sit at the top of
their row, so a short switch no longer runs its drops past a tall neighbour; and the virtual-ground strip of each
switch rises on Metal4 instead of running between two output drops. CAN to CAP fell to 2.4 fF, CAN and CAP to RSTB
to 1.4 fF each, and the capacitance across each Cf to 4.1 and 4.4 fF. In the same hand deck x is 148.5 mV at tt
(−0.7 % from the schematic) and 164.2 mV at fast_hot (−0.7 %), and the core area grew from 14,586 to 18,297 µm².

3.5 Translated halves
---------------------

The core of note 3.4 placed its P and N halves side by side in the same order, so SP carried 105.9 fF of wiring and
SN 119.0 fF, with 7.7 fF more from SN than from SP to VDDA. The core is now drawn mirror-symmetric: the script
plans the half that holds SP and CAN and draws it a second time mirrored about the vertical axis with every net
exchanged for its twin, and a net that changes sides crosses over on the axis. Two lessons of note 3.4 held in the
mirrored cell as well. Without taps on both sides of each reset switch and dummy, the dummies added 0.7 fF across
each Cf, and with the virtual grounds on the lower tracks of every channel and the outputs on the upper ones the
capacitance across each Cf fell from 4.5 to 4.0 fF. The extracted SP and SN now differ by 0.11 % or less to each
supply and by less than 1 % to every net that carries more than 0.1 fF (datasheet section 7). The core grew to
24,025 µm² with the shield of note 3.7.

3.6 Junction area of the reset dummies
--------------------------------------

The supply_step row reads 0.031 to 0.038 fF on the mirrored core (signoff sim of the supply_step bench on commit
46c09d8, three corners), against 0.0000018 fF on the schematic. Magic gives the second terminal of a transistor
whose source and drain are one net no area, and ext2spice then writes on the first such terminal that it reaches
the whole diffusion area of the net, n+ and p+ together, which are one resistance class in the kit's Magic
technology. On SP and CAN that is the PMOS dummy, whose junction is to the well on VDDA, and on SN and CAP the NMOS
dummy, whose junction is to VSS: 7.6 pm² with 79 µm of edge on each virtual ground and 12.8 pm² with 152 µm on each
output, on the other dummy 0. The drawing is mirror-symmetric, and the netlist is not. The same point decks run by
hand on the same extracted netlists, with only the second terminal of the eight reset dummies set to its drawn 1.7
pm² and 10.7 µm, read 0.000019 fF at tt, 0.000023 fF at slow_cold and 0.000013 fF at fast_hot, and x at 0 fF moved
from −44 µV to −1 µV at tt. Which dummy takes the area follows the order in which ext2spice reaches the devices,
so the layout was not arranged to steer it. Once the OTA's fingers and the reset dummies changed (note 3.8), the
extraction put the area of both virtual grounds on their NMOS dummies (8.7 pm² with 87 µm of edge each) and that of
CAN and CAP on the PMOS and the NMOS dummy, and the row reads 0.000039 to 0.000079 fF (signoff sim of the
supply_step bench on commit 05f402b, three corners). The fault of the extraction remains, and the row is met only
because it now falls alike on SP and SN.

3.7 Reset lines coupled to CMC
------------------------------

With the switched-capacitor CMFB, CMC floats in phase B like the virtual grounds, so a charge that reaches it at B1
stays for the rest of phase B and the loop holds it as an input common-mode offset. On the first mirrored core the
input common-mode change from the clamp opening to the x sample read 4.43 mV at fast_hot (2 pF, CI run of commit
8314dd9), against 1.53 mV on the schematic. The extraction gave CMC 0.49 fF to RST and 0.18 fF to RSTB, and the
virtual grounds 0.89 and 0.79 fF, so the reset edges at B1, which swing opposite ways, left a net charge on both.
Hand runs of that point on the extracted netlist read 2.98 mV with CMC's two capacitors made equal, and 2.06 mV
with the virtual grounds' made equal too and the outputs' 0.52 fF to CMC removed. Swapping RST and RSTB in the
track order reversed the sign of both differences, so the lowest track of each channel, which couples to the row
below, set it. That track is now a VSS shield: CMC couples 0.17 and 0.20 fF to RST and RSTB and each virtual ground
0.77 and 0.78 fF, and the point reads 2.79 mV (signoff sim of the parasitic bench at fast_hot on commit 240e08c).
Of what is left, 1.75 mV is the step at B1 that the loop has not yet taken back at the clamp opening, and 1.04 mV
stays at the x sample against the phase-A level (the same point by hand, with the input common mode read every few
tens of nanoseconds). Moving CMC beside the CMFB's switched-cap nodes and away from the folding nodes gave 3.13 mV
instead, and sensing caps of twice the size 2.43 mV with the sensitivity moved by 0.3 %, so neither was kept.

3.8 OTA fingers within the kit's width
--------------------------------------

Five ota_fc devices had fingers of 11.25 to 17.5 µm, beyond the 10 µm finger width of the kit's PCells. They now
have more fingers at the same width and length (the tail 12, the input pair 16 a side, drawn as four-finger units
in the same ABBABAAB row, the sinks 8, the cascodes and sources 6). The OTA keeps 74.0 to 77.5 dB and 53.8 to 70.3
MHz (ota bench, three corners), LVS and DRC pass, and the core is 23,364 µm² instead of 24,025. The input
common-mode change at fast_hot and 2 pF then read 3.23 mV on the extracted core, over the 3 mV row (parasitic bench
at fast_hot), against 1.55 mV on the schematic. A trace of that point shows that the row is set in the first 5 ns
after the reset opens: the reset switches' charge lifts the input common mode by about 4 mV before the clamp opens,
and the clamp's edge then kicks it down through the sensor drive, so the value at the clamp opening moves with
small changes of the core. Hand runs of the point on the extracted netlist moved it by under 0.03 mV with the
couplings to RST and RSTB, to RFS and TRF or to the tail removed, and by 0.07 mV with the dummies' junctions at their
drawn areas, but with the NMOS reset dummies 4, 5, 6, 6.5 and 7 µm wide it read 4.42, 3.23, 1.59, 1.00 and 0.12
mV. The NMOS dummies are now 6 µm. With the measure of note 2.20 and the release of note 2.23 the row reads 0.27,
−1.10 and 1.66 mV at tt, slow_cold and fast_hot (parasitic bench, extracted core, signoff sim on commit 05f402b).

4. Model and logic
==================

4.1 DAC transient too costly for the model bench
------------------------------------------------

The dac bench's 44 µs transient costs 3.2 CPU-minutes at tt, most of what the model bench may spend on a corner.
The model bench takes the up, down and sweep currents from six operating points instead (DEC high and low at y = 0
and ±150 mV), about 10 s, which gives a 250.9 fC step and a 7.837 fC sweep at tt. The switching charge of the DAC
is left out of the model.

4.2 Static leak far above the measured one
------------------------------------------

The operating points give a differential leak of about 600 GΩ at tt, against 7.0 GΩ at slow_cold in the dac bench,
whose leak is mostly switching charge. The model takes the 4 GΩ bound of the dac_leakage row wherever the static
figure reads higher, so its loop nonlinearity is not flattered (0.097 % at 4 GΩ against 0.058 % at 600 GΩ, tt,
without noise).

4.3 Loop nonlinearity set by the injected noise
-----------------------------------------------

With the .noise estimate injected, the largest band-limited residual of the ±50 fF ramp was a noise peak, 0.17 % at
4 GΩ. The ramp for the loop nonlinearity now runs without noise (0.097 % at tt), and the noise stays in the
resolution figure.

4.4 OTA gain lost under mismatch
--------------------------------

The first OTA deck of the model bench ran open loop, and the input offset of a mismatch sample saturated the output,
so the gain read 28 to 49 dB and the model agreement 4 to 35 %. The loop is now closed at DC only, through a 1 GH
choke and 1 F, and the gain reads 77.0 to 77.1 dB in the same samples with the nominal value unchanged.

4.5 Gmin-stepping warning read as a failure
-------------------------------------------

The failure pattern of the front-end point runner matches ngspice's "Warning: Dynamic gmin stepping failed", which
is printed on the way to an operating point that does converge. The model bench's block decks use a pattern without
it. The front-end points keep theirs, since their transient starts with uic and prints no such warning.

4.6 Second clock tree on the phase taps
---------------------------------------

The first run of the stock flow built 12 sg13g2_buf_4 and 2 dummy-load sg13g2_buf_1 for two flip-flops. The tree
builder counts the decode gates on D1 and D3 as sinks with insertion delay and grows a second tree for them beside
the registers' one, and stopping clock propagation at those gates in the SDC changed nothing. CTS_ARGS with
-no_insertion_delay and -dont_use_dummy_load gives one tree a tap, 6 sg13g2_buf_4 and no dummy load, for 164 MOS in
the SPICE view, with slack and routing clean.
