.. Written by python3 -m letra.record mc from a signoff values.csv (make mc).

30 fixed-seed mismatch samples of the offset row at tt, schematic: mean 0.164 fF, sigma 1.01 fF, mean - 3 sigma -2.88 fF, mean + 3 sigma 3.21 fF.

30 fixed-seed mismatch samples of the dac_sweep_mismatch row at tt, schematic: mean -0.0136 %, sigma 0.548 %, mean - 3 sigma -1.66 %, mean + 3 sigma 1.63 %.
