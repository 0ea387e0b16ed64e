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
xmt    TAIL VBP  VDDA VDDA sg13_hv_pmos w=105u l=1u  ng=6 as=32p ad=32p ps=115u pd=115u

* wide pair in moderate inversion for gm, bulk on the tail
* to avoid body effect
xm1    FN   INP  TAIL TAIL sg13_hv_pmos w=120u l=0.5u ng=8 as=36p ad=36p ps=134u pd=134u
xm2    FP   INN  TAIL TAIL sg13_hv_pmos w=120u l=0.5u ng=8 as=36p ad=36p ps=134u pd=134u

* ------------------------------------------------------------------------------
* Folding branches
* ------------------------------------------------------------------------------

* NMOS sinks 110 uA each, gate driven by the CMFB
xmn1   FN   CMC  VSS  VSS  sg13_hv_nmos w=56u  l=2u  ng=4 as=17p ad=17p ps=62u pd=62u
xmn2   FP   CMC  VSS  VSS  sg13_hv_nmos w=56u  l=2u  ng=4 as=17p ad=17p ps=62u pd=62u

* NMOS cascodes, long for output resistance and wide for a low saturation
* voltage, because the output common mode falls to about 0.75 V in phase B
* at fast_hot
xmc1   OUTN VCN  FN   VSS  sg13_hv_nmos w=48u  l=1u  ng=4 as=14.4p ad=14.4p ps=56u pd=56u
xmc2   OUTP VCN  FP   VSS  sg13_hv_nmos w=48u  l=1u  ng=4 as=14.4p ad=14.4p ps=56u pd=56u

* PMOS sources 40 uA each, long for output resistance at 125 C
xmp1   PN   VBP  VDDA VDDA sg13_hv_pmos w=45u  l=1.5u ng=4 as=13.5p ad=13.5p ps=54u pd=54u
xmp2   PP   VBP  VDDA VDDA sg13_hv_pmos w=45u  l=1.5u ng=4 as=13.5p ad=13.5p ps=54u pd=54u

* PMOS cascodes
xmq1   OUTN IB   PN   VDDA sg13_hv_pmos w=15u  l=0.5u ng=2 as=4.5p ad=4.5p ps=19u pd=19u
xmq2   OUTP IB   PP   VDDA sg13_hv_pmos w=15u  l=0.5u ng=2 as=4.5p ad=4.5p ps=19u pd=19u

.ends ota_fc
