* ==============================================================================
* charge_amp.spice  sensor charge amplifier with reset
* ==============================================================================

.subckt charge_amp VDDA VSS SP SN CAP CAN VCM IB RST RSTB SMP SMPB HLD HLDB

* ------------------------------------------------------------------------------
* Amplifier and CMFB
* ------------------------------------------------------------------------------

xota   VDDA VSS SP SN CAP CAN CMC CMREF IB ota_fc
xcmfb  VSS CAP CAN CMC VCM CMREF SMP HLD   cmfb_sc

* ------------------------------------------------------------------------------
* Feedback caps, two 0.25 pF units per side for an ABBA row
* ------------------------------------------------------------------------------

* top plates on the virtual grounds
xcfp1  SP   CAN  cap_cmim w=12.86u l=12.86u
xcfp2  SP   CAN  cap_cmim w=12.86u l=12.86u
xcfn1  SN   CAP  cap_cmim w=12.86u l=12.86u
xcfn2  SN   CAP  cap_cmim w=12.86u l=12.86u

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

* wide to keep the reset-phase loop pole above its crossover
xrnp   SP   RST  CAN  VSS  sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=13u pd=13u
xrpp   SP   RSTB CAN  VDDA sg13_hv_pmos w=10u l=0.45u ng=2 as=3p ad=3p ps=13u pd=13u
xrnn   SN   RST  CAP  VSS  sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=13u pd=13u
xrpn   SN   RSTB CAP  VDDA sg13_hv_pmos w=10u l=0.45u ng=2 as=3p ad=3p ps=13u pd=13u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwsp   SP   VSS  5f
cwsn   SN   VSS  5f
cwcap  CAP  VSS  10f
cwcan  CAN  VSS  10f

.ends charge_amp
