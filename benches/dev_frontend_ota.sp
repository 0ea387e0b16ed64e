dev_frontend_ota open-loop OTA gain and bandwidth
* ==============================================================================
* dev_frontend_ota.sp  ota_fc open-loop gain and unity-gain frequency
* ==============================================================================

.include ../circuits/ota_fc.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

.param vdd=3.3 vddd=1.2
.param cload=2p

* ==============================================================================
* Supplies, bias and input
* ==============================================================================

vdda   VDDA 0    {vdd}

iib    ibx  0    10u
rib    ibx  IB   1k

vcm    vcmx 0    1.1
rcm    vcmx VCM  10k
vin    inx  0    dc 0 ac 1
einp   INP  VCM  inx 0 0.5
einn   INN  VCM  inx 0 -0.5

* ==============================================================================
* OTA and load
* ==============================================================================

xota   VDDA 0 INP INN OUTP OUTN CMC CMREF IB ota_fc
clp    OUTP 0    {cload}
cln    OUTN 0    {cload}

* The CM control node is held by a DC servo through a 1 GH choke, which stands
* in for the switched-capacitor CMFB and leaves the ac response open.
bserv  srv  0    v=v(CMREF) + 20*((v(OUTP) + v(OUTN))/2 - 1.1)
lserv  srv  CMC  1g

.control
op
let idd_ua = -i(vdda)*1e6
echo "idd_ua = $&idd_ua"
ac dec 20 10 1g
let a = v(OUTP) - v(OUTN)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=100
meas ac fu when adb=0
meas ac ph_fu find aph when adb=0
let fu_mhz = fu/1e6
echo "fu_mhz = $&fu_mhz"
.endc

.end
