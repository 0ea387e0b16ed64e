==========================
letra-sense simulation cost
==========================

1. Devices
==========

The converter holds 316 PSP MOS instances in its schematic netlist, and the function bench simulates 348 with the
eight kit buffers (sg13g2_buf_1) that stand between the logic, which runs as its SystemVerilog through d_cosim, and
the shifters. An array drawn with m counts once, since ngspice evaluates it once. Before the devices were held to
the kit's ranges and the buffers added, the converter had 301; the DAC's gate stacks and the comparator's INIT hold
added 29, and the shifters, which take their complement from the buffers, lost 14.
The SPICE view of the logic's routed netlist (178 MOS in 28 kit cells, against 94 MOS for the hand netlist of
kit cells that the first view replaced) is simulated only in the phases bench, whose three corners took 4.0 minutes
of CPU in the CI run of commit 381007d, 5.9 minutes in that of 240e08c, 5.3 minutes with the 164-MOS view of three taps in that of c33fb41 and 3.6
minutes with the hand netlist in that of 590101c.

The table lists the MOS of each block.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS
     - Instances in letra
   * - bias
     - 24
     - 1
   * - delay_line
     - 16
     - 1
   * - level_up
     - 10
     - 7
   * - level_down
     - 4
     - 1
   * - sensor_drive
     - 6
     - 1
   * - charge_amp (ota_fc 14, cmfb_sc 8, reset switches and dummies 12)
     - 34
     - 1
   * - cds (ota_fc 14, cmfb_sc 8)
     - 26
     - 1
   * - comparator
     - 54
     - 1
   * - dac
     - 68
     - 1
   * - integrator
     - 14
     - 1
   * - kit buffers of the co-simulated logic (sg13g2_buf_1)
     - 4
     - 8

2. CPU time a cycle
===================

