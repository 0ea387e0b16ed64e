* ==============================================================================
* cmfb_ct.spice  continuous-time input common-mode feedback
* ==============================================================================

.subckt cmfb_ct VDDA VSS INP INN VCM CMC VBP

* ------------------------------------------------------------------------------
* Tails, 10 uA each from the OTA's PMOS bias
* ------------------------------------------------------------------------------

xmtp   TAILP VBP  VDDA  VDDA  sg13_hv_pmos w=7.5u l=1u ng=1 as=2.55p ad=2.55p ps=16.4u pd=16.4u
xmtn   TAILN VBP  VDDA  VDDA  sg13_hv_pmos w=7.5u l=1u ng=1 as=2.55p ad=2.55p ps=16.4u pd=16.4u

* ------------------------------------------------------------------------------
* Sense pairs
* ------------------------------------------------------------------------------

* Each input is compared with VCM in a pair of its own, so a differential
* input cancels and only the common mode reaches CMC. The gates hold no charge,
* so an injection at the end of the reset leaves no lasting input-CM offset.
xmsp   VSS   INP  TAILP TAILP sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xmrp   CMC   VCM  TAILP TAILP sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xmsn   VSS   INN  TAILN TAILN sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xmrn   CMC   VCM  TAILN TAILN sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u

* ------------------------------------------------------------------------------
* Diode into the OTA sinks
* ------------------------------------------------------------------------------

* at the sink density, so 10 uA sets 112 uA in each sink at balance
xmd    CMC   CMC  VSS   VSS   sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

.ends cmfb_ct
