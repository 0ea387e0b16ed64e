phases  delay line, routed phase logic, level shifters and BITS register
* ==============================================================================
* phases.sp  phase gaps and BITS after a supply ramp
* ==============================================================================

.include ../circuits/delay_line.spice
.include ../circuits/phases.spice
.include ../circuits/level_up.spice
.include ../circuits/level_down.spice
.include sg13g2_stdcell.spice

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supplies, clock and reset
* ------------------------------------------------------------------------------

vdda   vdda_src 0    pwl(0 0 5u {vdd})
rdda   vdda_src vdda 0.5
vddd   vddd_src 0    pwl(0 0 5u {vddd})
rddd   vddd_src vddd 0.5

* The logic draws through its own meter, so its current can be told apart
* from that of the delay line and the shifters.
vlogic vddd     vddd_logic 0

* CLK rises at 0.25 us plus whole microseconds
vclk   clk_src  0    pulse(0 {vddd} 0.25u 1n 1n 499n 1u)
rclk   clk_src  clk  100
vrst   rst_src  0    pwl(0 0 10u 0 10.001u {vddd})
rrst   rst_src  rst_n 100

* Decisions change 50 ns after CLK falls. Three 1s arrive while reset is
* asserted and must not reach BITS, then 1 1 0 0 1 follow the release, so both
* transitions and both repeats are registered.
vdec   dec_src  0    pwl(0 0 7.80u 0 7.801u {vdd} 12.80u {vdd} 12.801u 0 14.80u 0 14.801u {vdd})
rdec   dec_src  dec  1k

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------

* phases is the SPICE view of the netlist that the stock flow routed.

xdelay  vddd       0 clk d1 d2 d3 d4                                                 delay_line
xphases vddd_logic 0 d1 d2 d3 d4 rst_n decl bits rstl clpl stml smpl hldl rfsl initl phases
xlu_rst vddd vdda 0 rstl  rst  rstb  level_up
xlu_clp vddd vdda 0 clpl  clp  clpb  level_up
xlu_stm vddd vdda 0 stml  stm  stmb  level_up
xlu_smp vddd vdda 0 smpl  smp  smpb  level_up
xlu_hld vddd vdda 0 hldl  hld  hldb  level_up
xlu_rfs vddd vdda 0 rfsl  rfs  trf   level_up
xlu_ini vddd vdda 0 initl init initb level_up
xld     vdda vddd 0 dec   decl       level_down

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------

* 0.3 pF of switch gates on every level-shifted phase
xl1  rst   0 cap_cmim w=14.14u l=14.14u
xl2  rstb  0 cap_cmim w=14.14u l=14.14u
xl3  clp   0 cap_cmim w=14.14u l=14.14u
xl4  clpb  0 cap_cmim w=14.14u l=14.14u
xl5  stm   0 cap_cmim w=14.14u l=14.14u
xl6  stmb  0 cap_cmim w=14.14u l=14.14u
xl7  smp   0 cap_cmim w=14.14u l=14.14u
xl8  smpb  0 cap_cmim w=14.14u l=14.14u
xl9  hld   0 cap_cmim w=14.14u l=14.14u
xl10 hldb  0 cap_cmim w=14.14u l=14.14u
xl11 init  0 cap_cmim w=14.14u l=14.14u
xl12 initb 0 cap_cmim w=14.14u l=14.14u
xl13 rfs   0 cap_cmim w=14.14u l=14.14u
xl14 trf   0 cap_cmim w=14.14u l=14.14u

* BITS into one kit gate
xlbits bits_load bits vddd 0 sg13g2_inv_1

.save v(vdda) v(vddd) v(clk) v(d1) v(d2) v(bits) v(rst) v(rstb) v(clp) v(clpb) v(stm) v(stmb)
+     v(smp) v(smpb) v(hld) v(hldb) v(rfs) v(trf) v(init) v(dec) v(decl) i(vlogic)
.tran 20n 15.5u

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
run
let vh = v(vdda)[length(v(vdda)) - 1] / 2
let vl = v(vddd)[length(v(vddd)) - 1] / 2

