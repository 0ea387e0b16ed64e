* ==============================================================================
* out_of_range.spice  kit devices outside their ranges, for the range test
* ==============================================================================

.subckt out_of_range A B VDDA VSS

* legal devices
xokn   A  B  VSS  VSS  sg13_hv_nmos w=20u  l=10u   ng=2   as=6.8p ad=3.8p ps=41.36u pd=20.76u
xokp   A  B  VDDA VDDA sg13_hv_pmos w=1u   l=0.4u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokc   A  VSS cap_cmim w=75u l=75u
xokr   A  B  VSS  rppd w=0.5u l=0.5u

* hv NMOS
xnl    A  B  VSS  VSS  sg13_hv_nmos w=2u   l=50u   ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns    A  B  VSS  VSS  sg13_hv_nmos w=2u   l=0.4u  ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnw    A  B  VSS  VSS  sg13_hv_nmos w=242u l=10u   ng=8   as=27p ad=27p ps=256u pd=256u
xnf    A  B  VSS  VSS  sg13_hv_nmos w=0.5u l=1u    ng=2   as=0.2p ad=0.2p ps=1.8u pd=1.8u
xng    A  B  VSS  VSS  sg13_hv_nmos w=101u l=1u    ng=101 as=20p ad=20p ps=200u pd=200u

* hv PMOS
xpl    A  B  VDDA VDDA sg13_hv_pmos w=0.5u l=48u   ng=1   as=0.2p ad=0.2p ps=1.8u pd=1.8u
xps    A  B  VDDA VDDA sg13_hv_pmos w=1u   l=0.35u ng=1   as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpw    A  B  VDDA VDDA sg13_hv_pmos w=25u  l=10u   ng=1   as=10p ad=10p ps=51u pd=51u

* lv MOS
xln    A  B  VSS  VSS  sg13_lv_nmos w=1u   l=0.12u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp    A  B  VDDA VDDA sg13_lv_pmos w=12u  l=0.13u ng=1   as=4p ad=4p ps=24u pd=24u

* MIM
xcb    A  VSS cap_cmim w=115.5u l=115.5u
xca    A  VSS cap_cmim w=1.14u l=1.14u
xcs    A  VSS cap_cmim w=1u l=20u

* rppd
xrw    A  B  VSS  rppd w=0.4u l=20u
xrl    A  B  VSS  rppd w=1u l=0.4u

* lines that cannot be read
xul    A  B  VSS  VSS  sg13_hv_nmos w=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xun    A  B  VSS  sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xuv    A  VSS cap_cmim w=ten l=10u
xuj    A  B  VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1
xum    A  B  unknown_device w=1u

.ends out_of_range