The cost a cycle is taken from two runs of the function deck at tt that stop 2 and 12 cycles after the release:
the difference of their CPU times over the 10 cycles between them, so that the supply ramp and the reset (about
4 cycles' worth of time points) do not count. Each run is one ngspice thread on the extracted core. CPU time on
this machine varies by up to 40 % between identical runs, and grows with the number of runs beside it, so the
table gives every pair that was run, all on the function deck of commit cfb0092 at tt with the options of the
column; in pairs 3 to 5 a Gear pair ran beside the KLU pair. Gear takes 680 time points a cycle, trapezoidal
integration 504.

.. list-table::
   :header-rows: 1

   * - Pair
     - Runs on the machine
     - Gear, Sparse 1.3 (s)
     - Trapezoidal, Sparse 1.3 (s)
     - Trapezoidal, KLU (s)
   * - 1
     - 2
     -
     - 10.3
     -
   * - 2
     - 2
     -
     -
     - 9.6
   * - 3
     - 4
     - 11.0
     -
     - 7.1
   * - 4
     - 4
     - 11.6
     -
     - 8.9
   * - 5
     - 4
     - 15.5
     -
     - 11.1

Side by side, the deck as it is now took 64 to 77 % of the CPU of the earlier options. Its four pairs give 7.1 to
11.1 s a cycle, 9.3 s as the median. In the CI run of commit 590101c, where every core runs a simulation, the
function deck at tt took 16.5 minutes for its 93 µs, 11.0 s a cycle with the supply ramp and the reset left out (518
time points a cycle, at the run's mean of 21.3 ms a point), and 10.2 s in that of c33fb41; the CI run
of commit 7d98c01 took 14.8 s a microsecond.
The budget of 10 s was met by the median but not by every run, nor under CI's load. In the CI run of commit
240e08c, with the fourth tap, its shifter and the switched-capacitor CMFB, the deck at tt took 8.8 s a cycle,
within the budget, and the item left signoff/pending with that run. In the CI run of commit 381007d, with the kit
buffers, the DAC's gate stacks and 2 pF on each output, it took at most 8.1 s a cycle (section 4).

About 440 of the 504 time points of a cycle (610 of 680 with Gear) fall within 20 ns of the two clock edges, at
steps of 10 to 20 ps through the shifter, switch and latch transitions. In a 12-cycle run with Gear and Sparse
1.3, ngspice's `rusage` gave 3.6 Newton iterations a time point, 81 % of the CPU in the device evaluation and
12 % in the factorisation.

3. Attempts on the budget
=========================

The budget is 10 s of CPU a cycle for the function deck at tt, and 120 CPU-minutes and 30 minutes of wall time for
CI on 8 cores. The table lists what was tried, on copies of the CI run's decks at tt unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Effect
     - Outcome
   * - 1. Logic as SystemVerilog through d_cosim instead of kit cells (design failure 2.2)
     - 18 s a cycle to 14.8 s in CI (commit 7d98c01)
     - taken
   * - 2. The kit examples' tolerances: Gear or trapezoidal at reltol 1e-3, and ngspice's defaults
     - half the time points (129 s against 257 s for 19 µs)
     - stops at every corner (design failure 2.12); not taken
   * - 3a. Trapezoidal integration at reltol 1e-4
     - 26 % fewer time points; figures moved as design failure 2.12 gives
     - taken for the function, frontend, parasitic and offset benches (the others set Gear themselves)
   * - 3b. KLU instead of Sparse 1.3
     - same time points, 7 % less CPU
     - stopped the bias bench and one offset sample; taken for the function deck only
   * - 3c. Function deck of 86 cycles instead of 100 (start-up row plus the 64-cycle average)
     - 13 % less CPU for the deck
     - taken
   * - 3d. itl4 = 40
     - no change: the rejected points (26 %) fail the truncation test, not Newton
     - not taken
   * - 3e. vntol = 1e-5, chgtol = 1e-15
     - 70 % more time points
     - not taken
   * - 3f. trtol 14 instead of the default 7
     - 20 % fewer time points
     - not taken: it loosens the truncation test past ngspice's default
   * - 3g. Front-end points read x four cycles after the release instead of six, and stop before the CLK rise
     - x moves by less than 1e-5 of itself a cycle from the fourth cycle on (±50 fF, every corner); the frontend
       and parasitic benches took 24.6 minutes in the CI run of commit 5bbaaec against 32.6 in that of cfb0092
     - taken
   * - 3h. Offset run stopped once its last decision is read, before two more clock edges
     - the same strobes and trip points
     - taken
   * - 3i. Offset ramp of 5 mV a cycle (6 cycles instead of 12)
     - a third less CPU for the offset bench
     - not taken: with 1.67 fF steps, eight of ten samples read the same trip point, which the row's 3σ of ten
       samples cannot resolve
   * - 3j. Shifters that take their complement from the kit buffer feeding them (common-gate N2 pull-down)
     - 14 MOS and seven transitions fewer, against the 32 MOS of the eight buffers
     - taken
   * - 3k. Function deck of 77 cycles instead of 86 (lock within 12 cycles, then the 64-cycle average)
     - about 10 % less CPU for the deck; a later lock fails the measurement
     - taken; `make sim` runs 100 cycles
   * - 3l. Front-end clock started 0.75 µs before the release, after the 5 µs of reset that the port table asks for
     - the 33 frontend, parasitic and supply_step points took 15.3 CPU-minutes at the three corners, against 33 to 34
       s a point at tt with the clock running through the reset
     - taken

With these, the function deck costs 9.3 s a cycle as the median of four pairs of hand runs and 11.0 s in the CI
run of 590101c, and that run took 111.7 CPU-minutes against 120. With the model and the logic benches added, CI
took 91.2 and 124.8 CPU-minutes in two runs. What is left for the function deck would change the
design rather than the simulation: RST and HLD leave the logic as the same waveform after the release, so one
shifter could give way to a 3.3 V gate on HLD and INIT (6 MOS and one latch fewer). The shifters' input inverters
have since given way to the kit buffers that feed them (3j). For CI, the parasitic bench repeats the frontend
bench's ±50 fF points at 2 pF (6 of its 12 runs).

4. CI run
=========

The CI run of commit 381007d (`.ci/run` in a clean clone with an empty HOME, 8 cores), which holds the function,
frontend, parasitic, supply_step, offset, model, dac and phases benches, the small-signal benches, the logic and
flow benches and four planted faults, took 15.3 minutes of wall time and 89.1 CPU-minutes (user and system time
of `.ci/run` and all it started), within the budgets of 30 minutes and 120 CPU-minutes. The run of commit 48c6558,
which differs only in the dac deck's node shunt, took 14.7 minutes and 82.1 CPU-minutes, and that of 240e08c,
before the kit buffers, the gate stacks and the 5 µs front-end reset, 19.0 minutes and 109.6 CPU-minutes. The table
gives, for each bench of the run of commit 381007d, the time of its runs added up, each run being one ngspice thread
(or one Icarus or OpenSTA process), taken from the run folders' file times (a run's deck written to its log
closed). The front-end points of the model bench are counted under model, with its six block decks a corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of run times (min)
     - Longest run (min)
   * - function
     - 3
     - 30.3
     - 10.4
   * - offset
     - 10
     - 16.2
     - 1.9
   * - frontend
     - 15
     - 8.9
     - 0.7
   * - dac
     - 3
     - 7.2
     - 2.6
   * - parasitic
     - 12
     - 6.8
     - 0.7
   * - model
     - 21
     - 4.2
     - 0.8
   * - phases
     - 3
     - 4.0
     - 1.4
   * - supply_step
     - 6
     - 3.4
     - 0.6
   * - ca_loop, cds_loop, int_loop, ota, bias, dac_sweep
     - 31
     - 1.2
     - 0.1
   * - logic, flow
     - 2
     - under 0.1
     - under 0.1

The function deck at tt took 621 s for its 84 µs and 48,946 time points in this run (12.7 ms a point), so at most
8.1 s a cycle even with the supply ramp and the reset counted in its 77 cycles. The CI run of commit 96f1c2d, which
differs from 381007d only in the record code and the documents, took 15.3 minutes and 88.7 CPU-minutes with the
same verdicts, and its function deck at tt 629 s for the same 48,946 time points, at most 8.2 s a cycle. The CI
run of commit b804045, which differs from 96f1c2d only in the documents and a comment of the top level, took 14.3
minutes and 82.3 CPU-minutes with the same verdicts, and its function deck at tt 555 s for the same 48,946 time
points, at most 7.2 s a cycle. The flow itself (`make logic`) and the faults come on top of the benches. On a
machine of 2 cores the same work would take about 45 minutes of wall time, inside CI's limit of 120 minutes.
