* ==============================================================================
* model_ota.inc  ota_fc gain and input capacitance for the model
* ==============================================================================

.options method=gear

* ------------------------------------------------------------------ supplies and bias
vdda   VDDA 0 {vdd}
vss    VSS  0 0
iib    IBS  0 10u
rib    IBS  IB 1k
vcmsrc VCMS 0 1.1
rcm    VCMS VCM 10k

* ------------------------------------------------------------------ input and loads
* The input sources carry the differential current that gives the input
* capacitance of one side. Each stands on a node that a 1 GH choke ties to the
* opposite output and 1 F ties to VCM, so the loop is closed at DC only. Without
* it a mismatch sample's input offset saturates the open-loop output and the
* gain reads 30 dB low.
lfbp   OUTN FBP 1g
lfbn   OUTP FBN 1g
cfbp   FBP  VCM 1
cfbn   FBN  VCM 1
vinp   INP  FBP dc 0 ac 0.5
vinn   INN  FBN dc 0 ac -0.5
xota   VDDA VSS INP INN OUTP OUTN CMC CMREF IB VBP ota_fc
clp    OUTP 0 2p
cln    OUTN 0 2p

* A DC servo through a 1 GH choke holds the output common mode at 1.1 V in
* place of the CMFB, as in the ota bench.
bserv  SERVO 0 v={v(CMREF)+20*((v(OUTP)+v(OUTN))/2-1.1)}
lserv  SERVO CMC 1g

.control
ac dec 20 10 10meg
let gain_db = db(v(OUTP)-v(OUTN))
let cin = abs(imag(i(vinp)))/(2*pi*frequency*0.5)
meas ac dc_gain_db find gain_db at=100
meas ac cin_f find cin at=1meg
print dc_gain_db cin_f > ota.txt
quit
.endc
