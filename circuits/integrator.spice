* ==============================================================================
* integrator.spice  20 pF integrator with continuous-time CMFB
* ==============================================================================

.subckt integrator VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IB

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------

* Each side is four units, 4 x 5 pF, since the kit allows 5,625 um2 a MIM
* device. The units form one common-centroid array of two rows, named by row
* and column:
*   row 1   P N N P
*   row 2   N P P N
xc11   AOUTP VSS cap_cmim w=57.7u l=57.7u
xc12   AOUTN VSS cap_cmim w=57.7u l=57.7u
xc13   AOUTN VSS cap_cmim w=57.7u l=57.7u
xc14   AOUTP VSS cap_cmim w=57.7u l=57.7u
xc21   AOUTN VSS cap_cmim w=57.7u l=57.7u
xc22   AOUTP VSS cap_cmim w=57.7u l=57.7u
xc23   AOUTP VSS cap_cmim w=57.7u l=57.7u
xc24   AOUTN VSS cap_cmim w=57.7u l=57.7u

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
* corners and the CM loop starts near balance. The three share one 6.05 um
* finger, so the 4:3:1 ratio is set by the finger count alone.
xmds   SENSE SENSE VSS   VSS   sg13_hv_nmos w=242u   l=10u ng=40 as=47.79p ad=45.98p ps=269.9u pd=257.2u
xmdb   CMT   SENSE VSS   VSS   sg13_hv_nmos w=181.5u l=10u ng=30 as=36.3p  ad=34.48p ps=205.6u pd=192.9u
xmdc   CMT   CMT   CMTS  VSS   sg13_hv_nmos w=60.5u  l=10u ng=10 as=13.31p ad=11.49p ps=77u    pd=64.3u

* The 0.9 kOhm raises CMT at INIT by about 1.5 mV, close to the level at which
* the DAC's stacked NMOS units balance the PMOS ones at every corner. Without it
* CMT started 2.5 mV low at slow_cold, and the CM loop was still settling when
* the DAC bench took its step match.
xrdc   CMTS  VSS   VSS   rppd w=0.5u l=1.5u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwp    AOUTP VSS 20f
cwn    AOUTN VSS 20f
cwc    CMT   VSS 10f

.ends integrator
