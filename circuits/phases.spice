* ==============================================================================
* phases.spice  routed phase logic, generated
* ==============================================================================
* Written by flow/spice_view.py (make logic) from the netlist that the stock
* flow routed. Edit rtl/phase_logic.sv or flow/ instead of this file.

* 25 cells, 164 MOS
*    1  sg13g2_a21o_1
*    1  sg13g2_and2_2
*   10  sg13g2_buf_1
*    6  sg13g2_buf_4
*    2  sg13g2_dfrbpq_1
*    1  sg13g2_inv_2
*    1  sg13g2_nand2b_1
*    1  sg13g2_nor2_1
*    1  sg13g2_nor3_1
*    1  sg13g2_tiehi

.subckt phases VDDD VSS D1 D2 D3 RST_N DECL BITS RSTL CLPL STML SMPL HLDL INITL

x0 net VDDD VSS sg13g2_tiehi
x1 released clknet_1_0__leaf_D3 net net3 VDDD VSS sg13g2_dfrbpq_1
x2 RSTL net8 VDDD VSS sg13g2_buf_1
x3 INITL net7 VDDD VSS sg13g2_buf_1
x4 HLDL net6 VDDD VSS sg13g2_buf_1
x5 CLPL net5 VDDD VSS sg13g2_buf_1
x6 BITS net4 VDDD VSS sg13g2_buf_1
x7 STML net10 VDDD VSS sg13g2_buf_1
x8 SMPL net9 VDDD VSS sg13g2_buf_1
x9 net3 RST_N VDDD VSS sg13g2_buf_1
x10 net2 DECL VDDD VSS sg13g2_buf_1
x11 net1 D2 VDDD VSS sg13g2_buf_1
x12 clknet_1_1__leaf_D3 clknet_0_D3 VDDD VSS sg13g2_buf_4
x13 clknet_1_1__leaf_D1 clknet_0_D1 VDDD VSS sg13g2_buf_4
x14 clknet_1_0__leaf_D3 clknet_0_D3 VDDD VSS sg13g2_buf_4
x15 clknet_1_0__leaf_D1 clknet_0_D1 VDDD VSS sg13g2_buf_4
x16 clknet_0_D3 D3 VDDD VSS sg13g2_buf_4
x17 clknet_0_D1 D1 VDDD VSS sg13g2_buf_4
x18 net8 net6 released VDDD VSS sg13g2_nand2b_1
x19 net6 clknet_1_1__leaf_D3 clknet_1_1__leaf_D1 VDDD VSS sg13g2_and2_2
x20 net9 clknet_1_0__leaf_D3 clknet_1_0__leaf_D1 VDDD VSS sg13g2_nor2_1
x21 net10 net7 net1 clknet_1_1__leaf_D3 VDDD VSS sg13g2_nor3_1
x22 net5 net1 clknet_1_0__leaf_D3 net7 VDDD VSS sg13g2_a21o_1
x23 net7 released VDDD VSS sg13g2_inv_2
x24 net4 clknet_1_0__leaf_D1 net2 released VDDD VSS sg13g2_dfrbpq_1

* wire loads, each net's capacitance from the flow's SPEF lumped to VSS
cw0 BITS VSS 8.37f
cw1 CLPL VSS 5.5f
cw2 D1 VSS 4.32f
cw3 D2 VSS 6.33f
cw4 D3 VSS 10.2f
cw5 DECL VSS 8.67f
cw6 HLDL VSS 5.52f
cw7 INITL VSS 7.9f
cw8 RSTL VSS 6f
cw9 RST_N VSS 2.92f
cw10 SMPL VSS 4.53f
cw11 STML VSS 4.57f
cw12 clknet_0_D1 VSS 4.36f
cw13 clknet_0_D3 VSS 4.96f
cw14 clknet_1_0__leaf_D1 VSS 2.77f
cw15 clknet_1_0__leaf_D3 VSS 2.5f
cw16 clknet_1_1__leaf_D1 VSS 1.29f
cw17 clknet_1_1__leaf_D3 VSS 4.55f
cw18 net VSS 0.211f
cw19 net1 VSS 2.12f
cw20 net10 VSS 2.77f
cw21 net2 VSS 0.168f
cw22 net3 VSS 2.32f
cw23 net4 VSS 0.738f
cw24 net5 VSS 1.85f
cw25 net6 VSS 1.62f
cw26 net7 VSS 1.42f
cw27 net8 VSS 0.461f
cw28 net9 VSS 0.793f
cw29 released VSS 4.39f

.ends phases
