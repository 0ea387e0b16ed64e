* ==============================================================================
* phases.spice  non-overlapping phase generator and BITS register
* ==============================================================================

.subckt phases VDDD VSS CLK RST_N DECL BITS RSTL CLPL STML SMPL HLDL INITL

* ------------------------------------------------------------------------------
* delay chain
* ------------------------------------------------------------------------------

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

* wire estimates
cw1    D1    VSS   3f
cw2    D2    VSS   3f
cw3    D3    VSS   3f

* ------------------------------------------------------------------------------
* reset synchronizer
* ------------------------------------------------------------------------------

* The release is clocked by D3 rising (A3). At that moment RST and CLP are high
* and STM is low anyway, so removing the force cannot cut a runt pulse.
xsync  RSTNS D3    VDDD RST_N VDDD VSS sg13g2_dfrbpq_1
xinit  INITL RSTNS VDDD VSS   sg13g2_inv_1

* ------------------------------------------------------------------------------
* phase decode
* ------------------------------------------------------------------------------

* RST and HLD from A3 to B1
xn13   N13   D1    D3    VDDD VSS sg13g2_nand2_1
xhld   HLDL  N13   VDDD  VSS  sg13g2_inv_1
xrst   RSTL  N13   RSTNS VDDD VSS sg13g2_nand2_1

* CLP from A3 to B2
xn23   N23   D2    D3    VDDD VSS sg13g2_nand2_1
xclp   CLPL  N23   RSTNS VDDD VSS sg13g2_nand2_1

* STM from B3 to A2
xstm   STML  D2    D3    INITL VDDD VSS sg13g2_nor3_1

* SMP from B3 to A1
xsmp   SMPL  D1    D3    VDDD VSS sg13g2_nor2_1

* ------------------------------------------------------------------------------
* bitstream register
* ------------------------------------------------------------------------------

* DECL settles after B1 and holds through phase A, so D1 rising samples it
* with half a cycle of margin.
xbits  BITS  D1    DECL  RSTNS VDDD VSS sg13g2_dfrbpq_1

.ends phases
