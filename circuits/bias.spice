* ==============================================================================
* bias.spice  bias current mirrors and VCM reference
* ==============================================================================

.subckt bias VDDA VSS IBIAS VCM IBCA IBCDS IBCMP IBINT IBDAC

* ------------------------------------------------------------------------------
* NMOS input branch
* ------------------------------------------------------------------------------

* IBIAS flows through rn, so the IBIAS pin sits one I*R above the mirror gate
* line GN and serves as the cascode gate line. The mirror drains then sit near
* 0.25 V, which leaves the outputs compliant from about 0.5 V.
xrn    IBIAS GN    VSS  rppd w=0.5u l=58u
xmnc0  GN    IBIAS B0   VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn0   B0    GN    VSS  VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ------------------------------------------------------------------------------
* NMOS sinks
* ------------------------------------------------------------------------------

* 10 uA each
xmn1   B1    GN    VSS  VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmnc1  IBCA  IBIAS B1   VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn2   B2    GN    VSS  VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmnc2  IBCDS IBIAS B2   VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn3   B3    GN    VSS  VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmnc3  IBCMP IBIAS B3   VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn4   B4    GN    VSS  VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmnc4  IBINT IBIAS B4   VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* 1 uA, same current density
xmn5   B5    GN    VSS  VSS sg13_hv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc5  IBDAC IBIAS B5   VSS sg13_hv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 10 uA into the PMOS branch
xmn6   B6    GN    VSS  VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmnc6  CASP  IBIAS B6   VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ------------------------------------------------------------------------------
* PMOS branch
* ------------------------------------------------------------------------------

* same low-voltage cascode, upside down
xrp    GP    CASP  VSS  rppd w=0.5u l=58u
xmpc0  GP    CASP  A0   VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp0   A0    GP    VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* reference current, 10 uA
xmp1   A1    GP    VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmpc1  VREF  CASP  A1   VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* buffer tail, 30 uA
xmp2   A2    GP    VDDA VDDA sg13_hv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmpc2  TAIL  CASP  A2   VDDA sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* ------------------------------------------------------------------------------
* VCM reference and buffer
* ------------------------------------------------------------------------------

* 1.1 V from 10 uA, set by the rppd sheet resistance alone
xrref  VREF  VSS   VSS  rppd w=0.5u l=216u

* unity-gain PMOS-pair buffer
* The output resistance is 1/gm of the pair, hence the 30 uA tail and a wide,
* short pair in weak inversion.
xmi1   NA    VREF  TAIL TAIL sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmi2   VCM   VCM   TAIL TAIL sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xml1   NA    NA    VSS  VSS  sg13_hv_nmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2   VCM   NA    VSS  VSS  sg13_hv_nmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* decoupling, also the buffer's dominant pole
xcvcm  VCM   VSS   cap_cmim w=57.7u l=57.7u

* wire estimates
cw1    VCM   VSS   50f
cw2    IBIAS VSS   10f
cw3    GN    VSS   10f
cw4    VREF  VSS   5f

.ends bias
