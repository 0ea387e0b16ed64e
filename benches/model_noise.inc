* ==============================================================================
* model_noise.inc  noise at x with the charge amplifier and CDS amplifying
* ==============================================================================
* Sense phase with the clamp open, as the ca_loop and cds_loop benches set it.
* The sensor-drive switches are left out and SDRV and CDRV sit on the bench's
* 50 ohm, because the kit can give a fully-on hv NMOS negative thermal noise.
* Through C+ - C- the drive's noise reaches x only at a small fraction.

.options method=gear

* ------------------------------------------------------------------ supplies, bias and stimulus
vdda   VDDA 0    {vdd}
vss    VSS  0    0
vvs    vsx  0    1.5 ac 1
rvs    vsx  SDRV 50
rcdrv  CDRV 0    50
iibca  ibca 0    10u
ribca  ibca IBCA 1k
iibcd  ibcd 0    10u
ribcd  ibcd IBCDS 1k
vvcm   vcmx 0    1.1
rvcm   vcmx VCM  10k

* ------------------------------------------------------------------ sense phase, clamp open
vrst   RST  0    0
vrstb  RSTB 0    {vdd}
vclp   CLP  0    0
vclpb  CLPB 0    {vdd}
vsmp   SMP  0    {vdd}
vsmpb  SMPB 0    0
vhld   HLD  0    0
vhldb  HLDB 0    {vdd}
vrfs   RFS  0    0
vtrf   TRF  0    {vdd}

* ------------------------------------------------------------------ sensor and front end
cplus  SDRV SP   {csensor+cdiff/2}
cminus SDRV SN   {csensor-cdiff/2}
cparp  SP   0    {cpar}
cparn  SN   0    {cpar}
xccmp  SP   CDRV cap_cmim w={ccm_w} l={ccm_l}
xccmn  SN   CDRV cap_cmim w={ccm_w} l={ccm_l}

xca    VDDA VSS SP SN CAP CAN VCM IBCA RST RSTB RFS TRF             charge_amp
xcds   VDDA VSS CAP CAN XP XN VCM IBCDS CLP CLPB SMP SMPB HLD HLDB cds
xcxp   XP   VSS  cap_cmim w=11.55u l=11.55u
xcxn   XN   VSS  cap_cmim w=11.55u l=11.55u

* ------------------------------------------------------------------ DC paths, open above a few hertz
lfbp   SP   CAN  1g
lfbn   SN   CAP  1g
lcdsp  xcds.gp XN 1g
lcdsn  xcds.gn XP 1g
bcm1   cm1  0    v=v(SP)/2 + v(SN)/2 - v(VCM) + v(xca.cmref)
lcm1   cm1  xca.cmc 1g
bcm2   cm2  0    v=v(XP)/2 + v(XN)/2 - v(VCM) + v(xcds.cmref)
lcm2   cm2  xcds.cmc 1g

.nodeset v(SP)=1.1 v(SN)=1.1 v(CAP)=1.1 v(CAN)=1.1 v(XP)=1.1 v(XN)=1.1
.nodeset v(xcds.gp)=1.1 v(xcds.gn)=1.1 v(xcds.cmc)=0.88 v(xca.cmc)=0.88
.nodeset v(xca.xota.tail)=1.85 v(xcds.xota.tail)=1.85

.control
noise v(XP,XN) vvs dec 20 100 1g 1
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
print all > noise_summary.txt
quit
.endc
