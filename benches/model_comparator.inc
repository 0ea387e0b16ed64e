* ==============================================================================
* model_comparator.inc  comparator trip point of y against x
* ==============================================================================
* x stands at 0 and y ramps by 1 mV a cycle from -6 mV after three cycles of
* offset storage, which reads the trip point to +-0.5 mV (0.17 fF).

.options method=gear reltol=1e-4 abstol=1e-12

* ------------------------------------------------------------------ supplies and bias
vdda   VDDA 0 {vdd}
vss    VSS  0 0
icmp   IBCMPS 0 10u
ricmp  IBCMPS IBCMP 1k

* ------------------------------------------------------------------ x and y
vxp    XPS  0 1.1
vxn    XNS  0 1.1
rxp    XPS  XP 2k
rxn    XNS  XN 2k
cxp    XP   0 0.5p
cxn    XN   0 0.5p
vyp    YPS  0 pwl(0 1.097 3u 1.097 15u 1.103)
vyn    YNS  0 pwl(0 1.103 3u 1.103 15u 1.097)
ryp    YPS  YP 1k
ryn    YNS  YN 1k
cyp    YP   0 20p
cyn    YN   0 20p

* ------------------------------------------------------------------ phases, 1 ns edges through 100 ohm
vsmp   SMPS   0 pulse(0 {vdd} 509n 1n 1n 493n 1u)
vsmpb  SMPBS  0 pulse({vdd} 0 509n 1n 1n 493n 1u)
vstm   STMS   0 pulse(0 {vdd} 509n 1n 1n 496n 1u)
vstmb  STMBS  0 pulse({vdd} 0 509n 1n 1n 496n 1u)
* HLD starts high, so the operating point holds the latch in its reset. Each
* later edge is where it was with a first rise at 9 ns.
vhld   HLDS   0 pulse({vdd} 0 503n 1n 1n 505n 1u)
vhldb  HLDBS  0 pulse(0 {vdd} 503n 1n 1n 505n 1u)
rsmp   SMPS   SMP   100
rsmpb  SMPBS  SMPB  100
rstm   STMS   STM   100
rstmb  STMBS  STMB  100
rhld   HLDS   HLD   100
rhldb  HLDBS  HLDB  100

* INIT holds the SR latch as well at the operating point, where every method
* short of ngspice's transient fallback fails, and falls inside the first HLD.
vinit  INIT 0 pwl(0 {vdd} 5n {vdd} 6n 0)

xcmp   VDDA VSS XP XN YP YN DEC DECB IBCMP SMP SMPB HLD HLDB STM STMB INIT comparator
cdec   DEC  0 20f
cdecb  DECB 0 20f

.control
save YP YN DEC HLD VDDA
tran 5n 14.9u
wrdata comparator.dat v(YP)-v(YN) v(DEC)/v(VDDA) v(HLD)/v(VDDA)
quit
.endc
