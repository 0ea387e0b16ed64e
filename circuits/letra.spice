* ==============================================================================
* letra.spice  letra-sense converter top level
* ==============================================================================

.subckt letra VDDA VSS VDDD CLK RST_N IBIAS VS SDRV SP SN AOUTP AOUTN BITS

* reference and bias currents
xbias   VDDA VSS IBIAS VCM IBCA IBCDS IBCMP IBINT IBDAC           bias

* phase generator at VDDD
* phase_logic is supplied by the deck (the RTL in benches/phase_logic.inc).
* The delay line's taps are its clocks.
xdelay  VDDD VSS CLK D1 D2 D3 D4                                  delay_line
xlogic  VDDD VSS D1 D2 D3 D4 RST_N DECL BITS RSTL CLPL STML SMPL HLDL RFSL INITL phase_logic

* one shifter for each distinct pair of edges
xlu_rst VDDD VDDA VSS RSTL  RST  RSTB                             level_up
xlu_clp VDDD VDDA VSS CLPL  CLP  CLPB                             level_up
xlu_stm VDDD VDDA VSS STML  STM  STMB                             level_up
xlu_smp VDDD VDDA VSS SMPL  SMP  SMPB                             level_up
xlu_hld VDDD VDDA VSS HLDL  HLD  HLDB                             level_up
* The charge amplifier's CMFB refresh (RFS) and transfer (TRF) share one shifter.
* At A4 the transfer closes about 0.1 ns before the refresh opens, while the
* reset still holds the inputs, so the overlap only moves the phase-A point.
xlu_rfs VDDD VDDA VSS RFSL  RFS  TRF                              level_up
xlu_ini VDDD VDDA VSS INITL INIT INITB                            level_up
xld     VDDA VDDD VSS DEC   DECL                                  level_down

* front end
xdrive  VDDA VSS VS SDRV SP SN CLP CLPB STM STMB                  sensor_drive
xca     VDDA VSS SP SN CAP CAN VCM IBCA RST RSTB RFS TRF             charge_amp
xcds    VDDA VSS CAP CAN XP XN VCM IBCDS CLP CLPB SMP SMPB HLD HLDB cds

* delta modulator
xcmp    VDDA VSS XP XN AOUTP AOUTN DEC DECB IBCMP SMP SMPB HLD HLDB STM STMB INIT comparator
xdac    VDDA VSS AOUTP AOUTN DEC DECB INIT INITB IBDAC CMT         dac
xint    VDDA VSS AOUTP AOUTN VCM CMT INIT INITB IBINT              integrator

.ends letra
