iq window : receive path at 2.440 GHz for 400 ns, trim at midscale
* ============================================================================
* iq_window_tb.sp : slow IF modes after the tone starts, reversed pair
* ============================================================================
* The rx bench's circuit at the middle channel, run five times as long.
* Each run writes the IF pins and the nodes of the candidate slow modes:
* the stack balance (vb_p, its integrator x, the mixer nets' mean), the
* I stage's output CM loop and the I DAC's tail nodes.
.include ../../spice/blixer_analog.sp
.include ../common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n
* -50 dBm available from the 50 ohm port: 2 mV peak EMF
.param emf=2m
.param sign=1

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       sin(0 {sign*emf} {frf})
xboard    src pin rf_in   rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0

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

* IF outputs
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

* Reversed pair, 400 ns each, rx's 7 ps step ceiling
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(src) v(pin) v(if_ip) v(if_in) v(if_qp) v(if_qn)
save v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn)
save v(xdut.vb_p) v(xdut.vcm) v(xdut.xbal.x)
save v(xdut.xload_i.cmo) v(xdut.xload_i.o1p) v(xdut.xload_i.o1n)
save v(xdut.xdac_i.t4) v(xdut.xdac_i.t3)
save @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids]
foreach polarity pos neg
  strcmp second $polarity neg
  if $second = 0
    alterparam sign = -1
    reset
  else
    set polarity = pos
  end
  tran 7p 400n
  let iport = (v(src) - v(pin)) / 50
  let ifi = v(if_ip) - v(if_in)
  let ifq = v(if_qp) - v(if_qn)
  let mixi = v(xdut.mix_ip) - v(xdut.mix_in)
  let mixq = v(xdut.mix_qp) - v(xdut.mix_qn)
  let mixcm = (v(xdut.mix_ip) + v(xdut.mix_in) + v(xdut.mix_qp) + v(xdut.mix_qn))/4
  let ifcmi = (v(if_ip) + v(if_in))/2
  let vbp = v(xdut.vb_p)
  let vcm = v(xdut.vcm)
  let balx = v(xdut.xbal.x)
  let cmoi = v(xdut.xload_i.cmo)
  let o1i = v(xdut.xload_i.o1p) - v(xdut.xload_i.o1n)
  let tail4 = v(xdut.xdac_i.t4)
  let tail3 = v(xdut.xdac_i.t3)
  let ipcs = @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids]
  let pin = v(pin)
  wrdata iq_window_{$polarity}.txt pin iport ifi ifq mixi mixq mixcm ifcmi vbp vcm balx cmoi o1i tail4 tail3 ipcs
  rusage cputime
end
.endc
