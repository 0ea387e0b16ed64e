.. Written by python3 -m letra.record crossings from a signoff sim log (make crossings).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row or bench
     - Verdict
     - Figure
   * - ff_hot_low
     - ota_dc_gain
     - met on the schematic
     - 75.29712 dB (at least 70) 4 values from 75.297 to 77.452
   * - ff_hot_low
     - ota_unity_gain
     - met on the schematic
     - 53.1803 MHz (at least 50) 4 values from 53.18 to 69.332
   * - ff_hot_low
     - phase_gaps
     - met on the schematic
     - 3.44 ns (at least 2) 4 values from 3.44 to 4.14
   * - ff_passives_slow
     - bias_vcm
     - missed on the schematic
     - 1.233374 V (at least 0.99, at most 1.21) 4 values from 0.98116 to 1.2334, 2 outside
   * - ff_passives_slow
     - cds_cm_stability
     - met on the schematic
     - 85.2612 deg (at least 45) 4 values from 85.261 to 86.29
   * - ss_cold
     - comparator_decision
     - met on the schematic
     - 4.97044 ns (at most 20) 4 values from 4.3558 to 4.9704
   * - ss_cold
     - dac_leakage
     - met on the schematic
     - 6.92182 GOhm (at least 4) 4 values from 6.9218 to 27.624
   * - ss_cold
     - dac_step_match
     - met on the schematic
     - 0.0382883 % (at most 0.05) 4 values from 0.017696 to 0.038288
   * - ss_cold
     - dac_sweep_nominal
     - met on the schematic
     - -0.0443002 % (at least -3, at most 3) 4 values from -0.0443 to 0.013676
   * - ss_cold
     - dac_sweep_ratio
     - met on the schematic
     - 0.702661 % (at least -3, at most 3) 4 values from -0.44037 to 0.70266
   * - ss_passives_fast
     - ca_cm_stability
     - met on the schematic
     - 59.6544 deg (at least 45) 4 values from 59.654 to 60.808
   * - ss_passives_fast
     - cds_clamp_stability
     - met on the schematic
     - 78.0554 deg (at least 45) 4 values from 78.055 to 81.164
   * - ss_passives_fast
     - cds_stability
     - met on the schematic
     - 78.822 deg (at least 55) 4 values from 78.822 to 82.343
   * - ss_passives_fast
     - integrator_cm_stability
     - met on the schematic
     - 70.9686 deg (at least 45) 4 values from 70.969 to 75.959
   * - ss_passives_fast
     - phase_overlap
     - met on the schematic
     - 7.57 ns (at least 2) 4 values from 7.57 to 9.14
