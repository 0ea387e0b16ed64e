* ==============================================================================
* charge_amp.spice  sensor charge amplifier with reset
* ==============================================================================

.subckt charge_amp VDDA VSS SP SN CAP CAN VCM IB RST RSTB RFS TRF

* ------------------------------------------------------------------------------
* Amplifier and input common-mode feedback
* ------------------------------------------------------------------------------

* The CMFB senses the virtual grounds, so the sensor sees the full Vs whatever
* the parasitics, and the output common mode takes up the residual charge. Its
* caps are refreshed from A3 to A4 (RFS) and stay on the loop from A4 to the
* next A3 (TRF), so no switch on CMC moves between the reset opening and the
* x sample.
xota   VDDA VSS SP SN CAP CAN CMC CMREF IB VBP ota_fc
xcmfb  VSS SP SN CMC VCM CMREF RFS TRF     cmfb_sc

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

* Dummies on both sides of each switch take back the channel charge that the
* switch releases at the end of the reset. The input common mode must not move
* after the clamp opens, because the sensor sees Vs less that move. With half
* size NMOS dummies it moved 3.2 mV from the clamp opening to the x sample at
* fast_hot on the drawn core, and with 6 um ones 1.9 mV.
xdnp1  SP   RSTB SP   VSS  sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnp2  CAN  RSTB CAN  VSS  sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnn1  SN   RSTB SN   VSS  sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnn2  CAP  RSTB CAP  VSS  sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdpp1  SP   RST  SP   VDDA sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xdpp2  CAN  RST  CAN  VDDA sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xdpn1  SN   RST  SN   VDDA sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xdpn2  CAP  RST  CAP  VDDA sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

.ends charge_amp
