* dac_sweep  DAC sweep unit against the mean array unit, static
.include ../circuits/dac.spice
.include ../circuits/integrator.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
* The operating point needs the 1 TOhm shunt on every node. Without it, 2 of 10
* mismatch samples at slow_cold settled on a false point. The shunt lowers the
* sweep current by about 0.13 %, through the inner nodes of the stacks on its
* path.
.options method=gear gmin=1e-15 rshunt=1e12

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdda   VDDA 0 {vdd}
vss    VSS  0 0
vcmsrc VCMS 0 1.1
rcm    VCMS VCM 10k
iint   IBINTS 0 10u
riint  IBINTS IBINT 1k
idac   IBDACS 0 1u
ridac  IBDACS IBDAC 1k

* ==============================================================================
* Integrator nodes held at y = 0
* ==============================================================================

* The hold sources follow the common mode of AOUTP and AOUTN, so they carry
* only differential current and the integrator's CM loop trims the NMOS array
* as in lock.
bhp    AOUTPB 0 v={(v(AOUTP)+v(AOUTN))/2}
bhn    AOUTNB 0 v={(v(AOUTP)+v(AOUTN))/2}
vmp    AOUTPS AOUTPB 0
vmn    AOUTNS AOUTNB 0
rhp    AOUTPS AOUTP 1k
rhn    AOUTNS AOUTN 1k

* ==============================================================================
* DAC with its integrator, INIT released
* ==============================================================================

vdec   DECS   0 {vdd}
vdecb  DECBS  0 0
vinit  INITS  0 0
vinitb INITBS 0 {vdd}
rdec   DECS   DEC   100
rdecb  DECBS  DECB  100
rinit  INITS  INIT  100
rinitb INITBS INITB 100

xdac   VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IBDAC CMT dac
xint   VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IBINT integrator

* ==============================================================================
* Measurements
* ==============================================================================

* Differential current, half of P minus N, for DEC high and then low. Their
* mean is the sweep and their half difference the array.
.csparam vdd_v={vdd}
.control
op
let up = (i(vmp) - i(vmn))/2
alter vdec dc = 0
alter vdecb dc = $&vdd_v
op
let down = (i(vmp) - i(vmn))/2
let sweep_na = 1e9*(op1.up + down)/2
let array_na = 1e9*(op1.up - down)/2
let sweep_error_pct = 100*(sweep_na/(array_na/32) - 1)
echo "sweep_na = $&sweep_na"
echo "array_na = $&array_na"
echo "sweep_error_pct = $&sweep_error_pct"
quit
.endc
.end
