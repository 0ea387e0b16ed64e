* ==============================================================================
* ota_fc.spice  folded-cascode fully differential OTA, PMOS input
* ==============================================================================

.subckt ota_fc VDDA VSS INP INN OUTP OUTN CMC CMREF IB VBP

* ------------------------------------------------------------------------------
* Bias from the 10 uA reference
* ------------------------------------------------------------------------------

* PMOS diode, the resistor drops 0.45 V to give the cascode gate at IB
xmpb   VBP  VBP  VDDA VDDA sg13_hv_pmos w=7.5u l=1u  ng=1 as=2.55p ad=2.55p ps=16.4u pd=16.4u
xrpb   VBP  IB   VSS       rppd         w=0.5u l=84u

* NMOS branch, CMREF at the sink current density and the cascode gate
* 0.42 V above it
xmpn   VCN  VBP  VDDA VDDA sg13_hv_pmos w=7.5u l=1u  ng=1 as=2.55p ad=2.55p ps=16.4u pd=16.4u
xrn    VCN  CMREF VSS      rppd         w=0.5u l=80u
xmnb   CMREF CMREF VSS VSS sg13_hv_nmos w=5u   l=2u  ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

* tail 140 uA
xmt    TAIL VBP  VDDA VDDA sg13_hv_pmos w=105u l=1u  ng=12 as=22.6p ad=20p ps=127.7u pd=109.6u

* wide pair in moderate inversion for gm, bulk on the tail
* to avoid body effect
xm1    FN   INP  TAIL TAIL sg13_hv_pmos w=120u l=0.5u ng=16 as=25.1p ad=22.8p ps=141.7u pd=126.1u
xm2    FP   INN  TAIL TAIL sg13_hv_pmos w=120u l=0.5u ng=16 as=25.1p ad=22.8p ps=141.7u pd=126.1u

* ------------------------------------------------------------------------------
* Folding branches
* ------------------------------------------------------------------------------

* NMOS sinks 110 uA each, gate driven by the CMFB
xmn1   FN   CMC  VSS  VSS  sg13_hv_nmos w=56u  l=2u  ng=8 as=12.7p ad=10.6p ps=73.6u pd=59u
xmn2   FP   CMC  VSS  VSS  sg13_hv_nmos w=56u  l=2u  ng=8 as=12.7p ad=10.6p ps=73.6u pd=59u

* NMOS cascodes, long for output resistance and wide for a low saturation
* voltage, because the output common mode falls to about 0.75 V in phase B
* at fast_hot
xmc1   OUTN VCN  FN   VSS  sg13_hv_nmos w=48u  l=1u  ng=6 as=11.5p ad=9.12p ps=66.9u pd=50.3u
xmc2   OUTP VCN  FP   VSS  sg13_hv_nmos w=48u  l=1u  ng=6 as=11.5p ad=9.12p ps=66.9u pd=50.3u

* PMOS sources 40 uA each, long for output resistance at 125 C
xmp1   PN   VBP  VDDA VDDA sg13_hv_pmos w=45u  l=1.5u ng=6 as=10.8p ad=8.55p ps=62.9u pd=47.3u
xmp2   PP   VBP  VDDA VDDA sg13_hv_pmos w=45u  l=1.5u ng=6 as=10.8p ad=8.55p ps=62.9u pd=47.3u

* PMOS cascodes
xmq1   OUTN IB   PN   VDDA sg13_hv_pmos w=15u  l=0.5u ng=2 as=4.5p ad=4.5p ps=19u pd=19u
xmq2   OUTP IB   PP   VDDA sg13_hv_pmos w=15u  l=0.5u ng=2 as=4.5p ad=4.5p ps=19u pd=19u

.ends ota_fc
