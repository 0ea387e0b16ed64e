letra-sense function: whole converter from a supply ramp at the bench sensor
* ==============================================================================
* function.sp  whole converter at the bench sensor
* ==============================================================================

.include ../circuits/letra.spice
.include ../circuits/bias.spice
.include ../circuits/delay_line.spice
.include ../circuits/level_up.spice
.include ../circuits/level_down.spice
.include ../circuits/sensor_drive.spice
.include ../circuits/ota_fc.spice
.include ../circuits/cmfb_sc.spice
.include ../circuits/charge_amp.spice
.include ../circuits/cds.spice
.include ../circuits/comparator.spice
.include ../circuits/dac.spice
.include ../circuits/integrator.spice
.include sg13g2_stdcell.spice
.include phase_logic.inc

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2
.param vs=1.5 cdiff=50f csensor=1p cpar=2p
.param tramp=2u trelease={tramp+5u} period=1u
* The level is read over the 64-cycle orbit of the lattice sweep, which must
* start after lock. The deck leaves room for a lock within 12 cycles, where CI
* runs locked in 6 to 8, so a later lock fails the measurement. make sim sets
* 100 cycles.
.param cycles={12+1+64}
.param tstop={trelease+cycles*period}

* ------------------------------------------------------------------ supplies
* VDDD comes up in the first half microsecond, then VDDA and VS by 2 us, so the
* shifters never see a floating input. RST_N stays low 5 us after that, as the
* port rule asks, and rises with a falling clock edge.
vdda   vdda_src 0 pwl(0 0 0.5u 0 {tramp} {vdd})
rvdda  vdda_src VDDA 0.5
cdeca  VDDA 0 1n
vddd   vddd_src 0 pwl(0 0 0.5u {vddd})
rvddd  vddd_src VDDD 0.5
cdecd  VDDD 0 1n
ibias  VDDA IBIAS pwl(0 0 0.5u 0 {tramp} 10u)
rbias  VDDA IBIAS 10meg

* ------------------------------------------------------------------ clock and reset
vclk   clk_src 0 pulse(0 {vddd} {tramp+0.5u} 1n 1n {period/2-1n} {period})
rclk   clk_src CLK 100
vrstn  rstn_src 0 pwl(0 0 {trelease} 0 {trelease+1n} {vddd})
rrstn  rstn_src RST_N 100

* ------------------------------------------------------------------ stimulus and sensor
vvs    vs_src 0 pwl(0 0 0.5u 0 {tramp} {vs})
rvs    vs_src VS 50
cplus  SDRV SP {csensor+cdiff/2}
cminus SDRV SN {csensor-cdiff/2}
cparp  SP 0 {cpar}
cparn  SN 0 {cpar}

* ------------------------------------------------------------------ converter and loads
xdut   VDDA 0 VDDD CLK RST_N IBIAS VS SDRV SP SN AOUTP AOUTN BITS letra
cloadp AOUTP 0 2p
cloadn AOUTN 0 2p
xbits  bits_load BITS VDDD 0 sg13g2_inv_1

* ------------------------------------------------------------------ Cf reference
* One Cf unit with both plates grounded gives the corner's Cf value (two units a
* side), since the extracted core renumbers its own units.
xcfref  0 0 cap_cmim w=12.86u l=12.86u

* The KLU solver takes 7 % less CPU a cycle here than Sparse 1.3 on the same time
* points. It stopped the bias bench and one offset sample in the supply ramp
* (design failure 2.12), so only this deck takes it.
.options klu

.tran 20n {tstop} uic
.meas tran idda avg i(vdda) from={tstop-64*period} to={tstop}
.meas tran iddd avg i(vddd) from={tstop-64*period} to={tstop}
* The bias source draws its 10 uA from VDDA, so i(vdda) already holds it.
.meas tran idd_ma param='-(idda+iddd)*1e3'
.csparam vs_v={vs}
.csparam release_s={trelease}
.csparam period_s={period}
.csparam stop_s={tstop}
.csparam cdiff_f={cdiff}

.control
* XSPICE devices cut the truncation tolerance to 1, which doubles the time points.
set xtrtol=7
save v(AOUTP) v(AOUTN) v(CLK) i(vdda) i(vddd)
run
let cf = 2 * @c.xcfref.c1[capacitance]
echo "cf_f $&cf" > function.txt
echo "vs_v $&vs_v" >> function.txt
echo "release_s $&release_s" >> function.txt
echo "period_s $&period_s" >> function.txt
echo "stop_s $&stop_s" >> function.txt
echo "cdiff_f $&cdiff_f" >> function.txt
wrdata function.dat v(AOUTP)-v(AOUTN)
* End here, since batch mode would run the .tran or .ac line a second time.
quit
.endc

.end
