* int_loop  integrator common-mode loop gain and phase margin
.include ../circuits/comparator.spice
.include ../circuits/dac.spice
.include ../circuits/integrator.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
* The operating point needs the shunt to converge at every corner. Its 1 TOhm
* to ground at each node is far above the loop impedances.
.options method=gear gmin=1e-15 rshunt=1e12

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
* Static phases, comparator top plates on y
* ==============================================================================

vhi    HI 0 {vdd}
rdec   HI DEC   100
rdecb  0  DECB  100
rinit  0  INIT  100
rinitb HI INITB 100
rhld   HI HLD   100
rhldb  0  HLDB  100
rsmp   0  SMP   100
rsmpb  HI SMPB  100
rstm   0  STM   100
rstmb  HI STMB  100

vxp    XPS 0 1.1
vxn    XNS 0 1.1
rxp    XPS XP 2k
rxn    XNS XN 2k
cxp    XP 0 0.5p
cxn    XN 0 0.5p

* ==============================================================================
* Loop under test
* ==============================================================================

xcmp   VDDA VSS XP XN AOUTP AOUTN DECQ DECBQ IBCMP SMP SMPB HLD HLDB STM STMB INIT comparator
xdac   VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IBDAC CMTD dac
xint   VDDA VSS AOUTP AOUTN VCM CMTI INIT INITB IBINT integrator
cdecq  DECQ  0 10f
cdecbq DECBQ 0 10f

* The DAC integrates a fixed DEC without limit, so a bench servo holds the
* differential level at zero with equal and opposite currents. It carries no
* common-mode current and leaves the loop under test alone.
gdiff  AOUTP AOUTN value={1e-3*(v(AOUTP)-v(AOUTN))}

* loop broken at the DAC's NMOS gates
vinj   CMTD CMTI dc 0 ac 1

.control
ac dec 40 0.1 100meg
let loopgain = -v(cmti)/v(cmtd)
let gain_db  = db(loopgain)
let phase    = 180/pi*cph(loopgain)
meas ac f_unity when gain_db=0
meas ac phase_unity find phase at=f_unity
meas ac dc_gain_db find gain_db at=1
let pm = 180 + phase_unity
echo "pm_cm_deg = $&pm"
echo "unity_hz = $&f_unity"
* End here, since batch mode would run the .tran or .ac line a second time.
quit
.endc
.end
