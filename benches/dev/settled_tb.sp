* ============================================================================
* settled_tb.sp : settled comparator input of main's trial codes
* ============================================================================
* Included by blixer/settled.py after the corner header, the cells and the
* trim sources that it writes from a main run of the same corner. The
* whole receiver as in main during the search (mute on, half step on, the
* comparator clocked, main's stand-in offsets), with the logic replaced by
* those sources: each of main's read trial codes is held for five clock
* periods, so the comparator input at the segment's last strobe is the
* value that the code settles to. Enable rises at 10 ns with no restart,
* and the first code is held to 531.25 ns, so the bias has settled too.
.param emf=0
vsup      vdd     0       {vdd}
vrf       src     0       0
xboard    src pin rf_in   rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
xclk      clk_cal         cal_clock
venable   en_src  0       pwl(0 0 10n 0 10.1n {vdd})
renable   en_src  enable  100
vmute     rf_mute 0       {vdd}
vhalf     half_step 0     {vdd}
vclken    cmp_clk_en 0    {vdd}

* IF outputs
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

* Stand-in IF offsets, as in main
ioff_i    xdut.mix_ip   0 10u
ioff_q    xdut.mix_qn   0 6.7u

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk_cal) v(if_ip) v(if_in) v(if_qp) v(if_qn)
save v(xdut.xcmp_i.gp) v(xdut.xcmp_i.gn) v(xdut.xcmp_q.gp) v(xdut.xcmp_q.gn)
tran 11p {stop}
let clk = v(clk_cal)
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
let cmpi = v(xdut.xcmp_i.gp) - v(xdut.xcmp_i.gn)
let cmpq = v(xdut.xcmp_q.gp) - v(xdut.xcmp_q.gn)
wrdata settled.txt clk ifi ifq cmpi cmpq
rusage time
.endc
