cds_loop CDS amplifier loop stability
* ==============================================================================
* cds_loop.sp  CDS amplifier loop stability, hold and clamp
* ==============================================================================

* ==============================================================================
* Circuits and models
* ==============================================================================

.include ../circuits/ota_fc.spice
.include ../circuits/cmfb_sc.spice
.include ../circuits/charge_amp.spice
.include ../circuits/cds.spice
.include ../circuits/sensor_drive.spice

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2
.param cpar=2p

* phase levels, sense phase by default
.param rst=0 clp=0 stm=1 smp=1 hld=0

* injection and loop kill settings
.param iid=1 ioc=1 kcm=1e-21 kfold=1e-21

* ==============================================================================
* Supplies, bias and stimulus
* ==============================================================================

vdda   VDDA 0    {vdd}
vss    VSS  0    0

vvs    vsx  0    1.5
rvs    vsx  VS   50

iibca  ibca 0    10u
ribca  ibca IBCA 1k
iibcd  ibcd 0    10u
ribcd  ibcd IBCDS 1k

vvcm   vcmx 0    1.1
rvcm   vcmx VCM  10k

* static phases
vrst   RST  0    {rst*vdd}
vrstb  RSTB 0    {(1-rst)*vdd}
vclp   CLP  0    {clp*vdd}
vclpb  CLPB 0    {(1-clp)*vdd}
vstm   STM  0    {stm*vdd}
vstmb  STMB 0    {(1-stm)*vdd}
vsmp   SMP  0    {smp*vdd}
vsmpb  SMPB 0    {(1-smp)*vdd}
vhld   HLD  0    {hld*vdd}
vhldb  HLDB 0    {(1-hld)*vdd}

* The charge amplifier's CMFB caps are on the loop through both phases, from
* A4 to the next A3.
vrfs   RFS  0    0
vtrf   TRF  0    {vdd}

* ==============================================================================
* Bench sensor, parasitics and the front end
* ==============================================================================

cplus  SDRV SP   1p
cminus SDRV SN   1p
cparp  SP   0    {cpar}
cparn  SN   0    {cpar}

xdrive VDDA VSS VS SDRV SP SN CLP CLPB STM STMB                  sensor_drive
xca    VDDA VSS SP SN CAP CAN VCM IBCA RST RSTB RFS TRF             charge_amp
xcds   VDDA VSS CAP CAN XP XN VCM IBCDS CLP CLPB SMP SMPB HLD HLDB cds

xcxp   XP   VSS  cap_cmim w=12.86u l=12.86u
xcxn   XN   VSS  cap_cmim w=12.86u l=12.86u

* ==============================================================================
* DC paths for the floating nodes, open above a few hertz
* ==============================================================================

* Switched-capacitor nodes have no DC path. Each gets the voltage of the
* charge balance it reaches in operation, through a 1 GH choke.
lfbp   SP   CAN  1g
lfbn   SN   CAP  1g
lcdsp  xcds.gp XN 1g
lcdsn  xcds.gn XP 1g
bcm1   cm1  0    v=v(SP)/2 + v(SN)/2 - v(VCM) + v(xca.cmref)
lcm1   cm1  xca.cmc 1g
bcm2   cm2  0    v=v(XP)/2 + v(XN)/2 - v(VCM) + v(xcds.cmref)
lcm2   cm2  xcds.cmc 1g

* ==============================================================================
* Injection and loop kill
* ==============================================================================

* Blackman: a port impedance is Z0/(1+T) when the loop is killed in Z0 and
* shorted at the port, so T = Z0/Z - 1 from two runs with equal injection.
* The differential loop is killed by grounding the OTA folding nodes, the
* common-mode loop by grounding CMC.
iip    0    xcds.gp dc 0 ac {iid}
iin    0    xcds.gn dc 0 ac {-iid}
iop    0    XP   dc 0 ac {ioc}
ion    0    XN   dc 0 ac {ioc}
ckcm   xcds.cmc 0 {kcm}
ckfp   xcds.xota.fp 0 {kfold}
ckfn   xcds.xota.fn 0 {kfold}

* operating point hints
.nodeset v(SP)=1.1 v(SN)=1.1 v(CAP)=1.1 v(CAN)=1.1 v(XP)=1.1 v(XN)=1.1
.nodeset v(xcds.gp)=1.1 v(xcds.gn)=1.1 v(xcds.cmc)=0.88 v(xca.cmc)=0.88
.nodeset v(xca.xota.tail)=1.85 v(xcds.xota.tail)=1.85

.save v(XP) v(XN) v(xcds.gp) v(xcds.gn)

.control
* hold phase, clamp open
reset
ac dec 40 10k 2g
let zd = v(xcds.gp) - v(xcds.gn)
let zc = v(XP) + v(XN)
set closed = $curplot
alterparam kfold=1
alterparam kcm=1
reset
ac dec 40 10k 2g
let td = (v(xcds.gp) - v(xcds.gn))/{$closed}.zd - 1
let tc = (v(XP) + v(XN))/{$closed}.zc - 1
let tddb = db(td)
let tdph = 180/pi*cph(td)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fu_amp when tddb=0
meas ac ph_amp find tdph when tddb=0
meas ac fu_cm_amp when tcdb=0
meas ac ph_cm_amp find tcph when tcdb=0
set phs = $&ph_amp
set phcs = $&ph_cm_amp
set fus = $&fu_amp

* clamp phase, charge amplifier in reset
alterparam kfold=1e-21
alterparam kcm=1e-21
alterparam rst=1
alterparam clp=1
alterparam stm=0
alterparam smp=0
alterparam hld=1
reset
ac dec 40 10k 2g
let zd = v(xcds.gp) - v(xcds.gn)
let zc = v(XP) + v(XN)
set closed = $curplot
alterparam kfold=1
alterparam kcm=1
reset
ac dec 40 10k 2g
let td = (v(xcds.gp) - v(xcds.gn))/{$closed}.zd - 1
let tc = (v(XP) + v(XN))/{$closed}.zc - 1
let tddb = db(td)
let tdph = 180/pi*cph(td)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fu_clamp when tddb=0
meas ac ph_clamp find tdph when tddb=0
meas ac fu_cm_clamp when tcdb=0
meas ac ph_cm_clamp find tcph when tcdb=0

let pm_amp_deg = 180 + $phs
let pm_clamp_deg = 180 + ph_clamp
let pm_cm_amp = 180 + $phcs
let pm_cm_clamp = 180 + ph_cm_clamp
let pm_cm_deg = pm_cm_amp
if pm_cm_clamp < pm_cm_amp
  let pm_cm_deg = pm_cm_clamp
end
let fu_amp_mhz = $fus/1e6
echo "pm_amp_deg = $&pm_amp_deg"
echo "pm_clamp_deg = $&pm_clamp_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "fu_amp_mhz = $&fu_amp_mhz"
.endc

.end
