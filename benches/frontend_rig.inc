* ==============================================================================
* frontend_rig.inc  loop-free front end with its phases and loads
* ==============================================================================
* The comparator loads x as in the converter, and y comes from the bench, so no
* loop closes. The including deck gives the models, the blocks, the phase
* logic, y, and the parameters vdd, vddd, cdiff, cpar and vstep.

.param vs=1.5 csensor=1p
* RST_N must stay low 5 us after the supplies settle. The release is the first
* point after that which lies between clock edges, 0.25 us before a CLK rise.
* x is sampled at the CLK rise four cycles after the release, with the clamp
* opening (B2) half a period before it.
.param tramp=2u trelease={tramp+5.25u} period=1u
.param tsample={trelease+4.25*period} topen={tsample-period/2}

* ------------------------------------------------------------------ supplies
* VDDD first, then VDDA and VS, so the shifters never see a floating input
vdda   vdda_src vdda_step pwl(0 0 0.5u 0 {tramp} {vdd})
rvdda  vdda_src VDDA 0.5
cdeca  VDDA 0 1n
vddd   vddd_src 0 pwl(0 0 0.5u {vddd})
rvddd  vddd_src VDDD 0.5
cdecd  VDDD 0 1n
ibias  VDDA IBIAS pwl(0 0 0.5u 0 {tramp} 10u)
rbias  VDDA IBIAS 10meg

* VDDA step of vstep in the last phase B, between the clamp opening and the x
* sample
vstep  vdda_step 0 pwl(0 0 {topen+0.2u} 0 {topen+0.201u} {vstep})

* ------------------------------------------------------------------ clock and reset
* The clock starts 0.75 us before the release, as it did when the release
* followed the ramp at once, so the rest of the reset holds no clock edge,
* where the time points of a cycle fall.
vclk   clk_src 0 pulse(0 {vddd} {trelease-0.75u} 1n 1n {period/2-1n} {period})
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

* ------------------------------------------------------------------ blocks
xbias   VDDA 0 IBIAS VCM IBCA IBCDS IBCMP IBINT IBDAC                bias
xdelay  VDDD 0 CLK D1 D2 D3 D4                                       delay_line
xlogic  VDDD 0 D1 D2 D3 D4 RST_N DECL BITS RSTL CLPL STML SMPL HLDL RFSL INITL phase_logic
xlu_rst VDDD VDDA 0 RSTL  RST  RSTB                                  level_up
xlu_clp VDDD VDDA 0 CLPL  CLP  CLPB                                  level_up
xlu_stm VDDD VDDA 0 STML  STM  STMB                                  level_up
xlu_smp VDDD VDDA 0 SMPL  SMP  SMPB                                  level_up
xlu_hld VDDD VDDA 0 HLDL  HLD  HLDB                                  level_up
xlu_rfs VDDD VDDA 0 RFSL  RFS  TRF                                   level_up
xlu_ini VDDD VDDA 0 INITL INIT INITB                                 level_up
xld     VDDA VDDD 0 DEC   DECL                                       level_down
xdrive  VDDA 0 VS SDRV SP SN CLP CLPB STM STMB                       sensor_drive
xca     VDDA 0 SP SN CAP CAN VCM IBCA RST RSTB RFS TRF               charge_amp
xcds    VDDA 0 CAP CAN XP XN VCM IBCDS CLP CLPB SMP SMPB HLD HLDB    cds
xcmp    VDDA 0 XP XN YP YN DEC DECB IBCMP SMP SMPB HLD HLDB STM STMB INIT comparator

* ------------------------------------------------------------------ loads
* The integrator's own bias sinks, DAC sink and the BITS input stand as the
* converter has them.
ribint  VDDA IBINT 200k
ribdac  VDDA IBDAC 2meg
xbits   bits_load BITS VDDD 0 sg13g2_inv_1

* ------------------------------------------------------------------ Cf reference
* One Cf unit with both plates grounded gives the corner's Cf value (two units a
* side), since the extracted core renumbers its own units.
xcfref  0 0 cap_cmim w=12.86u l=12.86u
