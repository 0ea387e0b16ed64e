* ==============================================================================
* cds.spice  clamp-capacitor correlated double sampler
* ==============================================================================

.subckt cds VDDA VSS CAP CAN XP XN VCM IB CLP CLPB SMP SMPB HLD HLDB

* ------------------------------------------------------------------------------
* Amplifier and CMFB
* ------------------------------------------------------------------------------

xota   VDDA VSS GP GN XP XN CMC CMREF IB VBP ota_fc
xcmfb  VSS XP XN CMC VCM CMREF SMP HLD   cmfb_sc

* ------------------------------------------------------------------------------
* Clamp and hold caps
* ------------------------------------------------------------------------------

* clamp caps, bottom plates on the driven side
xclp   GP   CAP  cap_cmim w=25.77u l=25.77u
xcln   GN   CAN  cap_cmim w=25.77u l=25.77u

* hold caps, XN follows -CAP so that x = CAP - CAN
xchp   GP   XN   cap_cmim w=25.77u l=25.77u
xchn   GN   XP   cap_cmim w=25.77u l=25.77u

* ------------------------------------------------------------------------------
* Clamp switches across the hold caps
* ------------------------------------------------------------------------------

xknp   GP   CLP  XN   VSS  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xkpp   GP   CLPB XN   VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xknn   GN   CLP  XP   VSS  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xkpn   GN   CLPB XP   VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwgp   GP   VSS  5f
cwgn   GN   VSS  5f
cwxp   XP   VSS  10f
cwxn   XN   VSS  10f
cwcmc  CMC  VSS  3f

.ends cds
