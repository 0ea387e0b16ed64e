* dev_loop_cmp  comparator decision time for +/-1 mV alternating inputs
.include ../circuits/comparator.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param xin=1m
.options method=gear reltol=1e-4

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdda   VDDA 0 pwl(0 0 1u {vdd})
vss    VSS  0 0
icmp   IBCMPS 0 10u
ricmp  IBCMPS IBCMP 1k

* ==============================================================================
* x alternates between +xin and -xin, changing while it is tracked; y = 0
* ==============================================================================

vxp    XPS 0 pulse({1.1-xin/2} {1.1+xin/2} 2.7u 1n 1n 999n 2u)
vxn    XNS 0 pulse({1.1+xin/2} {1.1-xin/2} 2.7u 1n 1n 999n 2u)
rxp    XPS XP 2k
rxn    XNS XN 2k
cxp    XP 0 0.5p
cxn    XN 0 0.5p
vyp    YPS 0 1.1
vyn    YNS 0 1.1
ryp    YPS YP 1k
ryn    YNS YN 1k
cyp    YP 0 20p
cyn    YN 0 20p

* ==============================================================================
* Phases, 1 ns edges through 100 ohm
* ==============================================================================

vsmp   SMPS  0 pulse(0 {vdd} 509n 1n 1n 493n 1u)
vsmpb  SMPBS 0 pulse({vdd} 0 509n 1n 1n 493n 1u)
vstm   STMS  0 pulse(0 {vdd} 509n 1n 1n 496n 1u)
vstmb  STMBS 0 pulse({vdd} 0 509n 1n 1n 496n 1u)
vhld   HLDS  0 pulse(0 {vdd} 9n 1n 1n 493n 1u)
vhldb  HLDBS 0 pulse({vdd} 0 9n 1n 1n 493n 1u)
rsmp   SMPS  SMP  100
rsmpb  SMPBS SMPB 100
rstm   STMS  STM  100
rstmb  STMBS STMB 100
rhld   HLDS  HLD  100
rhldb  HLDBS HLDB 100

* ==============================================================================
* Comparator, loaded as in the converter
* ==============================================================================

xcmp   VDDA VSS XP XN YP YN DEC DECB IBCMP SMP SMPB HLD HLDB STM STMB comparator
* DAC switch drivers and level_down input
cdec   DEC  0 15f
cdecb  DECB 0 10f

* preamplifier output in mV, for the measurement only
bpre   PRE 0 v={1e3*(v(xcmp.DP)-v(xcmp.DN))}

.save v(HLD) v(DEC) v(PRE) i(vdda)
.tran 1n 7u

* x > y from 2.7 to 3.7 us, x < y to 4.7 us: strobes at 3.503 and 4.503 us
.meas tran t_up_ns   trig v(HLD) val={vdd/2} fall=4 targ v(DEC) val={vdd/2} rise=1
.meas tran t_down_ns trig v(HLD) val={vdd/2} fall=5 targ v(DEC) val={vdd/2} fall=1
.meas tran dec_up    find v(DEC) at=4.45u
.meas tran dec_down  find v(DEC) at=5.45u
.meas tran pre_up_mv   find v(PRE) at=3.5u
.meas tran pre_down_mv find v(PRE) at=4.5u
.meas tran idd_ua avg i(vdda) from=3u to=7u

.end
