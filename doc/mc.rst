.. Written by python3 -m letra.record mc from a signoff values.csv (make mc).

30 fixed-seed mismatch samples of the offset row at tt, schematic: mean 0.0251 fF, sigma 0.939 fF, mean - 3 sigma -2.79 fF, mean + 3 sigma 2.84 fF.

30 fixed-seed mismatch samples of the dac_sweep_mismatch row at tt, schematic: mean -0.0284 %, sigma 0.645 %, mean - 3 sigma -1.96 %, mean + 3 sigma 1.91 %.
