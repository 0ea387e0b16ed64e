.. Written by python3 -m letra.record linearity from a signoff values.csv (make linearity).

The whole loop at tt, level averaged over the last 64 cycles: best-fit slope 0.98749, offset 0.1698 fF, nonlinearity 0.0386 % of the 96.4 fF span.

.. list-table::
   :header-rows: 1

   * - C+ − C− (fF)
     - Level (fF)
     - Residual from the fit (fF)
   * - -47
     - -46.251
     - -0.00841
   * - -22.9
     - -22.432
     - 0.0118
   * - 1.2
     - 1.3723
     - 0.0175
   * - 25.3
     - 25.116
     - -0.0367
   * - 49.4
     - 48.967
     - 0.0158
