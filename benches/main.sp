main : whole circuit, enable with a restart, calibrate, then receive
* ============================================================================
* main.sp : enable, restart, calibrate, residual offset, then a tone
* ============================================================================
.include ../spice/blixer_analog.sp
.include common/surroundings.sp
.include common/logic.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n

* Step control
* Any event-driven instance (the logic's d_cosim and its bridges) makes
* ngspice lower trtol from 7 to 1 for the whole circuit. At the default
* charge tolerance of 10 fC the run then took steps of about 3.6 ps at
* every LO edge and rejected a point in five. A tolerance of 100 fC gave
* the 5 ps steps back, and xtrtol (in the control section) restores the
* trtol of 7 that rx runs with, under which the step sits at its ceiling
* (at 10 and 14 ps in 15 ns at tt, with no point rejected).
.option chgtol=1e-13
* Step ceiling 11 ps
* Beside the 5 ps run at tt, 11 ps moved the gain by under 0.09 dB, ready
* by under 0.01 ns and the residuals by under 0.05 mV, for under half of
* its CPU; 12 ps moved the gain by 0.10 dB at tt and by up to 0.24 dB at
* ss_cold and ff_hot beside the 7 ps runs (README, section "Simulation
* cost"). A 10 ps ceiling stopped at 62.5 ns with "timestep too small" at
* ff_hot, a breakpoint met within rounding after a run of equal steps.
* Times are written with 15 digits: around a breakpoint ngspice takes steps
* that six digits cannot tell apart.
* -50 dBm available from the 50 ohm port: 2 mV peak EMF
.param emf=2m
* Tone switched on 35 ns after ready, once the stretch that gives the
* residual is over; the gain fit starts 50 ns later and the run ends at
* 1125 ns, 155 ns after ready, the shortest tail that gives the final bias
* currents
.param tone_on=1005n

* Supplies and pins
* Enable rises at 10 ns, drops for 40 ns while the bias starts, and rises
* again at 87.5 ns; ready is timed from that last rise.
vsup      vdd     0       {vdd}
vrf       src     0       sin(0 {emf} {frf} {tone_on})
xboard    src pin rf_in   rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
xclk      clk_cal         cal_clock
venable   en_src  0       pwl(0 0 10n 0 10.1n {vdd} 47.5n {vdd} 47.6n 0 87.5n 0 87.6n {vdd})
renable   en_src  enable  100

* Calibration logic
xlogic    clk_cal enable cmp_i cmp_q rf_mute half_step cmp_clk_en
+         trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 ready cal_logic

* Outputs
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

* Stand-in IF offsets
* Sinks at the mixer nodes that shift I by about +12 mV and Q by about
* -8 mV at the IF pins, so the trim has a known offset of each sign to
* remove. A current sunk from a mixer node raises the pin of that side.
* standin=0 removes them, for a run with the kit's mismatch drawn in their
* place (make lo-residual).
.param standin=1
ioff_i    xdut.mix_ip   0 {10u*standin}
ioff_q    xdut.mix_qn   0 {6.7u*standin}

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(src) v(pin) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(enable) v(ready) v(clk_cal) v(cmp_clk_en)
save v(vdd) v(trim_i4) v(trim_i3) v(trim_i2) v(trim_i1) v(trim_i0) v(trim_q4) v(trim_q3) v(trim_q2) v(trim_q1) v(trim_q0)
save v(xdut.xcmp_i.gp) v(xdut.xcmp_i.gn) v(xdut.xcmp_q.gp) v(xdut.xcmp_q.gn)
save @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xmref.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xmref.nsg13_lv_nmos[ids]
save @n.xdut.xload_i.xmb0.nsg13_lv_nmos[ids] @n.xdut.xload_q.xmb0.nsg13_lv_nmos[ids]
set xtrtol=7
tran 11p 1125n
let tone = v(src)
let pin = v(pin)
let iport = (v(src) - v(pin)) / 50
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
let enable = v(enable)
let ready = v(ready)
let clk = v(clk_cal)
let cmp_clk_en = v(cmp_clk_en)
let cmpi = v(xdut.xcmp_i.gp) - v(xdut.xcmp_i.gn)
let cmpq = v(xdut.xcmp_q.gp) - v(xdut.xcmp_q.gn)
* trim codes as numbers, 0 to 31 (bit 4 weighs 16)
let code_i = (16*v(trim_i4) + 8*v(trim_i3) + 4*v(trim_i2) + 2*v(trim_i1) + v(trim_i0)) / v(vdd)
let code_q = (16*v(trim_q4) + 8*v(trim_q3) + 4*v(trim_q2) + 2*v(trim_q1) + v(trim_q0)) / v(vdd)
let ib_cs = abs(@n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids])
let ib_cg = abs(@n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids])
let ib_dac_i = abs(@n.xdut.xdac_i.xmref.nsg13_lv_nmos[ids])
let ib_dac_q = abs(@n.xdut.xdac_q.xmref.nsg13_lv_nmos[ids])
let ib_load_i = abs(@n.xdut.xload_i.xmb0.nsg13_lv_nmos[ids])
let ib_load_q = abs(@n.xdut.xload_q.xmb0.nsg13_lv_nmos[ids])
wrdata main.txt tone pin iport ifi ifq enable ready clk cmp_clk_en cmpi cmpq code_i code_q ib_cs ib_cg ib_dac_i ib_dac_q ib_load_i ib_load_q
rusage cputime
.endc
