==========================
letra-sense simulation cost
==========================

1. Devices
==========

The converter holds 282 PSP MOS instances in the netlist that the function bench simulates, with the logic
running as its SystemVerilog through d_cosim. An array drawn with m counts once, since ngspice evaluates it once.
The kit-cell netlist of the logic (94 MOS) is simulated only in the phases bench.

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
     - 12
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
   * - charge_amp (ota_fc 14, cmfb_ct 7, reset switches and dummies 12)
     - 33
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

2. CPU time a cycle
===================

The function deck ran 107 µs (2 µs of supply ramp, 5 µs of reset and 100 cycles) at tt in 1315 s of CPU on the
schematic core, with other simulations loading the machine (`signoff sim signoff/letra.toml function --corner
tt`). That is 12.3 s a cycle. In the CI run of commit 7d98c01, with the extracted core, the same run took 26.4
minutes on one thread, or 14.8 s a cycle, while the machine ran the other benches. Both are over the budget of
10 s, so the item stands in signoff/pending. About 650 of the 700 time points of a cycle fall within 20 ns of the
two clock edges, at steps of 10 to 20 ps, where the shifters, switches and latch respond, and each point costs
about 18 ms. With the kit-cell logic the same deck cost 18 s a cycle and stopped at slow_cold.

3. CI run
=========

The CI run of commit 7d98c01 (`.ci/run` in a clean clone, 8 cores) took 28.0 minutes of wall time and 168.6
CPU-minutes, against 30 minutes and 120 CPU-minutes, so its CPU stands in signoff/pending. The table gives, for
each bench, the time of its runs added up, each run being one ngspice thread, taken from the run folders' file
times (a run's deck written to its log closed). `make mc` ran at the lowest priority on the same machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of run times (min)
     - Longest run (min)
   * - function
     - 3
     - 80.2
     - 27.4
   * - offset
     - 10
     - 33.0
     - 3.7
   * - frontend
     - 15
     - 24.4
     - 1.8
   * - parasitic
     - 12
     - 18.2
     - 1.8
   * - dac
     - 3
     - 11.4
     - 4.0
   * - phases
     - 3
     - 3.8
     - 1.3
   * - ca_loop, cds_loop, int_loop, ota, bias, dac_sweep
     - 31
     - 1.3
     - 0.1

On a machine of 2 cores the same work would take about 90 minutes of wall time, inside CI's limit of 120 minutes.
