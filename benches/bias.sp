bias  bias currents and VCM reference
* ==============================================================================
* bias.sp  sink currents, VCM and its supply dependence
* ==============================================================================

.include ../circuits/bias.spice

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2

* ------------------------------------------------------------------------------
* supply and reference current
* ------------------------------------------------------------------------------

vdda   vdda  0     dc {vdd} ac 0 pwl(0 0 5u {vdd})
vsup   vdda  vbias 0
ibias  vdda  ib_src 10u
rib    ib_src ibias 1k

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------

xbias  vbias 0 ibias vcm ibca ibcds ibcmp ibint ibdac bias

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------

* client PMOS diodes, each behind an ammeter
vmca   ca_d  ibca  0
xpca   ca_d  ca_d  vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
vmcds  cds_d ibcds 0
xpcds  cds_d cds_d vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
vmint  int_d ibint 0
xpint  int_d int_d vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
vmdac  dac_d ibdac 0
xpdac  dac_d dac_d vdda vdda sg13_hv_pmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* IBCMP is held by a source, which also sweeps it for the compliance figure
vcmp   cmp_d 0     {vdd-1}
vmcmp  cmp_d ibcmp 0

* VCM carries only gates in the converter, and a probe here
iprobe 0     vcm   dc 0 ac 1 pulse(0 10u 10u 1n 1n 10u 20u)

.control
op
let vcm_v     = v(vcm)
let ib_ca_ua  = i(vmca) * 1e6
let ib_cds_ua = i(vmcds) * 1e6
let ib_cmp_ua = i(vmcmp) * 1e6
let ib_int_ua = i(vmint) * 1e6
let ib_dac_ua = i(vmdac) * 1e6
let idd_ua    = i(vsup) * 1e6
print vcm_v ib_ca_ua ib_cds_ua ib_cmp_ua ib_int_ua ib_dac_ua idd_ua
set ib_nom = "$&i(vmcmp)"

* output impedance of VCM
ac dec 10 100 1g
meas ac vcm_z1k find vm(vcm) at=1k
meas ac vcm_zmax max vm(vcm)
let vcm_rout_kohm = vcm_z1k / 1e3
let vcm_zpeak_kohm = vcm_zmax / 1e3
print vcm_rout_kohm vcm_zpeak_kohm

* sink compliance at 0.5 V
dc vcmp 0.5 0.5 0.1
let ib_cmp_at_0v5_pct = i(vmcmp) / $ib_nom * 100
print ib_cmp_at_0v5_pct

* VCM over the supply range
dc vdda 3.0 3.6 0.05
let vcm_vdda_mv = (v(vcm)[length(v(vcm)) - 1] - v(vcm)[0]) * 1e3
print vcm_vdda_mv

* start-up from a 5 us supply ramp, then a 10 uA load step at 10 us
tran 5n 12u
meas tran vcm_before find v(vcm) at=9.99u
meas tran vcm_settle when v(vcm)=$&vcm_before cross=1
let vcm_startup_us = vcm_settle * 1e6
meas tran vcm_after  find v(vcm) at=11.9u
meas tran vcm_peak   max  v(vcm) from=10u to=11.9u
let vcm_overshoot_pct = (vcm_peak - vcm_after) / (vcm_after - vcm_before) * 100
print vcm_startup_us vcm_overshoot_pct
.endc

.end
