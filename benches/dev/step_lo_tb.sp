step_lo : one trim step with the LO running
* ============================================================================
* step_lo_tb.sp : one trim step with the LO running
* ============================================================================
.include ../../spice/blixer_analog.sp
.include ../common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n
.param lsb=0

* Supplies and pins, no tone
vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0

* Midscale, then midscale plus one LSB
vi4 trim_i4 0 {vdd}
vi3 trim_i3 0 0
vi2 trim_i2 0 0
vi1 trim_i1 0 0
vi0 trim_i0 0 {lsb*vdd}
vq4 trim_q4 0 {vdd}
vq3 trim_q3 0 0
vq2 trim_q2 0 0
vq1 trim_q1 0 0
vq0 trim_q0 0 {lsb*vdd}

cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

* IF offset at each code, mean of the last 20 ns
.control
let base_i = 0
let base_q = 0
save v(if_ip) v(if_in) v(if_qp) v(if_qn)
tran 7p 60n
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
meas tran mid_i avg ifi from=40n to=60n
meas tran mid_q avg ifq from=40n to=60n
let const.base_i = mid_i
let const.base_q = mid_q
alterparam lsb = 1
reset
tran 7p 60n
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
meas tran up_i avg ifi from=40n to=60n
meas tran up_q avg ifq from=40n to=60n
let step_lo_i_mv = 1e3 * (up_i - base_i)
let step_lo_q_mv = 1e3 * (up_q - base_q)
print step_lo_i_mv step_lo_q_mv
.endc
