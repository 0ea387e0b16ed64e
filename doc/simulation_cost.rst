==========================
letra-sense simulation cost
==========================

1. Devices
==========

The whole converter holds 369 PSP MOS instances, counted from the netlist that the function bench simulates. An
array drawn with m counts once, since ngspice evaluates it once.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS
     - Instances in letra
   * - bias
     - 24
     - 1
   * - phases (kit cells)
     - 106
     - 1
   * - level_up
     - 12
     - 6
   * - level_down
     - 4
     - 1
   * - sensor_drive
     - 6
     - 1
   * - charge_amp (ota_fc 14, cmfb_sc 8)
     - 26
     - 1
   * - cds (ota_fc 14, cmfb_sc 8)
     - 26
     - 1
   * - comparator
     - 47
     - 1
   * - dac
     - 44
     - 1
   * - integrator
     - 14
     - 1

2. Transitions
==============

The phase generator and the six shifters make about 90 transitions a cycle counted at cell outputs and shifter
nets, or about 125 with every inner net of the kit cells (63 in phases, 20 of them in the two flip-flops, and 12
in each toggling shifter), from phases.sp at tt. The two gaps of each clock edge come from rppd and cap_cmim
sections between kit inverters, which replace the nine delay cells a gap would need.

3. CPU time
===========

The function deck ran 110 µs (5 µs of supply ramp, 5 µs of reset and 100 cycles) at tt in 32 minutes on one
core, with two other decks on the machine (`signoff sim signoff/letra.toml function --corner tt`). That is about
18 s a cycle once the loop runs, against a budget of 12 s, so the whole-circuit run exceeds its budget by half.
The loop-free front end with its phases costs about 10 s a µs (frontend.sp, one point at tt), the phase generator
with its shifters 2.9 to 4.2 s a µs (phases.sp), and the comparator, DAC and integrator 7.6 to 9.4 s a µs
(dac.sp).

The cost sits in the edges: the phase generator and its shifters take about 230 of some 600 time points a cycle in
the 12 ns after each clock edge, and every point evaluates all 369 MOS. The two kit flip-flops alone hold 64 of
the 106 MOS of the phase generator. What would bring the cost down: a hand-drawn reset synchroniser and BITS
register of fewer devices, one shifter fewer by deriving HLD inside the analog domain, a shorter supply ramp and
reset in the function deck, and a looser relative tolerance once the time-step stops of design failure note 2.2
are understood.
