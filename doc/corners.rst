.. Written by python3 -m letra.record corners from a signoff values.csv and sim log (make corners).

==========================================
letra-sense whole converter at the corners
==========================================

The whole converter was simulated from its supply ramp by ``signoff sim signoff/letra.toml function --corner tt,slow_cold,fast_hot --at cdiff=-43.7f,-17.9f,4.6f,21.3f,46.2f -j 8 --out build/corners`` at commit 05f402b. The charge_amp block is simulated from its extracted layout (capacitance only) and every other block from its schematic. The level is the average of AOUTP − AOUTN over the last 64 cycles, also given as capacitance through Vs/Cf with Cf as simulated at the corner, and a line is fitted to the level in fF against C+ − C− at each corner.

1. tt
=====

At tt the best-fit gain is 0.9897, the offset 0.2164 fF and the largest residual from the line 0.107 fF, over the runs below.

.. list-table::
   :header-rows: 1

   * - C+ − C− (fF)
     - Level (fF)
     - Level (mV)
     - Residual from the line (fF)
     - Start-up (cycles)
   * - -43.7
     - -42.933
     - -128.74
     - 0.1
     - 7
   * - -17.9
     - -17.607
     - -52.793
     - -0.107
     - 2
   * - 4.6
     - 4.7093
     - 14.121
     - -0.0597
     - 0
   * - 21.3
     - 21.311
     - 63.902
     - 0.0145
     - 2
   * - 46.2
     - 45.993
     - 137.91
     - 0.0524
     - 7

2. slow_cold
============

At slow_cold the best-fit gain is 0.99025, the offset 0.2287 fF and the largest residual from the line 0.0444 fF, over the runs below.

.. list-table::
   :header-rows: 1

   * - C+ − C− (fF)
     - Level (fF)
     - Level (mV)
     - Residual from the line (fF)
     - Start-up (cycles)
   * - -43.7
     - -43.063
     - -117.5
     - -0.0185
     - 8
   * - -17.9
     - -17.496
     - -47.738
     - 0.00105
     - 3
   * - 4.6
     - 4.8283
     - 13.174
     - 0.0444
     - 0
   * - 21.3
     - 21.311
     - 58.148
     - -0.0101
     - 4
   * - 46.2
     - 45.961
     - 125.41
     - -0.0169
     - 8

3. fast_hot
===========

At fast_hot the best-fit gain is 0.9793, the offset 0.1864 fF and the largest residual from the line 0.071 fF, over the runs below.

.. list-table::
   :header-rows: 1

   * - C+ − C− (fF)
     - Level (fF)
     - Level (mV)
     - Residual from the line (fF)
     - Start-up (cycles)
   * - -43.7
     - -42.673
     - -141.99
     - -0.0635
     - 7
   * - -17.9
     - -17.297
     - -57.553
     - 0.0463
     - 3
   * - 4.6
     - 4.7239
     - 15.718
     - 0.0327
     - 0
   * - 21.3
     - 21.101
     - 70.211
     - 0.0555
     - 2
   * - 46.2
     - 45.359
     - 150.93
     - -0.071
     - 6

4. Failed runs
==============

Every one of the 15 runs reached its end and gave a level.
