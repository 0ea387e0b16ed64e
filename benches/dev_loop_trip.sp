* dev_loop_trip  comparator trip point of y against x = 0
.include ../circuits/comparator.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdda   VDDA 0 pwl(0 0 1u {vdd})
vss    VSS  0 0
icmp   IBCMPS 0 10u
ricmp  IBCMPS IBCMP 1k

* ==============================================================================
* x = 0, y ramps from -1 mV to +1 mV, 0.1 mV a cycle
* ==============================================================================

vxp    XPS 0 1.1
vxn    XNS 0 1.1
rxp    XPS XP 2k
rxn    XNS XN 2k
cxp    XP 0 0.5p
cxn    XN 0 0.5p
vyp    YPS 0 pwl(0 {1.1-0.5m} 3u {1.1-0.5m} 23u {1.1+0.5m})
vyn    YNS 0 pwl(0 {1.1+0.5m} 3u {1.1+0.5m} 23u {1.1-0.5m})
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

* y in mV, for the measurement only
bymv   YMV 0 v={1e3*(v(YP)-v(YN))}

.save v(DEC) v(YMV)
.tran 1n 24u

* DEC falls at the first strobe that sees y above x
.meas tran y_trip_mv find v(YMV) when v(DEC)={vdd/2} fall=1 td=3u
.meas tran offset_mv param='y_trip_mv-0.05'

.end
