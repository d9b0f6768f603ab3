* ==============================================================
* comparator.sp : filtered StrongARM offset comparator
* ==============================================================
.subckt comparator inp inn clk clk_en out vdd vss

* Ripple filter, three sections a side
* Three short sections take the LO ripple down as the cube of frequency,
* so each needs only about 1 ns and a step settles within half a clock
* period. The first resistor keeps the capacitors off the transimpedance
* stage, whose output rises to about 450 ohm near 50 MHz; the low
* impedance behind it keeps gp close to the pins while the input gates
* draw their kick charge and tunnel current.
XRP1   inp   fp1   vss rppd w=2u   l=19.3u  b=0 $ 2.5 kohm, isolates the stage
XCP1   fp1   vss   cap_cmim w=16u  l=16u        $ 0.4 pF, 1 ns
XRP2   fp1   fp2   vss rppd w=2u   l=11.48u b=0 $ 1.5 kohm
XCP2   fp2   vss   cap_cmim w=14u  l=14u        $ 0.3 pF, 0.45 ns
XRP3   fp2   gp    vss rppd w=2u   l=7.56u  b=0 $ 1 kohm
XCP3   gp    vss   cap_cmim w=14u  l=14u        $ 0.3 pF plus the input gate
XRN1   inn   fn1   vss rppd w=2u   l=19.3u  b=0
XCN1   fn1   vss   cap_cmim w=16u  l=16u
XRN2   fn1   fn2   vss rppd w=2u   l=11.48u b=0
XCN2   fn2   vss   cap_cmim w=14u  l=14u
XRN3   fn2   gn    vss rppd w=2u   l=7.56u  b=0
XCN3   gn    vss   cap_cmim w=14u  l=14u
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
* The tail is deliberately weak and the pair wide. Nearer weak inversion
* the pair gains more before the cross pairs switch, so their mismatch is
* divided down; at 20/2 the pair lost that gain at ff_hot, where the tail
* runs strongest and |Vtp| is lowest. A weaker tail or larger cross pairs
* divide more but resolve too slowly at ss_cold for the offset search,
* which reads the decision 10 ns after the strobe.
XMT    tail  strb  vdd   vdd sg13_lv_pmos w=1u   l=0.5u  as=0 ad=0      $ current-limiting tail
XMIP   xp    gp    tail  vdd sg13_lv_pmos w=40u  l=1u    ng=8 as=0 ad=0 $ 40 um2 a side, W/L 40
XMIN   xn    gn    tail  vdd sg13_lv_pmos w=40u  l=1u    ng=8 as=0 ad=0
XMCP   op    on    xp    vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 as=0 ad=0 $ 3 um2, small for a fast regeneration
XMCN   on    op    xn    vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 as=0 ad=0
XMLP   op    on    vss   vss sg13_lv_nmos w=4u   l=1u    ng=2 as=0 ad=0 $ 4 um2, the same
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
