* ota  ota_fc open-loop gain and unity-gain frequency into 2 pF
.include ../circuits/ota_fc.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param cload=2p
.options method=gear

* ==============================================================================
* Supplies, bias and input
* ==============================================================================

vdda   VDDA 0 {vdd}
vss    VSS  0 0
iib    IBS  0 10u
rib    IBS  IB 1k
vcmsrc VCMS 0 1.1
rcm    VCMS VCM 10k

* differential input about VCM
vin    IND  0 dc 0 ac 1
einp   INPS VCM IND 0 0.5
einn   INNS VCM IND 0 -0.5
rinp   INPS INP 100
rinn   INNS INN 100

* ==============================================================================
* OTA and load
* ==============================================================================

xota   VDDA VSS INP INN OUTP OUTN CMC CMREF IB VBP ota_fc
clp    OUTP 0 {cload}
cln    OUTN 0 {cload}

* A DC servo through a 1 GH choke holds the output common mode at 1.1 V in
* place of the CMFB, and leaves the ac response open above a few hertz.
bserv  SERVO 0 v={v(CMREF)+20*((v(OUTP)+v(OUTN))/2-1.1)}
lserv  SERVO CMC 1g

* ==============================================================================
* Measurements
* ==============================================================================

.control
op
let idd_ua = -1e6*i(vdda)
let out_cm_v = (v(OUTP)+v(OUTN))/2
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $&out_cm_v"

ac dec 40 10 1g
let gain    = v(OUTP)-v(OUTN)
let gain_db = db(gain)
let phase   = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=100
meas ac fu_hz when gain_db=0
meas ac phase_fu find phase at=fu_hz
let fu_mhz = fu_hz/1e6
let pm_deg = 180+phase_fu
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
quit
.endc
.end
