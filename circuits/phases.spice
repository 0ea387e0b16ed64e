* ==============================================================================
* phases.spice  phase decode and BITS register in kit cells
* ==============================================================================

.subckt phases VDDD VSS D1 D2 D3 RST_N DECL BITS RSTL CLPL STML SMPL HLDL INITL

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
