* dac  DAC step match, sweep ratio and leakage onto the integrator
.include ../circuits/comparator.spice
.include ../circuits/dac.spice
.include ../circuits/integrator.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
* The 1 TOhm shunt on every node lets the operating point converge with the
* supply up and INIT asserted, so the DAC bias starts settled. Without it gmin
* and source stepping fail, and only ngspice's transient fallback finds a point.
* A supply ramp leaves the PMOS array gates slewing at 1 uA for about 15 us at
* fast_hot.
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 gmin=1e-15 rshunt=1e12

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdda   VDDA 0 {vdd}
vss    VSS  0 0
vcmsrc VCMS 0 1.1
rcm    VCMS VCM 10k
icmp   IBCMPS 0 10u
ricmp  IBCMPS IBCMP 1k
iint   IBINTS 0 10u
riint  IBINTS IBINT 1k
idac   IBDACS 0 1u
ridac  IBDACS IBDAC 1k

* ==============================================================================
* Integrator nodes held at y = 0, +150 mV, -150 mV and 0, and x = y
* ==============================================================================

* The hold sources follow the common mode of AOUTP and AOUTN, so they carry
* only differential charge and the integrator keeps its own CM loop. The
* comparator sees x = y, as it does in lock, except for the decision test in
* INIT, where x steps to -1, +1 and -1 mV.
vyh    YH 0 pwl(0 0 20.55u 0 20.56u 0.15 28.55u 0.15 28.56u -0.15 36.55u -0.15 36.56u 0)
bhp    AOUTPB 0 v={(v(AOUTP)+v(AOUTN))/2+v(YH)/2}
bhn    AOUTNB 0 v={(v(AOUTP)+v(AOUTN))/2-v(YH)/2}
vmp    AOUTPS AOUTPB 0
vmn    AOUTNS AOUTNB 0
rhp    AOUTPS AOUTP 1k
rhn    AOUTNS AOUTN 1k
vxd    XD 0 pwl(0 -1m 3.7u -1m 3.701u 1m 4.7u 1m 4.701u -1m 5.7u -1m 5.701u 0)
bxp    XPS 0 v={1.1+v(YH)/2+v(XD)/2}
bxn    XNS 0 v={1.1-v(YH)/2-v(XD)/2}
rxp    XPS XP 2k
rxn    XNS XN 2k
cxp    XP 0 0.5p
cxn    XN 0 0.5p

* ==============================================================================
* Phases and DEC, 1 ns edges through 100 ohm
* ==============================================================================

vsmp   SMPS   0 pulse(0 {vdd} 509n 1n 1n 493n 1u)
vsmpb  SMPBS  0 pulse({vdd} 0 509n 1n 1n 493n 1u)
vstm   STMS   0 pulse(0 {vdd} 509n 1n 1n 496n 1u)
vstmb  STMBS  0 pulse({vdd} 0 509n 1n 1n 496n 1u)
vhld   HLDS   0 pulse(0 {vdd} 9n 1n 1n 493n 1u)
vhldb  HLDBS  0 pulse({vdd} 0 9n 1n 1n 493n 1u)

* INIT is held for 6.45 us, about as long as RST_N at the top level
vinit  INITS  0 pwl(0 {vdd} 6.45u {vdd} 6.451u 0)
vinitb INITBS 0 pwl(0 0 6.45u 0 6.451u {vdd})

* DEC runs two cycles up, two down from 4.5 us, 5 ns after the strobe
vdec   DECS   0 pulse(0 {vdd} 4.508u 1n 1n 1.999u 4u)
vdecb  DECBS  0 pulse({vdd} 0 4.508u 1n 1n 1.999u 4u)

rsmp   SMPS   SMP   100
rsmpb  SMPBS  SMPB  100
rstm   STMS   STM   100
rstmb  STMBS  STMB  100
rhld   HLDS   HLD   100
rhldb  HLDBS  HLDB  100
rinit  INITS  INIT  100
rinitb INITBS INITB 100
rdec   DECS   DEC   100
rdecb  DECBS  DECB  100

* ==============================================================================
* DAC with its real loads
* ==============================================================================

xdac   VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IBDAC CMT dac
xint   VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IBINT integrator
* The comparator is out of INIT from the start, so that its decision can be read
* while the DAC is still held.
xcmp   VDDA VSS XP XN AOUTP AOUTN DECQ DECBQ IBCMP SMP SMPB HLD HLDB STM STMB VSS comparator
cdecq  DECQ  0 20f
cdecbq DECBQ 0 20f

* ==============================================================================
* Measurements
* ==============================================================================

.save i(vmp) i(vmn) v(HLD) v(DECQ)
.tran 20n 44.51u

