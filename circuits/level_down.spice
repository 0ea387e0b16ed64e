* ==============================================================================
* level_down.spice  3.3 V to 1.2 V decision level shifter
* ==============================================================================

.subckt level_down VDDA VDDD VSS IN OUT

* thick-oxide inverter at VDDD
* The hv gates take the full 3.3 V swing, and the PMOS still turns on with 1.08 V.
xmn1   INB  IN   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1   INB  IN   VDDD VDDD sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* restore edges at VDDD
xinv   OUT  INB  VDDD VSS  sg13g2_inv_1

.ends level_down
