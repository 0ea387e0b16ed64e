* ==============================================================================
* phase_logic.inc  phase logic RTL co-simulated between bridges
* ==============================================================================
* The kit flip-flops stop the transient at logic edges (a Newton overshoot that
* the PSP model answers with NaN), so the whole-circuit and loop-free decks run
* the logic's SystemVerilog in Icarus instead. The delay line and the shifters
* stay transistors. `make rtl` builds the compiled design.

* The point decks get only their blocks' cells, which hold no sg13g2_buf_1, so
* the kit's library is included here. signoff takes this line out of its own
* decks and supplies the cells that they reach.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt phase_logic VDDD VSS D1 D2 D3 D4 RST_N DECL BITS RSTL CLPL STML SMPL HLDL RFSL INITL

* input loads of the routed netlist that the RTL replaces, pins and wires
cd1    D1    VSS  9.8f
cd2    D2    VSS  8.1f
cd3    D3    VSS  12.5f
cd4    D4    VSS  5.3f
crstn  RST_N VSS  4.9f
cdecl  DECL  VSS  13.6f

* Digital nets carry a dig_ prefix, since ngspice folds node names to lower
* case and the analog names would otherwise collide.
ain    [D1 D2 D3 D4 RST_N DECL] [dig_d1 dig_d2 dig_d3 dig_d4 dig_rst_pin dig_dec] logic_in

* Icarus sets every input to 0 before its processes start, so an RST_N that is
* low from time zero gives no falling edge, and the flip-flops would stay
* unknown until the first D3 edge. A 1 ns pulse on the digital RST_N supplies
* the edge that the kit flip-flop's level-sensitive reset does not need.
vpor   por   VSS  pwl(0 {vddd} 1n {vddd} 1.001n 0)
apor   [por] [dig_por] logic_in
aor    [dig_rst_pin dig_por] dig_rst_n logic_or
acore  [dig_d1 dig_d2 dig_d3 dig_d4 dig_rst_n dig_dec]
+      [dig_rst dig_clp dig_stm dig_smp dig_hld dig_rfs dig_init dig_bits] logic_rtl
aout   [dig_rst dig_clp dig_stm dig_smp dig_hld dig_rfs dig_init dig_bits]
+      [rst_cell clp_cell stm_cell smp_cell hld_cell rfs_cell init_cell bits_cell] logic_out

* output cells of the routed netlist, with their wire loads
* Every output pin is driven by an sg13g2_buf_1 there, so no bridge edge
* reaches a shifter, and each shifter's common-gate pull-down sinks into a
* real cell's output stage.
xbrst  RSTL   rst_cell   VDDD VSS  sg13g2_buf_1
xbclp  CLPL   clp_cell   VDDD VSS  sg13g2_buf_1
xbstm  STML   stm_cell   VDDD VSS  sg13g2_buf_1
xbsmp  SMPL   smp_cell   VDDD VSS  sg13g2_buf_1
xbhld  HLDL   hld_cell   VDDD VSS  sg13g2_buf_1
xbrfs  RFSL   rfs_cell   VDDD VSS  sg13g2_buf_1
xbinit INITL  init_cell  VDDD VSS  sg13g2_buf_1
xbbits BITS   bits_cell  VDDD VSS  sg13g2_buf_1
crstl  RSTL   VSS  3.97f
cclpl  CLPL   VSS  5.94f
cstml  STML   VSS  8.37f
csmpl  SMPL   VSS  4.8f
chldl  HLDL   VSS  4.52f
crfsl  RFSL   VSS  2.41f
cinitl INITL  VSS  9.49f
cbits  BITS   VSS  3.93f

* Bridge delays default to 1 ns, half a phase gap, so they are set to what the
* kit gates ahead of the output cells would give. The bridges swing to the
* corner's VDDD, and the output cells run from the VDDD node.
.model logic_or  d_or rise_delay=1p fall_delay=1p
.model logic_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_logic.vvp"] delay=50p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=150p t_fall=150p

.ends phase_logic
