iip3 : two-tone third-order intercept at one channel, trim at midscale
* ============================================================================
* iip3.sp : two-tone IIP3 of the receive path
* ============================================================================
.include ../spice/blixer_analog.sp
.include common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n

* Tones
* Two tones 2 and 4 MHz above the channel, at level dBm available each.
* With the LO 2 MHz below the channel they land at 4 and 6 MHz, inside the
* IF band, and the lower third-order product (2 f1 - f2) falls on the
* channel at 2 MHz.
.param level=-40
.param offset1=2e6
.param offset2=4e6
.param phase1=0
.param emf={2*sqrt(0.1*exp(0.2302585*level))}

* Supplies and pins
vsup      vdd     0       {vdd}
vtone1    src     mid     sin(0 {emf} {frf+offset1} 0 0 {phase1})
vtone2    mid     0       sin(0 {emf} {frf+offset2})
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

* Five runs with tone 1's phase stepped by 72 degrees
* Weighting run k by exp(-j 2 pi m k / 5) keeps the products in which
* tone 1 appears m times: m = 1 gives the fundamental at 4 MHz and m = 2
* the product at 2 MHz, while the settling, offset, LO ripple, tone 2 and
* the fundamentals' start transients cancel. Lines of the same order in
* tone 1 (2 f1 at 8 MHz, 2 f1 + f2 at 14 MHz, 3 f1 at -12 MHz through the
* LO's harmonics) are fitted beside the product over 40 to 100 ns; the IF
* pole's transient (about 17 ns) has decayed by then. Each transient takes
* about 95 to 150 s of CPU at tt, 550 to 620 s for the five.
*
* Development runs at tt (window 40 to 100 ns, one set of five each): the
* product read 10.7 / 6.9 uV (I / Q) at -46 dBm, 15.4 / 5.1 uV at -40 dBm
* and 258 / 454 uV at -34 dBm, so it did not rise 3 dB per dB. With tone
* 2 off, the same fit read 38 / 43 uV at 2 MHz, above the two-tone
* product at -40 dBm. That floor is content of order 2 in tone 1 which
* the fitted lines do not take up; how much of it is numerical (reltol
* 1e-3) was not separated. Terms even in tone 2 would cancel in a second
* set of five runs with tone 2's sign reversed, which was not run. Until
* then the printed IIP3 is not a valid intercept.
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(src) v(pin) v(if_ip) v(if_in) v(if_qp) v(if_qn)
foreach phase 0 72 144 216 288
  if $phase > 0
    alterparam phase1 = $phase
    reset
  end
  tran 7p 100n
  let emf = v(src)
  let pin = v(pin)
  let ifi = v(if_ip) - v(if_in)
  let ifq = v(if_qp) - v(if_qn)
  wrdata iip3_{$phase}.txt emf pin ifi ifq
  rusage time
end
.endc
