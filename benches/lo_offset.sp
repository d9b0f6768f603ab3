lo_offset : IF offset with the LO running, muted and unmuted, one mismatch sample
* ============================================================================
* lo_offset.sp : IF offset at a fixed code with the LO running, muted, then
*                unmuted
* ============================================================================
* The analog top with the kit's mismatch drawn, in the application circuit
* with no tone, the LO running from the start and the trim held at 10000
* with the half step off and the comparator clock stopped, as in receive.
* rf_mute is high until t_release and low after it, so the offset that a
* search trims (muted) and the offset that stays in receive (unmuted) are
* read from one draw. At t_full the trim steps to 11111, so that the DAC's
* step with the LO running gives the offset in steps. Each state is read
* as the mean of the IF pins over the 20 ns (about 49 LO periods) that end
* it; the mean over the 20 ns before each window is printed beside it, so
* that a state still moving shows as a difference between the two.
.include ../spice/blixer_analog.sp
.include common/surroundings.sp
.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n
* The operating point has every switch on (the LO blends into its phases
* over the first ns) and the stack balance then settles with a time
* constant of 39 to 62 ns (rx's settled window, Design failures, section
* 16), so the muted window ends five of them after the start; the mute's
* release then gets about two and a half, and a step of the trim (time
* constant 15 to 27 ns at the IF) gets 140 ns, five of them at the slowest.
.param t_release=300n
.param t_full=420n
.param t_stop=560n
.csparam t_release={t_release}
.csparam t_full={t_full}
.csparam t_stop={t_stop}

* Supplies and pins
vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
venable   enable  0       {vdd}
vmute     mu_src  0       pwl(0 {vdd} {t_release} {vdd} {t_release+0.1n} 0)
rmute     mu_src  rf_mute 100
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0
vclk      clk_cal 0       0

* Trim at 10000, then 11111 from t_full
vi4 trim_i4 0 {vdd}
vi3 trim_i3 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vi2 trim_i2 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vi1 trim_i1 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vi0 trim_i0 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vq4 trim_q4 0 {vdd}
vq3 trim_q3 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vq2 trim_q2 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vq1 trim_q1 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})
vq0 trim_q0 0 pwl(0 0 {t_full} 0 {t_full+0.1n} {vdd})

* Outputs
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.control
set num_threads=1
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_mute)
* 11 ps ceiling, as main, where it moved the residuals by under 0.05 mV
* against 5 ps (README, section Simulation cost); not compared on this deck
tran 11p $&t_stop
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
let m1 = t_release - 40n
let m2 = t_release - 20n
let m3 = t_release
let u1 = t_full - 40n
let u2 = t_full - 20n
let u3 = t_full
let f1 = t_stop - 40n
let f2 = t_stop - 20n
let f3 = t_stop
meas tran muted_early_i avg ifi from=$&m1 to=$&m2
meas tran muted_i       avg ifi from=$&m2 to=$&m3
meas tran muted_early_q avg ifq from=$&m1 to=$&m2
meas tran muted_q       avg ifq from=$&m2 to=$&m3
meas tran open_early_i  avg ifi from=$&u1 to=$&u2
meas tran open_i        avg ifi from=$&u2 to=$&u3
meas tran open_early_q  avg ifq from=$&u1 to=$&u2
meas tran open_q        avg ifq from=$&u2 to=$&u3
meas tran full_early_i  avg ifi from=$&f1 to=$&f2
meas tran full_i        avg ifi from=$&f2 to=$&f3
meas tran full_early_q  avg ifq from=$&f1 to=$&f2
meas tran full_q        avg ifq from=$&f2 to=$&f3
let muted_i_mv = 1e3 * muted_i
let muted_q_mv = 1e3 * muted_q
let open_i_mv = 1e3 * open_i
let open_q_mv = 1e3 * open_q
let shift_i_mv = 1e3 * (open_i - muted_i)
let shift_q_mv = 1e3 * (open_q - muted_q)
let muted_drift_i_mv = 1e3 * (muted_i - muted_early_i)
let muted_drift_q_mv = 1e3 * (muted_q - muted_early_q)
let open_drift_i_mv = 1e3 * (open_i - open_early_i)
let open_drift_q_mv = 1e3 * (open_q - open_early_q)
* The step: fifteen LSBs from 10000 to 11111, unmuted
let step_i_mv = 1e3 * (full_i - open_i) / 15
let step_q_mv = 1e3 * (full_q - open_q) / 15
let full_drift_i_mv = 1e3 * (full_i - full_early_i)
let full_drift_q_mv = 1e3 * (full_q - full_early_q)
* The offset in receive in steps: the search reaches 15.5 steps either way
let open_i_steps = open_i_mv / step_i_mv
let open_q_steps = open_q_mv / step_q_mv
let muted_i_steps = muted_i_mv / step_i_mv
let muted_q_steps = muted_q_mv / step_q_mv
let shift_i_steps = shift_i_mv / step_i_mv
let shift_q_steps = shift_q_mv / step_q_mv
print muted_i_mv muted_q_mv open_i_mv open_q_mv shift_i_mv shift_q_mv
print step_i_mv step_q_mv open_i_steps open_q_steps muted_i_steps muted_q_steps shift_i_steps shift_q_steps
print muted_drift_i_mv muted_drift_q_mv open_drift_i_mv open_drift_q_mv full_drift_i_mv full_drift_q_mv
rusage cputime
.endc
.end
