* amp
.subckt amp in out vdd vss
xm1 out in vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
