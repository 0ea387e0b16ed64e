* ==============================================================================
* cmfb_sc.spice  switched-capacitor common-mode feedback
* ==============================================================================

.subckt cmfb_sc VSS OUTP OUTN CMC VCM CMREF SMP HLD

* ------------------------------------------------------------------------------
* Sensing caps from the sensed nodes to CMC
* ------------------------------------------------------------------------------

* 0.2 pF a side in two units, for a common-centroid quad. With the switched
* caps on the loop, 0.6 pF against the 0.7 pF of sink gates on CMC passes
* about 0.46 of the sensed common mode to CMC.
xccp1  CMC  OUTP cap_cmim w=8.13u l=8.13u
xccp2  CMC  OUTP cap_cmim w=8.13u l=8.13u
xccn1  CMC  OUTN cap_cmim w=8.13u l=8.13u
xccn2  CMC  OUTN cap_cmim w=8.13u l=8.13u

* ------------------------------------------------------------------------------
* Switched caps, charged to VCM - CMREF while SMP is high,
* bottom plates on the output side
* ------------------------------------------------------------------------------

* 0.1 pF a side in two units, half a sensing cap, so each refresh takes out a
* third of the charge error on the sensing caps
xcsp1  SBP  SWP  cap_cmim w=5.73u l=5.73u
xcsp2  SBP  SWP  cap_cmim w=5.73u l=5.73u
xcsn1  SBN  SWN  cap_cmim w=5.73u l=5.73u
xcsn2  SBN  SWN  cap_cmim w=5.73u l=5.73u

* refresh
* Minimum switches, about 2 kOhm, settle 0.1 pF in well under the 2 ns of the
* shortest refresh. Each releases about 1.5 fC, a few mV on a 0.2 pF sensing
* cap, and only while the sensed stage is reset or clamped.
xs1    SWP  SMP  VCM   VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs2    SBP  SMP  CMREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs3    SWN  SMP  VCM   VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs4    SBN  SMP  CMREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* transfer onto the loop, minimum for the same charge
xs5    SWP  HLD  OUTP  VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs6    SBP  HLD  CMC   VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs7    SWN  HLD  OUTN  VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs8    SBN  HLD  CMC   VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends cmfb_sc