* ------------------------------------------------------------------------------
* Comparator decision at 1 mV
* ------------------------------------------------------------------------------

* Strobes at 4.503 and 5.503 us, after x steps to +1 and then -1 mV. A wrong
* decision leaves the edge to a later strobe.
.meas tran decide_up_s   trig v(HLD) val={vdd/2} td=4.45u fall=1 targ v(DECQ) val={vdd/2} td=4.45u rise=1
.meas tran decide_down_s trig v(HLD) val={vdd/2} td=5.45u fall=1 targ v(DECQ) val={vdd/2} td=5.45u fall=1
.meas tran decision_ns   param='1e9*max(decide_up_s,decide_down_s)'

* ------------------------------------------------------------------------------
* Charge per cycle into AOUTP and AOUTN
* ------------------------------------------------------------------------------

* Cycles come in pairs, the first after a DEC edge and the second without one.
* At each y a down pair, an up pair and a down pair are taken, so up and down
* cycles have the same mean time. The first segment starts 8 us after INIT,
* once the CM loop has settled from the release.

* y = 0
.meas tran qp_a1_0 integ i(vmp) from=14.507u to=15.507u
.meas tran qn_a1_0 integ i(vmn) from=14.507u to=15.507u
.meas tran qp_a2_0 integ i(vmp) from=15.507u to=16.507u
.meas tran qn_a2_0 integ i(vmn) from=15.507u to=16.507u
.meas tran qp_u1_0 integ i(vmp) from=16.507u to=17.507u
.meas tran qn_u1_0 integ i(vmn) from=16.507u to=17.507u
.meas tran qp_u2_0 integ i(vmp) from=17.507u to=18.507u
.meas tran qn_u2_0 integ i(vmn) from=17.507u to=18.507u
.meas tran qp_b1_0 integ i(vmp) from=18.507u to=19.507u
.meas tran qn_b1_0 integ i(vmn) from=18.507u to=19.507u
.meas tran qp_b2_0 integ i(vmp) from=19.507u to=20.507u
.meas tran qn_b2_0 integ i(vmn) from=19.507u to=20.507u

* y = +150 mV
.meas tran qp_a1_p integ i(vmp) from=22.507u to=23.507u
.meas tran qn_a1_p integ i(vmn) from=22.507u to=23.507u
.meas tran qp_a2_p integ i(vmp) from=23.507u to=24.507u
.meas tran qn_a2_p integ i(vmn) from=23.507u to=24.507u
.meas tran qp_u1_p integ i(vmp) from=24.507u to=25.507u
.meas tran qn_u1_p integ i(vmn) from=24.507u to=25.507u
.meas tran qp_u2_p integ i(vmp) from=25.507u to=26.507u
.meas tran qn_u2_p integ i(vmn) from=25.507u to=26.507u
.meas tran qp_b1_p integ i(vmp) from=26.507u to=27.507u
.meas tran qn_b1_p integ i(vmn) from=26.507u to=27.507u
.meas tran qp_b2_p integ i(vmp) from=27.507u to=28.507u
.meas tran qn_b2_p integ i(vmn) from=27.507u to=28.507u

* y = -150 mV
.meas tran qp_a1_m integ i(vmp) from=30.507u to=31.507u
.meas tran qn_a1_m integ i(vmn) from=30.507u to=31.507u
.meas tran qp_a2_m integ i(vmp) from=31.507u to=32.507u
.meas tran qn_a2_m integ i(vmn) from=31.507u to=32.507u
.meas tran qp_u1_m integ i(vmp) from=32.507u to=33.507u
.meas tran qn_u1_m integ i(vmn) from=32.507u to=33.507u
.meas tran qp_u2_m integ i(vmp) from=33.507u to=34.507u
.meas tran qn_u2_m integ i(vmn) from=33.507u to=34.507u
.meas tran qp_b1_m integ i(vmp) from=34.507u to=35.507u
.meas tran qn_b1_m integ i(vmn) from=34.507u to=35.507u
.meas tran qp_b2_m integ i(vmp) from=35.507u to=36.507u
.meas tran qn_b2_m integ i(vmn) from=35.507u to=36.507u

* y = 0 again
.meas tran qp_a1_z integ i(vmp) from=38.507u to=39.507u
.meas tran qn_a1_z integ i(vmn) from=38.507u to=39.507u
.meas tran qp_a2_z integ i(vmp) from=39.507u to=40.507u
.meas tran qn_a2_z integ i(vmn) from=39.507u to=40.507u
.meas tran qp_u1_z integ i(vmp) from=40.507u to=41.507u
.meas tran qn_u1_z integ i(vmn) from=40.507u to=41.507u
.meas tran qp_u2_z integ i(vmp) from=41.507u to=42.507u
.meas tran qn_u2_z integ i(vmn) from=41.507u to=42.507u
.meas tran qp_b1_z integ i(vmp) from=42.507u to=43.507u
.meas tran qn_b1_z integ i(vmn) from=42.507u to=43.507u
.meas tran qp_b2_z integ i(vmp) from=43.507u to=44.507u
.meas tran qn_b2_z integ i(vmn) from=43.507u to=44.507u

