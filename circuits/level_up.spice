* ==============================================================================
* level_up.spice  1.2 V to 3.3 V phase level shifter
* ==============================================================================

.subckt level_up VDDD VDDA VSS IN OUT OUTB

* pull-down pair
* Sized to overpower the latch with 1.08 V of gate drive against a 3.6 V supply.
* MN2 is common-gate, so the kit cell that drives IN sinks N2 while IN is low
* and the shifter needs no input inverter. That cell's output stage lifts MN2's
* source by about 0.1 V, so MN2 is wider than MN1 to keep the same margin.
xmn1   N1   IN   VSS  VSS  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn2   N2   VDDD IN   VSS  sg13_hv_nmos w=8u   l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cross-coupled latch, weak
* Minimum width, so that either pull-down still switches it at 0.9 V of VDDD
* against 3.6 V at the slow corners.
xmp1   N1   N2   VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2   N2   N1   VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Both outputs are taken from N2, whose rise through the weak latch is the slow edge.
* A high pulse at OUT therefore shrinks rather than grows, which only widens the
* non-overlap gaps between phases.
xmn3   X    N2   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3   X    N2   VDDA VDDA sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers, 0.3 pF of switch gates
xmn4   OUT  X    VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4   OUT  X    VDDA VDDA sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn5   OUTB N2   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5   OUTB N2   VDDA VDDA sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates
cw1    N1   VSS  2f
cw2    N2   VSS  2f

.ends level_up
