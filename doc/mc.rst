.. Written by python3 -m letra.record mc from a signoff values.csv (make mc).

30 fixed-seed mismatch samples of the offset row at tt, schematic: mean 0.0253 fF, sigma 0.887 fF, mean - 3 sigma -2.63 fF, mean + 3 sigma 2.69 fF.

30 fixed-seed mismatch samples of the dac_sweep_mismatch row at tt, schematic: mean -0.0136 %, sigma 0.548 %, mean - 3 sigma -1.66 %, mean + 3 sigma 1.63 %.