* ordered gaps over four cycles after reset
* Every substituted value is put in parentheses, since compose reads a negative
* value after another one as a subtraction, which would hide an overlap.
let sep_min = 1
let gap_a12 = 1
let gap_a23 = 1
let gap_a34 = 1
let gap_b12 = 1
let gap_b23 = 1
let refresh_min = 1
let transfer_min = 1
let pair_min = 1
let rfs_b_max_v = 0
let k = 0
while k < 4
  let ta = 11.2e-6 + k * 1e-6
  let tb = ta + 0.5e-6

  meas tran smp_f  when v(smp)=$&vh  fall=1 td=$&ta
  meas tran smpb_r when v(smpb)=$&vh rise=1 td=$&ta
  meas tran stm_f  when v(stm)=$&vh  fall=1 td=$&ta
  meas tran stmb_r when v(stmb)=$&vh rise=1 td=$&ta
  meas tran rst_r  when v(rst)=$&vh  rise=1 td=$&ta
  meas tran rstb_f when v(rstb)=$&vh fall=1 td=$&ta
  meas tran clp_r  when v(clp)=$&vh  rise=1 td=$&ta
  meas tran clpb_f when v(clpb)=$&vh fall=1 td=$&ta
  meas tran hld_r  when v(hld)=$&vh  rise=1 td=$&ta
  meas tran hldb_f when v(hldb)=$&vh fall=1 td=$&ta
  meas tran rfs_r  when v(rfs)=$&vh  rise=1 td=$&ta
  meas tran trf_f  when v(trf)=$&vh  fall=1 td=$&ta
  meas tran rfs_f  when v(rfs)=$&vh  fall=1 td=$&ta
  meas tran trf_r  when v(trf)=$&vh  rise=1 td=$&ta

  meas tran rst_f  when v(rst)=$&vh  fall=1 td=$&tb
  meas tran rstb_r when v(rstb)=$&vh rise=1 td=$&tb
  meas tran hld_f  when v(hld)=$&vh  fall=1 td=$&tb
  meas tran hldb_r when v(hldb)=$&vh rise=1 td=$&tb
  meas tran clp_f  when v(clp)=$&vh  fall=1 td=$&tb
  meas tran clpb_r when v(clpb)=$&vh rise=1 td=$&tb
  meas tran stm_r  when v(stm)=$&vh  rise=1 td=$&tb
  meas tran stmb_f when v(stmb)=$&vh fall=1 td=$&tb
  meas tran smp_r  when v(smp)=$&vh  rise=1 td=$&tb
  meas tran smpb_f when v(smpb)=$&vh fall=1 td=$&tb

  * the refresh stays open through phase B
  let tc = tb + 0.49e-6
  meas tran rfs_b  max v(rfs) from=$&tb to=$&tc
  compose set values ($&rfs_b_max_v) ($&rfs_b)
  let rfs_b_max_v = vecmax(set)

  * times relative to the cycle, to keep the precision of the substitutions below
  foreach name smp_f smpb_r stm_f stmb_r rst_r rstb_f clp_r clpb_f hld_r hldb_f rfs_r trf_f rfs_f trf_r
    let $name = $name - ta
  end
  foreach name rst_f rstb_r hld_f hldb_r clp_f clpb_r stm_r stmb_f smp_r smpb_f
    let $name = $name - ta
  end

  * an event ends at its last crossing and begins at its first
  compose set values ($&smp_f) ($&smpb_r)
  let a1_end = vecmax(set)
  compose set values ($&stm_f) ($&stmb_r)
  let a2_begin = vecmin(set)
  let a2_end = vecmax(set)
  compose set values ($&rst_r) ($&rstb_f) ($&clp_r) ($&clpb_f) ($&hld_r) ($&hldb_f) ($&rfs_r) ($&trf_f)
  let a3_begin = vecmin(set)
  let a3_end = vecmax(set)
  compose set values ($&rfs_f) ($&trf_r)
  let a4_begin = vecmin(set)
  compose set values ($&rst_f) ($&rstb_r) ($&hld_f) ($&hldb_r)
  let b1_end = vecmax(set)
  compose set values ($&clp_f) ($&clpb_r)
  let b2_begin = vecmin(set)
  let b2_end = vecmax(set)
  compose set values ($&stm_r) ($&stmb_f) ($&smp_r) ($&smpb_f)
  let b3_begin = vecmin(set)
  compose set values ($&hld_r) ($&hldb_f)
  let hld_begin = vecmin(set)
  compose set values ($&smp_r) ($&smpb_f)
  let smp_begin = vecmin(set)

  * worst so far
  let gap = a2_begin - a1_end
  compose set values ($&gap_a12) ($&gap)
  let gap_a12 = vecmin(set)
  let gap = a3_begin - a2_end
  compose set values ($&gap_a23) ($&gap)
  let gap_a23 = vecmin(set)
  let gap = a4_begin - a3_end
  compose set values ($&gap_a34) ($&gap)
  let gap_a34 = vecmin(set)
  let gap = b2_begin - b1_end
  compose set values ($&gap_b12) ($&gap)
  let gap_b12 = vecmin(set)
  let gap = b3_begin - b2_end
  compose set values ($&gap_b23) ($&gap)
  let gap_b23 = vecmin(set)
  let gap = hld_begin - a1_end
  let gap_b = smp_begin - b1_end
  compose set values ($&sep_min) ($&gap) ($&gap_b)
  let sep_min = vecmin(set)

  * refresh pulse and open transfer of the charge amplifier's CMFB, A3 to A4
  let width = rfs_f - rfs_r
  compose set values ($&refresh_min) ($&width)
  let refresh_min = vecmin(set)
  let width = trf_r - trf_f
  compose set values ($&transfer_min) ($&width)
  let transfer_min = vecmin(set)

  * break-before-make inside the refresh and transfer pair
  let pair_a3 = rfs_r - trf_f
  let pair_a4 = trf_r - rfs_f
  compose set values ($&pair_min) ($&pair_a3) ($&pair_a4)
  let pair_min = vecmin(set)
  let k = k + 1
