* ==============================================================================
* integrator.spice  20 pF integrator with continuous-time CMFB
* ==============================================================================

.subckt integrator VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IB

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------

xcp    AOUTP VSS cap_cmim w=115.5u l=115.5u
xcn    AOUTN VSS cap_cmim w=115.5u l=115.5u

* precharge to VCM
xmip   AOUTP INIT VCM  VSS  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmin   AOUTN INIT VCM  VSS  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmjp   AOUTP INITB VCM VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmjn   AOUTN INITB VCM VDDA sg13_hv_pmos w=1u  l=0.4u  ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* ------------------------------------------------------------------------------
* Common-mode feedback amplifier
* ------------------------------------------------------------------------------

* 10 uA tail from the 10 uA reference
xmb    IB    IB    VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 as=4p  ad=4p  ps=21u pd=21u
xmt    TAIL  IB    VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 as=4p  ad=4p  ps=21u pd=21u

* sense pair on the integrator nodes, reference pair on VCM
xmsp   SENSE AOUTP TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1 as=4p  ad=4p  ps=21u pd=21u
xmsn   SENSE AOUTN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1 as=4p  ad=4p  ps=21u pd=21u
xmrp   CMT   VCM   TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1 as=4p  ad=4p  ps=21u pd=21u
xmrn   CMT   VCM   TAIL TAIL sg13_hv_pmos w=10u l=2u ng=1 as=4p  ad=4p  ps=21u pd=21u

* CMT diode at the density of the DAC's NMOS units and a long channel, so the
* 5 uA to 0.26 uA mirror holds across corners and the CM loop starts near
* balance. Its 5 uA charges the array gates within the INIT time.
xmds   SENSE SENSE VSS  VSS  sg13_hv_nmos w=242u l=10u ng=8 as=27p ad=27p ps=256u pd=256u
xmdc   CMT   CMT   VSS  VSS  sg13_hv_nmos w=242u l=10u ng=8 as=27p ad=27p ps=256u pd=256u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwp    AOUTP VSS 20f
cwn    AOUTN VSS 20f
cwc    CMT   VSS 10f

.ends integrator
