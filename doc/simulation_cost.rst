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
schematic, with other simulations loading the machine (`signoff sim signoff/letra.toml function --corner tt`).
That is 12.3 s a cycle against a budget of 10 s, so the budget is not met and the item stands in signoff/pending.
About 650 of the 700 time points of a cycle fall within 20 ns of the two clock edges, at steps of 10 to 20 ps,
where the shifters, switches and latch respond; each point costs about 18 ms. With the kit-cell logic the same
deck cost 18 s a cycle and stopped at slow_cold.
