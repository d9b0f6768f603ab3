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
* channel at 2 MHz. From -46 to -40 dBm a tone the product rises within
* 0.7 dB of a cubic's 18 dB, and from -40 to -34 dBm 2.5 to 2.9 dB faster,
* so the tones stay at -40 dBm.
.param level=-40
.param offset1=2e6
.param offset2=4e6
.param step=0
.param phase1={step*45}
.param emf={2*sqrt(0.1*exp(0.2302585*level))}

* Supplies and pins
vsup      vdd     0       {vdd}
vtone1    src     mid     sin(0 {emf} {frf+offset1} 0 0 {phase1})
vtone2    mid     0       sin(0 {emf} {frf+offset2} 0 0 {-phase1})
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

* Eight runs
* Run k turns tone 1 by k 45 degrees and tone 2 back by as much, so a
* product with p in tone 1 and q in tone 2 turns by (p - q) 45 degrees.
* Weighting run k by exp(-j 3 k 45 degrees) keeps 2 f1 - f2 (p - q = 3)
* and nothing of even order, because p - q is odd only when p + q is.
* The second-order content of tone 1 (2 f1 through the LO's second
* harmonic, and its slow transients near DC, which a 2 MHz line in a short
* window cannot be told from) cancels, as do the settling, the offset, the
* fundamentals and the LO ripple. What is left beside the product
* is third order and well away from 2 MHz: 2 f2 - f1 at -8 MHz, and 3 f1
* and 3 f2 at 12 and -18 MHz through the LO's third harmonic, all fitted
* with it.
* The LO starts with every phase high, and the stack balance and the I
* gain settle for about 60 ns after it, so the fit starts at 70 ns, where
* the product's envelope is steady, and runs to 140 ns. Every run steps
* at the 7 ps ceiling on the same time points, so the runs' numerical
* errors cancel as well; a tighter reltol gives each run its own steps and
* leaves a few uV of them on the product. Each run takes about 107 s of
* CPU at tt, about 860 s for the eight.
* The deck is one run, the one that step names, and writes iip3_STEP.txt.
* The iip3 bench (blixer/iip3.py) starts the eight as eight ngspice
* processes at once, so the bench takes about one run's wall time.
.csparam run={step}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(src) v(pin) v(if_ip) v(if_in) v(if_qp) v(if_qn)
tran 7p 140n
let emf = v(src)
let pin = v(pin)
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
wrdata iip3_{$&run}.txt emf pin ifi ifq
rusage time
.endc
