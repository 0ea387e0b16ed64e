* ==============================================================================
* phases.spice  routed phase logic, generated
* ==============================================================================
* Written by flow/spice_view.py (make logic) from the netlist that the stock
* flow routed. Edit rtl/phase_logic.sv or flow/ instead of this file.

* 28 cells, 178 MOS
*    1  sg13g2_a21o_1
*    1  sg13g2_and2_2
*   12  sg13g2_buf_1
*    6  sg13g2_buf_4
*    2  sg13g2_dfrbpq_1
*    1  sg13g2_inv_2
*    1  sg13g2_nand2b_1
*    1  sg13g2_nor2_1
*    1  sg13g2_nor2b_1
*    1  sg13g2_nor3_1
*    1  sg13g2_tiehi

.subckt phases VDDD VSS D1 D2 D3 D4 RST_N DECL BITS RSTL CLPL STML SMPL HLDL RFSL INITL

x0 net VDDD VSS sg13g2_tiehi
x1 released clknet_1_0__leaf_D3 net net4 VDDD VSS sg13g2_dfrbpq_1
x2 INITL net8 VDDD VSS sg13g2_buf_1
x3 HLDL net7 VDDD VSS sg13g2_buf_1
x4 CLPL net6 VDDD VSS sg13g2_buf_1
x5 BITS net5 VDDD VSS sg13g2_buf_1
x6 STML net12 VDDD VSS sg13g2_buf_1
x7 SMPL net11 VDDD VSS sg13g2_buf_1
x8 RSTL net10 VDDD VSS sg13g2_buf_1
x9 RFSL net9 VDDD VSS sg13g2_buf_1
x10 net4 RST_N VDDD VSS sg13g2_buf_1
x11 net3 DECL VDDD VSS sg13g2_buf_1
x12 net2 D4 VDDD VSS sg13g2_buf_1
x13 net1 D2 VDDD VSS sg13g2_buf_1
x14 clknet_1_1__leaf_D3 clknet_0_D3 VDDD VSS sg13g2_buf_4
x15 clknet_1_1__leaf_D1 clknet_0_D1 VDDD VSS sg13g2_buf_4
x16 clknet_1_0__leaf_D3 clknet_0_D3 VDDD VSS sg13g2_buf_4
x17 clknet_1_0__leaf_D1 clknet_0_D1 VDDD VSS sg13g2_buf_4
x18 clknet_0_D3 D3 VDDD VSS sg13g2_buf_4
x19 clknet_0_D1 D1 VDDD VSS sg13g2_buf_4
x20 net10 net7 released VDDD VSS sg13g2_nand2b_1
x21 net7 clknet_1_0__leaf_D3 clknet_1_1__leaf_D1 VDDD VSS sg13g2_and2_2
x22 net9 net2 clknet_1_1__leaf_D3 VDDD VSS sg13g2_nor2b_1
x23 net11 clknet_1_1__leaf_D3 clknet_1_0__leaf_D1 VDDD VSS sg13g2_nor2_1
x24 net12 net8 net1 clknet_1_1__leaf_D3 VDDD VSS sg13g2_nor3_1
x25 net6 net1 clknet_1_0__leaf_D3 net8 VDDD VSS sg13g2_a21o_1
x26 net8 released VDDD VSS sg13g2_inv_2
x27 net5 clknet_1_0__leaf_D1 net3 released VDDD VSS sg13g2_dfrbpq_1

* wire loads, each net's capacitance from the flow's SPEF lumped to VSS
cw0 BITS VSS 3.93f
cw1 CLPL VSS 5.94f
cw2 D1 VSS 6.06f
cw3 D2 VSS 5.86f
cw4 D3 VSS 8.84f
cw5 D4 VSS 3.02f
cw6 DECL VSS 11.3f
cw7 HLDL VSS 4.52f
cw8 INITL VSS 9.49f
cw9 RFSL VSS 2.41f
cw10 RSTL VSS 3.97f
cw11 RST_N VSS 2.65f
cw12 SMPL VSS 4.8f
cw13 STML VSS 8.37f
cw14 clknet_0_D1 VSS 4.07f
cw15 clknet_0_D3 VSS 4.12f
cw16 clknet_1_0__leaf_D1 VSS 2.72f
cw17 clknet_1_0__leaf_D3 VSS 3.98f
cw18 clknet_1_1__leaf_D1 VSS 0.894f
cw19 clknet_1_1__leaf_D3 VSS 7.67f
cw20 net VSS 0.209f
cw21 net1 VSS 1.73f
cw22 net10 VSS 2.83f
cw23 net11 VSS 0.376f
cw24 net12 VSS 0.211f
cw25 net2 VSS 0.297f
cw26 net3 VSS 1.11f
cw27 net4 VSS 1.89f
cw28 net5 VSS 1.69f
cw29 net6 VSS 3.2f
cw30 net7 VSS 1.54f
cw31 net8 VSS 4.9f
cw32 net9 VSS 0.909f
cw33 released VSS 2.49f

.ends phases
