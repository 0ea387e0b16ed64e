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

* two 5 uA tails from the 10 uA reference
xmb    IB    IB    VDDA  VDDA  sg13_hv_pmos w=10u  l=2u  ng=1 as=4p   ad=4p   ps=21u  pd=21u
xmtp   TAILP IB    VDDA  VDDA  sg13_hv_pmos w=5u   l=2u  ng=1 as=2p   ad=2p   ps=11u  pd=11u
xmtn   TAILN IB    VDDA  VDDA  sg13_hv_pmos w=5u   l=2u  ng=1 as=2p   ad=2p   ps=11u  pd=11u

* Each output is compared with VCM in a pair of its own. A pair's current
* split is odd in its input, so the sum cancels y and only the common mode
* reaches CMT. A shared tail made CMT follow the square of y.
xmsp   SENSE AOUTP TAILP TAILP sg13_hv_pmos w=10u l=2u  ng=1 as=4p   ad=4p   ps=21u  pd=21u
xmrp   CMT   VCM   TAILP TAILP sg13_hv_pmos w=10u l=2u  ng=1 as=4p   ad=4p   ps=21u  pd=21u
xmsn   SENSE AOUTN TAILN TAILN sg13_hv_pmos w=10u l=2u  ng=1 as=4p   ad=4p   ps=21u  pd=21u
xmrn   CMT   VCM   TAILN TAILN sg13_hv_pmos w=10u l=2u  ng=1 as=4p   ad=4p   ps=21u  pd=21u

* SENSE mirrors 3.75 uA out of CMT, so the CMT diode carries 1.25 uA and the
* loop gain rises about sixfold. The diode stays at the density of the DAC's
* NMOS units and a long channel, so the 1.25 uA to 0.26 uA mirror holds across
* corners and the CM loop starts near balance.
xmds   SENSE SENSE VSS   VSS   sg13_hv_nmos w=242u   l=10u ng=8 as=27p ad=27p ps=256u pd=256u
xmdb   CMT   SENSE VSS   VSS   sg13_hv_nmos w=181.5u l=10u ng=6 as=20p ad=20p ps=192u pd=192u
xmdc   CMT   CMT   VSS   VSS   sg13_hv_nmos w=60.5u  l=10u ng=2 as=7p  ad=7p  ps=64u  pd=64u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwp    AOUTP VSS 20f
cwn    AOUTN VSS 20f
cwc    CMT   VSS 10f

.ends integrator
