* ==============================================================================
* dac.spice  1-bit cascoded current DAC with lattice sweep
* ==============================================================================

.subckt dac VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IB CMT

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 1 uA reference, 128 unit densities, and the PMOS cascode gate below it (IB)
xmpd   VBP  VBP  VDDA VDDA sg13_hv_pmos w=100u l=10u ng=4 as=22p  ad=22p  ps=112u pd=112u
xmpb   IB   IB   VBP  VBP  sg13_hv_pmos w=4u   l=4u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* 0.25 uA into the NMOS cascode stack. The upper diode is drawn as the array
* cascodes, so the array drains sit at VNB. A wider diode left them at 0.14 V
* at 125 C, where the weak-inversion array lost its output resistance.
xmpm   VCN  VBP  VDDA VDDA sg13_hv_pmos w=25u  l=10u ng=1 as=10p  ad=10p  ps=51u  pd=51u
xmnc   VCN  VCN  VNB  VNB  sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmnb   VNB  VNB  VSS  VSS  sg13_hv_nmos w=20u  l=2u  ng=1 as=8p   ad=8p   ps=41u  pd=41u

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

* 32 units of 7.8 nA, 200 um2 each for the sweep ratio
xmpa   PT   VBP   VDDA VDDA sg13_hv_pmos w=4u l=50u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u m=32
xmps   PTS  VBP   VDDA VDDA sg13_hv_pmos w=4u l=50u  ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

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
* cascode's density, so the sweep unit sees the array drain voltage.
xmcp   AOUTP IB   PCP  VDDA sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcn   AOUTN IB   PCN  VDDA sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcs   AOUTP IB   PCS  VDDA sg13_hv_pmos w=0.5u l=48u  ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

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
* ratio within 3 % at 3 sigma and the CMT load small
xmna   NT   CMTF  VSS  VSS  sg13_hv_nmos w=2u l=50u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u m=32
xmns   NTS  CMTF  VSS  VSS  sg13_hv_nmos w=2u l=50u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* steering
xmtp   NCP  GNP   NT   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmtn   NCN  GNN   NT   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmts   NCS  INITB NTS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* INIT dump from VDDA. The array's channel charge lifts a floating NT by volts
* while CMT comes up, so NT is never left without a path.
xmnx   NDUMP INIT NT   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmny   NDUMP INIT NTS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmkd   VDDA  VCN  NDUMP VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* cascodes, sized as on the PMOS side
xmkp   AOUTP VCN  NCP  VSS  sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmkn   AOUTN VCN  NCN  VSS  sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmks   AOUTN VCN  NCS  VSS  sg13_hv_nmos w=0.5u l=48u  ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwp    AOUTP VSS 10f
cwn    AOUTN VSS 10f
cwt    CMT   VSS 10f

.ends dac
