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

CPU_TABLE