end
compose set values ($&gap_a12) ($&gap_a23) ($&gap_a34) ($&gap_b12) ($&gap_b23)
let gap_min = vecmin(set)
compose set values ($&sep_min) ($&refresh_min) ($&transfer_min)
let sep_min = vecmin(set)

let gap_min_ns     = gap_min * 1e9
let gap_a12_ns     = gap_a12 * 1e9
let gap_a23_ns     = gap_a23 * 1e9
let gap_a34_ns     = gap_a34 * 1e9
let gap_b12_ns     = gap_b12 * 1e9
let gap_b23_ns     = gap_b23 * 1e9
let smp_hld_gap_ns = sep_min * 1e9
let refresh_ns     = refresh_min * 1e9
let transfer_ns    = transfer_min * 1e9
let rfs_trf_sep_ns = pair_min * 1e9
print gap_min_ns smp_hld_gap_ns gap_a12_ns gap_a23_ns gap_a34_ns gap_b12_ns gap_b23_ns
print refresh_ns transfer_ns rfs_trf_sep_ns rfs_b_max_v

* BITS against every decision after reset
* BITS is registered on the D1 tap, so it must hold each decision from the D2
* rise to the next CLK rise, within a tenth of VDDD of its rail. A register on
* a later tap leaves the old value at D2 and fails.
let bits_low = v(vddd)[length(v(vddd)) - 1] * 0.1
let bits_high = v(vddd)[length(v(vddd)) - 1] * 0.9
compose bits_want values 1 1 0 0 1
let bits_ok = 1
let clk_d1_max = 0
let clk_bits_rise = 0
let clk_bits_fall = 0
let bits_last = 0
let k = 0
while k < 5
  let ta = 10.95e-6 + k * 1e-6
  meas tran clk_r when v(clk)=$&vl rise=1 td=$&ta
  meas tran d2_r  when v(d2)=$&vl  rise=1 td=$&ta
  let tnext = clk_r + 1e-6
  compose set values ($&tnext) 15.49e-6
  let tend = vecmin(set)
  meas tran bits_min min v(bits) from=$&d2_r to=$&tend
  meas tran bits_max max v(bits) from=$&d2_r to=$&tend

  let want = bits_want[k]
  if want > 0.5
    if bits_min < bits_high
      let bits_ok = 0
    end
  else
    if bits_max > bits_low
      let bits_ok = 0
    end
  end

  * Delays are taken as trig and targ pairs, since a time read by when keeps
  * only seven digits, 10 ps this late in the run.
  meas tran delay trig v(clk) val=$&vl rise=1 td=$&ta targ v(d1) val=$&vl rise=1 td=$&ta
  compose set values ($&clk_d1_max) ($&delay)
  let clk_d1_max = vecmax(set)

  * CLK to the BITS edge, where the decision changes
  if want > bits_last
    meas tran delay trig v(clk) val=$&vl rise=1 td=$&ta targ v(bits) val=$&vl rise=1 td=$&ta
    compose set values ($&clk_bits_rise) ($&delay)
    let clk_bits_rise = vecmax(set)
  end
  if want < bits_last
    meas tran delay trig v(clk) val=$&vl rise=1 td=$&ta targ v(bits) val=$&vl fall=1 td=$&ta
    compose set values ($&clk_bits_fall) ($&delay)
    let clk_bits_fall = vecmax(set)
  end
  let bits_last = want
  let k = k + 1
end

* held at 0 from the end of the supply ramp to the first registering edge
meas tran bits_reset max v(bits) from=5u to=11.2u
if bits_reset > bits_low
  let bits_ok = 0
end

let clk_d1_ns = clk_d1_max * 1e9
let clk_bits_rise_ns = clk_bits_rise * 1e9
let clk_bits_fall_ns = clk_bits_fall * 1e9
print bits_ok clk_d1_ns clk_bits_rise_ns clk_bits_fall_ns

* decision through level_down
meas tran dec_r  when v(dec)=$&vh  rise=1 td=14.7u
meas tran decl_r when v(decl)=$&vl rise=1 td=14.7u
meas tran dec_f  when v(dec)=$&vh  fall=1 td=12.7u
meas tran decl_f when v(decl)=$&vl fall=1 td=12.7u
let decl_delay_ns = (decl_r - dec_r) * 1e9
let decl_fall_ns = (decl_f - dec_f) * 1e9
compose set values ($&decl_delay_ns) ($&decl_fall_ns)
let decl_delay_ns = vecmax(set)
print decl_delay_ns

* INIT released by the synchronised reset
meas tran init_fall when v(init)=$&vh fall=1
let init_release_us = init_fall * 1e6
print init_release_us

* logic supply current over the four cycles after reset
meas tran iddd_logic avg i(vlogic) from=11.25u to=15.25u
let iddd_ua = iddd_logic * 1e6
print iddd_ua
* End here, since batch mode would run the .tran or .ac line a second time.
quit
.endc

.end
