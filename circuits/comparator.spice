* ==============================================================================
* comparator.spice  Offset-stored preamp, StrongARM latch and SR latch
* ==============================================================================

.subckt comparator VDDA VSS XP XN YP YN DEC DECB IB SMP SMPB HLD HLDB STM STMB INIT

* ------------------------------------------------------------------------------
* Input capacitors and switches
* ------------------------------------------------------------------------------

xcp    TP    BP    cap_cmim w=11.55u l=11.55u
xcn    TN    BN    cap_cmim w=11.55u l=11.55u

* Top plates on x after the decision, on y while HLD. The share of channel
* charge that a y switch leaves on its top plate, which x then takes, follows
* the level of y, so the switches are kept small.
xmxp   TP    TRACK XP   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p  ad=0.2p  ps=1.8u pd=1.8u
xmxn   TN    TRACK XN   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p  ad=0.2p  ps=1.8u pd=1.8u
xmyp   TP    HLD   YP   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p  ad=0.2p  ps=1.8u pd=1.8u
xmyn   TN    HLD   YN   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p  ad=0.2p  ps=1.8u pd=1.8u

* offset storage, bottom plates to the preamp outputs
xmsp   BP    STORE DP   VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u   pd=2u
xmsn   BN    STORE DN   VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u   pd=2u

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* 40 uA tail from the 10 uA reference
xmb    IB    IB    VDDA VDDA sg13_hv_pmos w=10u  l=2u    ng=1 as=4p    ad=4p    ps=21u  pd=21u
xmt    PTAIL IB    VDDA VDDA sg13_hv_pmos w=10u  l=2u    ng=1 as=4p    ad=4p    ps=21u  pd=21u m=4

* input pair near weak inversion for gain, drains on rppd loads
xmip   DP    BP    PTAIL PTAIL sg13_hv_pmos w=20u l=0.5u ng=2 as=4.4p  ad=4.4p  ps=25u  pd=25u
xmin   DN    BN    PTAIL PTAIL sg13_hv_pmos w=20u l=0.5u ng=2 as=4.4p  ad=4.4p  ps=25u  pd=25u
xrp    DP    VSS   VSS  rppd w=0.5u l=135u
xrn    DN    VSS   VSS  rppd w=0.5u l=135u

* ------------------------------------------------------------------------------
* StrongARM latch, PMOS input, reset low while HLD or INIT
* ------------------------------------------------------------------------------

* The tail follows HLD through about 5 ns of RC, so the y switches are open
* before the latch fires. Kickback that reached y while they opened left a
* charge on the integrator that followed the level of y, like a leak.
xrlt   HLD   HLDL  VSS  rppd w=0.5u l=192u
xclt   HLDL  VSS   cap_cmim w=5.8u l=5.8u
* The series device cuts the tail while INIT. At twice the tail's width its
* drop is small against the tail's own.
xmli   LTOP  INIT  VDDA VDDA sg13_hv_pmos w=8u   l=0.4u  ng=1 as=3.2p  ad=3.2p  ps=16.8u pd=16.8u
xmlt   LTAIL HLDL  LTOP VDDA sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.6p  ad=1.6p  ps=8.8u pd=8.8u
xmlp   QP    DN    LTAIL VDDA sg13_hv_pmos w=4u  l=0.5u  ng=1 as=1.6p  ad=1.6p  ps=8.8u pd=8.8u
xmln   QN    DP    LTAIL VDDA sg13_hv_pmos w=4u  l=0.5u  ng=1 as=1.6p  ad=1.6p  ps=8.8u pd=8.8u
xmcp   SET   RESET QP   VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmcn   RESET SET   QN   VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmkp   SET   RESET VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmkn   RESET SET   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u

* reset
xmr1   SET   HLD   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmr2   RESET HLD   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmr3   QP    HLD   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmr4   QN    HLD   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u

* defined state while INIT
* INIT resets the four latch nodes as HLD does, with the tail cut, and pulls
* DEC low, which the SR latch then holds as static logic. Without this the
* latch regenerated in the supply ramp, where PSP's missing voltage limiting
* stopped the transient, and it decided in every reset cycle. The dummy on
* DECB matches the load on DEC.
xmhs   SET   INIT  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmhr   RESET INIT  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmhp   QP    INIT  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmhn   QN    INIT  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmhq   DEC   INIT  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmhqb  DECB  VSS   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u

* ------------------------------------------------------------------------------
* Decision done and switch gates
* ------------------------------------------------------------------------------

* Equal inverters are the latch's only load. Logic hung on SET and RESET
* directly loads them by state, which biased the latch by several mV. The weak
* pull-downs put the threshold above the latch's common rise, so a metastable
* latch never reads as decided.
xmi1   SETB   SET   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmi2   SETB   SET   VSS  VSS  sg13_hv_nmos w=1u   l=1u    ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmi3   RESETB RESET VDDA VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmi4   RESETB RESET VSS  VSS  sg13_hv_nmos w=1u   l=1u    ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u

* done: nand(SETB, RESETB), and its complement
xmd1   DONE   SETB   VDDA VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmd2   DONE   RESETB VDDA VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmd3   DONE   SETB   DONES VSS  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmd4   DONES  RESETB VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmd5   DONEB  DONE   VDDA VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmd6   DONEB  DONE   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u

* track x: nor(STMB, DONEB)
xmt1   TRACKS STMB  VDDA VDDA sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmt2   TRACK  DONEB TRACKS VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmt3   TRACK  STMB  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xmt4   TRACK  DONEB VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u

* store offset: nor(SMPB, DONEB)
xms1   STORES SMPB  VDDA VDDA sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xms2   STORE  DONEB STORES VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xms3   STORE  SMPB  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u
xms4   STORE  DONEB VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.4p  ad=0.4p  ps=2.8u pd=2.8u

* ------------------------------------------------------------------------------
* SR latch, DEC high when x > y
* ------------------------------------------------------------------------------

* DEC = nand(SETB, DECB), DECB = nand(RESETB, DEC)
xmq1   DEC    SETB  VDDA VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq2   DEC    DECB  VDDA VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq3   DEC    SETB  DECS VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq4   DECS   DECB  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq5   DECB   RESETB VDDA VDDA sg13_hv_pmos w=2u  l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq6   DECB   DEC   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq7   DECB   RESETB DECBS VSS sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u
xmq8   DECBS  DEC   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.8p  ad=0.8p  ps=4.8u pd=4.8u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwtp   TP    VSS 5f
cwtn   TN    VSS 5f
cwbp   BP    VSS 3f
cwbn   BN    VSS 3f
cwdp   DP    VSS 5f
cwdn   DN    VSS 5f
cwq    DEC   VSS 10f
cwqb   DECB  VSS 10f
cwl1   SET   VSS 2f
cwl2   RESET VSS 2f

.ends comparator
