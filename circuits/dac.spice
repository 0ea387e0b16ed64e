* ==============================================================================
* dac.spice  1-bit cascoded current DAC with lattice sweep
* ==============================================================================

.subckt dac VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IB CMT

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 1 uA reference and the PMOS cascode gate below it (IB). A stack of five
* 10 um gates carries about 4 % more than its density predicts, so the diode
* is 4.5 % wider than 128 unit densities and the units stay at 7.8 nA.
xmpd   VBP  VBP  VDDA VDDA sg13_hv_pmos w=104.5u  l=10u ng=11 as=21.28p ad=21.28p ps=118.5u pd=118.5u
xmpb   IB   IB   VBP  VBP  sg13_hv_pmos w=4u   l=4u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* 0.25 uA into the NMOS cascode stack. The upper diode is drawn as the array
* cascodes, so the array drains sit at VNB. A wider diode left them at 0.14 V
* at 125 C, where the weak-inversion array lost its output resistance.
xmpm   VCN  VBP  VDDA VDDA sg13_hv_pmos w=26.125u l=10u ng=5  as=5.748p ad=5.748p ps=33.55u pd=33.55u
xmnc   VCN  VCN  VNB  VNB  sg13_hv_nmos w=0.5u l=1.5u ng=1  as=0.2p ad=0.2p ps=1.8u   pd=1.8u
xmnb   VNB  VNB  VSS  VSS  sg13_hv_nmos w=20u  l=2u  ng=2  as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* up to AOUTP: nand(DEC, INITB)
xmg1p  GPP  DEC   VDDA VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg2p  GPP  INITB VDDA VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg1n  GPP  DEC   GPPS VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg2n  GPPS INITB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* up to AOUTN: nand(DECB, INITB)
xmg3p  GPN  DECB  VDDA VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg4p  GPN  INITB VDDA VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg3n  GPN  DECB  GPNS VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg4n  GPNS INITB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* down from AOUTP: nor(DEC, INIT)
xmg5p  GNPS DEC   VDDA VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg6p  GNP  INIT  GNPS VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg5n  GNP  DEC   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg6n  GNP  INIT  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* down from AOUTN: nor(DECB, INIT)
xmg7p  GNNS DECB  VDDA VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg8p  GNN  INIT  GNNS VDDA sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg7n  GNN  DECB  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmg8n  GNN  INIT  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* ------------------------------------------------------------------------------
* PMOS array and sweep unit
* ------------------------------------------------------------------------------

* 32 units of 7.8 nA, 200 um2 each for the sweep ratio. A unit is a stack of
* five 4/10 um devices, since the kit's hv gates end at 10 um, and each device
* is an instance of its own with its own mismatch draw. The 32 array stacks
* share their inner nodes in the netlist only.
xmpa1  PA1  VBP   VDDA VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u m=32
xmpa2  PA2  VBP   PA1  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u m=32
xmpa3  PA3  VBP   PA2  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u m=32
xmpa4  PA4  VBP   PA3  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u m=32
xmpa5  PT   VBP   PA4  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u m=32
xmps1  PS1  VBP   VDDA VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmps2  PS2  VBP   PS1  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmps3  PS3  VBP   PS2  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmps4  PS4  VBP   PS3  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmps5  PTS  VBP   PS4  VDDA sg13_hv_pmos w=4u l=10u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* steering
xmsp   PCP  GPP   PT   VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsn   PCN  GPN   PT   VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmss   PCS  INIT  PTS  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* During INIT the currents go to VSS through a cascode of their own, so PT and
* PTS stay at their working level and the first cycle starts settled.
xmpx   PDUMP INITB PT  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmpy   PDUMP INITB PTS VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmcd   VSS   IB   PDUMP VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Small cascodes keep the charge left on an idle PCP or PCN to a few fC. An
* idle node decays through its cascode all cycle, and L = 1.5 um keeps DIBL
* from making that tail depend on AOUT. The sweep cascode runs at the array
* cascode's density, so the sweep unit sees the array drain voltage. Its 48 um
* gate is a stack of five 0.5/9.6 um devices.
xmcp   AOUTP IB   PCP  VDDA sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcn   AOUTN IB   PCN  VDDA sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcs1  PC1   IB   PCS  VDDA sg13_hv_pmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcs2  PC2   IB   PC1  VDDA sg13_hv_pmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcs3  PC3   IB   PC2  VDDA sg13_hv_pmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcs4  PC4   IB   PC3  VDDA sg13_hv_pmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcs5  AOUTP IB   PC4  VDDA sg13_hv_pmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* ------------------------------------------------------------------------------
* NMOS array and sweep unit, gate trimmed by the integrator
* ------------------------------------------------------------------------------

* The 125 kOhm and the array gates filter what decision ripple still reaches
* CMT. A larger resistor puts this pole near the CM loop's unity gain, where
* it costs phase margin and the loop rings for tens of cycles after INIT.
xrf    CMT  CMTF  VSS  rppd w=0.5u l=240u

* bypass while INIT, so the array gates settle before the first cycle
xmrf   CMT  INIT  CMTF VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* 32 units of 7.8 nA, 100 um2 each, which with the PMOS units keeps the sweep
* ratio within 3 % at 3 sigma and the CMT load small. Each unit is a stack of
* five 2/10 um devices, drawn as on the PMOS side.
xmna1  NA1  CMTF  VSS  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u m=32
xmna2  NA2  CMTF  NA1  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u m=32
xmna3  NA3  CMTF  NA2  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u m=32
xmna4  NA4  CMTF  NA3  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u m=32
xmna5  NT   CMTF  NA4  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u m=32
xmns1  NS1  CMTF  VSS  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmns2  NS2  CMTF  NS1  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmns3  NS3  CMTF  NS2  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmns4  NS4  CMTF  NS3  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmns5  NTS  CMTF  NS4  VSS  sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* steering
xmtp   NCP  GNP   NT   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmtn   NCN  GNN   NT   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmts   NCS  INITB NTS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* INIT dump from VDDA. The array's channel charge lifts a floating NT by volts
* while CMT comes up, so NT is never left without a path.
xmnx   NDUMP INIT NT   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmny   NDUMP INIT NTS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmkd   VDDA  VCN  NDUMP VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* cascodes, sized and stacked as on the PMOS side
xmkp   AOUTP VCN  NCP  VSS  sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmkn   AOUTN VCN  NCN  VSS  sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmks1  NK1   VCN  NCS  VSS  sg13_hv_nmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmks2  NK2   VCN  NK1  VSS  sg13_hv_nmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmks3  NK3   VCN  NK2  VSS  sg13_hv_nmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmks4  NK4   VCN  NK3  VSS  sg13_hv_nmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmks5  AOUTN VCN  NK4  VSS  sg13_hv_nmos w=0.5u l=9.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwp    AOUTP VSS 10f
cwn    AOUTN VSS 10f
cwt    CMT   VSS 10f

.ends dac