* differential charge, half of P minus N
.meas tran a1_0 param='(qp_a1_0-qn_a1_0)/2'
.meas tran a2_0 param='(qp_a2_0-qn_a2_0)/2'
.meas tran u1_0 param='(qp_u1_0-qn_u1_0)/2'
.meas tran u2_0 param='(qp_u2_0-qn_u2_0)/2'
.meas tran b1_0 param='(qp_b1_0-qn_b1_0)/2'
.meas tran b2_0 param='(qp_b2_0-qn_b2_0)/2'
.meas tran a1_p param='(qp_a1_p-qn_a1_p)/2'
.meas tran a2_p param='(qp_a2_p-qn_a2_p)/2'
.meas tran u1_p param='(qp_u1_p-qn_u1_p)/2'
.meas tran u2_p param='(qp_u2_p-qn_u2_p)/2'
.meas tran b1_p param='(qp_b1_p-qn_b1_p)/2'
.meas tran b2_p param='(qp_b2_p-qn_b2_p)/2'
.meas tran a1_m param='(qp_a1_m-qn_a1_m)/2'
.meas tran a2_m param='(qp_a2_m-qn_a2_m)/2'
.meas tran u1_m param='(qp_u1_m-qn_u1_m)/2'
.meas tran u2_m param='(qp_u2_m-qn_u2_m)/2'
.meas tran b1_m param='(qp_b1_m-qn_b1_m)/2'
.meas tran b2_m param='(qp_b2_m-qn_b2_m)/2'
.meas tran a1_z param='(qp_a1_z-qn_a1_z)/2'
.meas tran a2_z param='(qp_a2_z-qn_a2_z)/2'
.meas tran u1_z param='(qp_u1_z-qn_u1_z)/2'
.meas tran u2_z param='(qp_u2_z-qn_u2_z)/2'
.meas tran b1_z param='(qp_b1_z-qn_b1_z)/2'
.meas tran b2_z param='(qp_b2_z-qn_b2_z)/2'

* mean of an up and a down cycle at each y, switching charge included
.meas tran up_0 param='(u1_0+u2_0)/2'
.meas tran dn_0 param='(a1_0+a2_0+b1_0+b2_0)/4'
.meas tran mean_0 param='(up_0+dn_0)/2'
.meas tran up_p param='(u1_p+u2_p)/2'
.meas tran dn_p param='(a1_p+a2_p+b1_p+b2_p)/4'
.meas tran mean_p param='(up_p+dn_p)/2'
.meas tran up_m param='(u1_m+u2_m)/2'
.meas tran dn_m param='(a1_m+a2_m+b1_m+b2_m)/4'
.meas tran mean_m param='(up_m+dn_m)/2'
.meas tran up_z param='(u1_z+u2_z)/2'
.meas tran dn_z param='(a1_z+a2_z+b1_z+b2_z)/4'
.meas tran mean_z param='(up_z+dn_z)/2'

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Second cycles at y = 0 carry no switching charge, and their up and down paths
* are symmetric, so their mean is the sweep and their half difference is the
* static step.
.meas tran sweep_q  param='(u2_0+(a2_0+b2_0)/2)/2'
.meas tran static_q param='(u2_0-(a2_0+b2_0)/2)/2'
.meas tran sweep_error_pct param='100*(sweep_q/(static_q/32)-1)'

* Each row compares the mean cycle at +/-150 mV with the opening y = 0
* segment directly. The closing y = 0 segment shows what is left of the CM
* loop's settling, which would read as a step mismatch.
.meas tran step_q         param='(up_0-dn_0)/2'
.meas tran match_p        param='100*abs(mean_p-mean_0)/((up_p-dn_p)/2)'
.meas tran match_m        param='100*abs(mean_m-mean_0)/((up_m-dn_m)/2)'
.meas tran step_match_pct param='max(match_p,match_m)'
.meas tran drift_pct      param='100*(mean_z-mean_0)/step_q'

* Charge per 1 us cycle is current in uA. A resistor R between AOUTP and AOUTN
* draws y/R out of AOUTP into AOUTN.
.meas tran leak_gohm param='abs(0.3e-6/(mean_p-mean_m))*1e-9'
.meas tran step_mv   param='2*static_q/20e-12*1e3'

.end
