* ==============================================================================
* delay_line.spice  clock buffer and RC delay taps at VDDD
* ==============================================================================

.subckt delay_line VDDD VSS CLK D1 D2 D3 D4

* clock buffer, tap D1
xclk1  CLKB  CLK   VDDD VSS sg13g2_inv_1
xclk2  D1    CLKB  VDDD VSS sg13g2_inv_1

* Each gap comes from an rppd and cap_cmim section between kit inverters. A kit
* delay cell gives only about 0.34 ns, so nine of them (72 transistors) would be
* needed for the same gap.
xr1    D1    RC1   VSS  rppd     w=0.5u l=54u
xc1    RC1   VSS   cap_cmim w=10u l=10u
xd2a   D2B   RC1   VDDD VSS sg13g2_inv_1
xd2b   D2    D2B   VDDD VSS sg13g2_inv_1

xr2    D2    RC2   VSS  rppd     w=0.5u l=54u
xc2    RC2   VSS   cap_cmim w=10u l=10u
xd3a   D3B   RC2   VDDD VSS sg13g2_inv_1
xd3b   D3    D3B   VDDD VSS sg13g2_inv_1

* The third section is half as long again. A4 begins at the fast edge of the
* refresh shifter's complement, while A3 ends at the slowest of four shifters,
* after the longer decode of RST, which takes about 1.3 ns off the tap gap at
* fast_hot.
xr3    D3    RC3   VSS  rppd     w=0.5u l=81u
xc3    RC3   VSS   cap_cmim w=10u l=10u
xd4a   D4B   RC3   VDDD VSS sg13g2_inv_1
xd4b   D4    D4B   VDDD VSS sg13g2_inv_1

* wire estimates
cw1    D1    VSS   3f
cw2    D2    VSS   3f
cw3    D3    VSS   3f
cw4    D4    VSS   3f

.ends delay_line
