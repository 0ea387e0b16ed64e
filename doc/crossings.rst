.. Written by python3 -m letra.record crossings from a signoff sim log (make crossings).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row or bench
     - Verdict
     - Figure
   * - ff_hot_low;
     - ota_dc_gain
     - met
     - 75.29712 dB (at least 70) 4 values from 75.297 to 77.452
   * - ff_hot_low;
     - ota_unity_gain
     - met
     - 53.1803 MHz (at least 50) 4 values from 53.18 to 69.332
   * - ff_hot_low;
     - phase_gaps
     - met
     - 3.44 ns (at least 2) 4 values from 3.44 to 4.14
   * - ff_passives_slow
     - ca_settling
     - met
     - 4.4482 MHz (at least 3.2) cpar=5p; 8 values from 4.4482 to 9.8494
   * - ff_passives_slow;
     - bias_vcm
     - missed
     - 1.233374 V (at least 0.99, at most 1.21) 4 values from 0.98116 to 1.2334, 2 outside
   * - ff_passives_slow;
     - cds_cm_stability
     - met
     - 85.2612 deg (at least 45) 4 values from 85.261 to 86.29
   * - ss_cold;
     - comparator_decision
     - met
     - 4.97044 ns (at most 20) 4 values from 4.3558 to 4.9704
   * - ss_cold;
     - dac_leakage
     - met
     - 6.92182 GOhm (at least 4) 4 values from 6.9218 to 27.624
   * - ss_cold;
     - dac_step_match
     - met
     - 0.0382883 % (at most 0.05) 4 values from 0.017696 to 0.038288
   * - ss_cold;
     - dac_sweep_nominal
     - met
     - -0.0443002 % (at least -3, at most 3) 4 values from -0.0443 to 0.013676
   * - ss_cold;
     - dac_sweep_ratio
     - met
     - 0.702661 % (at least -3, at most 3) 4 values from -0.44037 to 0.70266
   * - ss_passives_fast
     - ca_reset_stability
     - met
     - 86.6571 deg (at least 45) cpar=2p; 8 values from 86.657 to 88.126
   * - ss_passives_fast
     - phase_margin
     - met
     - 90.2303 deg (at least 55) cpar=2p; 8 values from 90.23 to 90.641
   * - ss_passives_fast;
     - ca_cm_stability
     - met
     - 59.6544 deg (at least 45) 4 values from 59.654 to 60.808
   * - ss_passives_fast;
     - cds_clamp_stability
     - met
     - 78.0554 deg (at least 45) 4 values from 78.055 to 81.164
   * - ss_passives_fast;
     - cds_stability
     - met
     - 78.822 deg (at least 55) 4 values from 78.822 to 82.343
   * - ss_passives_fast;
     - integrator_cm_stability
     - met
     - 70.9686 deg (at least 45) 4 values from 70.969 to 75.959
   * - ss_passives_fast;
     - phase_overlap
     - met
     - 7.57 ns (at least 2) 4 values from 7.57 to 9.14
