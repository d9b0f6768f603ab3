* ==============================================================
* comparator.sp : filtered StrongARM offset comparator
* ==============================================================
.subckt comparator inp inn clk clk_en out vdd vss

* Ripple filter, two sections a side
* The second section is scaled up in impedance so that it loads the first little.
XRP1   inp   fp1   vss rppd w=0.5u l=9.6u  b=0 $ 5 kohm
XCP1   fp1   vss   cap_cmim w=16.2u l=16.2u    $ 0.4 pF, 2 ns
XRP2   fp1   gp    vss rppd w=0.5u l=38.6u b=0 $ 20 kohm
XCP2   gp    vss   cap_cmim w=8.1u l=8.1u      $ 0.1 pF plus the input gate
XRN1   inn   fn1   vss rppd w=0.5u l=9.6u  b=0
XCN1   fn1   vss   cap_cmim w=16.2u l=16.2u
XRN2   fn1   gn    vss rppd w=0.5u l=38.6u b=0
XCN2   gn    vss   cap_cmim w=8.1u l=8.1u
XCW1   inp   vss   cparasitic c=10f
XCW2   inn   vss   cparasitic c=10f

* Clock gate
* strb is low while clk and the enable are both high, so the latch
* evaluates on the rising edge and sits in reset otherwise.
XMEP1  enb   clk_en vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0 $ input inverter
XMEN1  enb   clk_en vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XMEP2  ena   enb   vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XMEN2  ena   enb   vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XMGP1  strb  clk   vdd   vdd sg13_lv_pmos w=2u   l=0.13u as=0 ad=0 $ NAND2 driving tail and resets
XMGP2  strb  ena   vdd   vdd sg13_lv_pmos w=2u   l=0.13u as=0 ad=0
XMGN1  strb  clk   gs    vss sg13_lv_nmos w=2u   l=0.13u as=0 ad=0
XMGN2  gs    ena   vss   vss sg13_lv_nmos w=2u   l=0.13u as=0 ad=0

* StrongARM, PMOS input, bulks to vdd
* The tail is deliberately weak. At low current the input pair integrates
* longer before the cross pairs switch, so their mismatch is divided down.
XMT    tail  strb  vdd   vdd sg13_lv_pmos w=1u   l=0.5u  as=0 ad=0      $ current-limiting tail
XMIP   xp    gp    tail  vdd sg13_lv_pmos w=20u  l=1u    ng=4 as=0 ad=0 $ 20 um2 a side, 0.7 mV sigma
XMIN   xn    gn    tail  vdd sg13_lv_pmos w=20u  l=1u    ng=4 as=0 ad=0
XMCP   op    on    xp    vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 as=0 ad=0 $ 3 um2, about 0.3 mV at the input
XMCN   on    op    xn    vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 as=0 ad=0
XMLP   op    on    vss   vss sg13_lv_nmos w=4u   l=1u    ng=2 as=0 ad=0 $ 4 um2, about 0.3 mV at the input
XMLN   on    op    vss   vss sg13_lv_nmos w=4u   l=1u    ng=2 as=0 ad=0

* Reset to vss, bulks to vss
XMRP   op    strb  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XMRN   on    strb  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XMRXP  xp    strb  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XMRXN  xn    strb  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0

* Output inverters, equal loads
XMOP1  sb    on    vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0 $ on high sets: inp above inn
XMON1  sb    on    vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XMOP2  rb    op    vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XMON2  rb    op    vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0

* NAND SR latch
* Both inputs sit high in reset, so the last decision holds.
XMQP1  q     sb    vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XMQP2  q     qb    vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XMQN1  q     sb    qs    vss sg13_lv_nmos w=1u   l=0.13u as=0 ad=0
XMQN2  qs    qb    vss   vss sg13_lv_nmos w=1u   l=0.13u as=0 ad=0
XMBP1  qb    rb    vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XMBP2  qb    q     vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XMBN1  qb    rb    bs    vss sg13_lv_nmos w=1u   l=0.13u as=0 ad=0
XMBN2  bs    q     vss   vss sg13_lv_nmos w=1u   l=0.13u as=0 ad=0

* Output driver
XMDP   out   qb    vdd   vdd sg13_lv_pmos w=2u   l=0.13u as=0 ad=0
XMDN   out   qb    vss   vss sg13_lv_nmos w=1u   l=0.13u as=0 ad=0
XCW3   out   vss   cparasitic c=10f

.ends comparator
