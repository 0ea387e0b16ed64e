* dev_loop  comparator, DAC and integrator tracking a fixed x
.include ../circuits/comparator.spice
.include ../circuits/dac.spice
.include ../circuits/integrator.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param xdiff=0.15
.options method=gear reltol=1e-4

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdda   VDDA 0 pwl(0 0 2u {vdd})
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
* Input x, differential level through the sampler's output resistance
* ==============================================================================

vxp    XPS 0 {1.1+xdiff/2}
vxn    XNS 0 {1.1-xdiff/2}
rxp    XPS XP 2k
rxn    XNS XN 2k
cxp    XP 0 0.5p
cxn    XN 0 0.5p

* ==============================================================================
* Phases, 1 ns edges through 100 ohm
* ==============================================================================

vsmp   SMPS  0 pulse(0 {vdd} 509n 1n 1n 493n 1u)
vsmpb  SMPBS 0 pulse({vdd} 0 509n 1n 1n 493n 1u)
vstm   STMS  0 pulse(0 {vdd} 509n 1n 1n 496n 1u)
vstmb  STMBS 0 pulse({vdd} 0 509n 1n 1n 496n 1u)
vhld   HLDS  0 pulse(0 {vdd} 9n 1n 1n 493n 1u)
vhldb  HLDBS 0 pulse({vdd} 0 9n 1n 1n 493n 1u)
vinit  INITS 0 pwl(0 0 2u {vdd} 5.003u {vdd} 5.004u 0)
vinitb INITBS 0 pwl(0 0 5.003u 0 5.004u {vdd})
rsmp   SMPS  SMP  100
rsmpb  SMPBS SMPB 100
rstm   STMS  STM  100
rstmb  STMBS STMB 100
rhld   HLDS  HLD  100
rhldb  HLDBS HLDB 100
rinit  INITS INIT 100
rinitb INITBS INITB 100

* ==============================================================================
* Loop
* ==============================================================================

xcmp   VDDA VSS XP XN AOUTP AOUTN DEC DECB IBCMP SMP SMPB HLD HLDB STM STMB comparator
xdac   VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IBDAC CMT dac
xint   VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IBINT integrator
* level_down input load
cdec   DEC 0 5f

* y in mV and the common mode, for the measurements only
bymv   YMV 0 v={1e3*(v(AOUTP)-v(AOUTN))}
bycm   YCM 0 v={(v(AOUTP)+v(AOUTN))/2}

.save v(YMV) v(YCM) v(DEC) v(CMT) i(vdda)
.tran 2n 30u

* one slewing step after INIT, and the tracked level over the last 15 cycles
.meas tran step1_mv  find v(YMV) at=6.45u
.meas tran step2_mv  find v(YMV) at=7.45u
.meas tran step_mv   param='step2_mv-step1_mv'
.meas tran y_mean_mv avg v(YMV) from=14.503u to=29.503u
.meas tran y_min_mv  min v(YMV) from=14.503u to=30u
.meas tran y_max_mv  max v(YMV) from=14.503u to=30u
.meas tran ycm_v     avg v(YCM) from=14.503u to=30u
.meas tran idd_ua    avg i(vdda) from=14.503u to=30u

.end
