* ==============================================================================
* model_dac.inc  static DAC currents onto the held integrator
* ==============================================================================
* The dac bench integrates each cycle's charge over 44 us of transient, which
* costs minutes at every corner. The model takes the static currents instead,
* from six operating points: DEC high and low at y = 0 and +-150 mV. The
* switching charge of a DEC edge is therefore left out.

.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15
.param dec=1 ydiff=0

* ------------------------------------------------------------------ supplies and bias
vdda   VDDA 0 {vdd}
vss    VSS  0 0
vcmsrc VCMS 0 1.1
rcm    VCMS VCM 10k
iint   IBINTS 0 10u
riint  IBINTS IBINT 1k
idac   IBDACS 0 1u
ridac  IBDACS IBDAC 1k

* ------------------------------------------------------------------ integrator nodes held at y
* The hold sources follow the common mode of AOUTP and AOUTN, so they carry
* only differential current and the integrator keeps its own CM loop.
bhp    AOUTPB 0 v={(v(AOUTP)+v(AOUTN))/2+ydiff/2}
bhn    AOUTNB 0 v={(v(AOUTP)+v(AOUTN))/2-ydiff/2}
vmp    AOUTPS AOUTPB 0
vmn    AOUTNS AOUTNB 0
rhp    AOUTPS AOUTP 1k
rhn    AOUTNS AOUTN 1k

* ------------------------------------------------------------------ static DEC, INIT low
vdec   DEC   0 {dec*vdd}
vdecb  DECB  0 {(1-dec)*vdd}
vinit  INIT  0 0
vinitb INITB 0 {vdd}

xdac   VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IBDAC CMT dac
xint   VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IBINT integrator

.control
* differential current into the integrator, half of P minus N
foreach y 0 0.15 -0.15
  foreach d 1 0
    alterparam ydiff=$y
    alterparam dec=$d
    reset
    op
    let idiff = (i(vmp) - i(vmn))/2
    echo "point $y $d $&idiff" >> dac.txt
  end
end
quit
.endc
