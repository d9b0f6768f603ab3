strike : charge strike at the common-gate input beside an unstruck twin
* ============================================================================
* strike.sp : recovery of the IF after a strike at rf_in
* ============================================================================
.include ../spice/blixer_analog.sp
.include common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n

* Strike
* 0.96 pC as a double exponential, 12 ps rise and 48 ps fall time
* constants, the peak Q/(tau_f - tau_r) before the two terms cancel.
* The charge lands in N_CG's n+ source diffusion on the p substrate:
* electrons are collected by the n+ side and holes leave through the
* substrate, so the current flows out of rf_in to vss and pulls the
* input down.
.param charge=0.96p
.param tau_rise=12p
.param tau_fall=48p
* The strike lands at 20 ns, with the LO at 274 degrees, so lo270's
* switches conduct. By then the twin's IF sits within 1.1 mV (I) and
* 0.8 mV (Q) of where it is at 90 ns, and what is measured is the
* difference from the twin, which settles alike.
.param strike_at=20n

* Supplies and pins
* Both copies share the ideal supply, enable, mute, clock and trim
* sources, which no current can couple through. Each has its own port,
* package and LO source, since the strike kicks the LO gates through the
* switches' capacitance and a shared 100 ohm LO source would carry that
* into the twin.
vsup      vdd       0       {vdd}
vclk      clk_cal   0       0
venable   enable    0       {vdd}
vmute     rf_mute   0       0
vhalf     half_step 0       0
vclken    cmp_clk_en 0      0

* Trim at midscale
vi4 trim_i4 0 {vdd}
vi3 trim_i3 0 0
vi2 trim_i2 0 0
vi1 trim_i1 0 0
vi0 trim_i0 0 0
vq4 trim_q4 0 {vdd}
vq3 trim_q3 0 0
vq2 trim_q2 0 0
vq1 trim_q1 0 0
vq0 trim_q0 0 0

* Struck receiver
* The ngspice exponential source with both delays at the strike gives
* i2 (exp(-t/tau_fall) - exp(-t/tau_rise)) from the strike on.
vsrc_s    src_s     0       0
xboard_s  src_s pin_s rf_in_s rf_board lmatch={lmatch}
xlo_s     lo0_s lo90_s lo180_s lo270_s lo_quad flo={frf-2e6}
istrike   rf_in_s   0       exp(0 {charge/(tau_fall-tau_rise)} {strike_at} {tau_rise} {strike_at} {tau_fall})
cload_ips if_ip_s   0       1p
cload_ins if_in_s   0       1p
cload_qps if_qp_s   0       1p
cload_qns if_qn_s   0       1p
xstruck   rf_in_s lo0_s lo90_s lo180_s lo270_s clk_cal enable rf_mute half_step cmp_clk_en
+         trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+         cmp_i_s cmp_q_s if_ip_s if_in_s if_qp_s if_qn_s vdd 0 blixer_analog

* Unstruck twin
vsrc_t    src_t     0       0
xboard_t  src_t pin_t rf_in_t rf_board lmatch={lmatch}
xlo_t     lo0_t lo90_t lo180_t lo270_t lo_quad flo={frf-2e6}
cload_ipt if_ip_t   0       1p
cload_int if_in_t   0       1p
cload_qpt if_qp_t   0       1p
cload_qnt if_qn_t   0       1p
xtwin     rf_in_t lo0_t lo90_t lo180_t lo270_t clk_cal enable rf_mute half_step cmp_clk_en
+         trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+         cmp_i_t cmp_q_t if_ip_t if_in_t if_qp_t if_qn_t vdd 0 blixer_analog

* One transient of both copies
* The copies share every time point, so their difference needs no
* interpolation. The run ends 75 ns after the strike, 25 ns past the
* specification's 50 ns, and the measurement fails unless the IF has
* been back within 10 mV of the twin for the last 20 ns. The step ceiling
* is 7 ps as in rx; the strike's 12 ps rise is followed by the step
* control. rusage time gives the CPU time of the analysis (ngspice 45
* prints nothing for rusage cputime).
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf_in_s) v(rf_in_t) v(if_ip_s) v(if_in_s) v(if_qp_s) v(if_qn_s)
save v(if_ip_t) v(if_in_t) v(if_qp_t) v(if_qn_t) @istrike[current]
tran 7p 95n
let strike = @istrike[current]
let rf_in_struck = v(rf_in_s)
let rf_in_twin = v(rf_in_t)
let ifi_struck = v(if_ip_s) - v(if_in_s)
let ifq_struck = v(if_qp_s) - v(if_qn_s)
let ifi_twin = v(if_ip_t) - v(if_in_t)
let ifq_twin = v(if_qp_t) - v(if_qn_t)
wrdata strike.txt strike rf_in_struck rf_in_twin ifi_struck ifq_struck ifi_twin ifq_twin
rusage time
.endc
