bias start-up from a zero state with supply ramps of 1 ns and 10 us
* Two bias instances, each on its own supply ramp, start from every node at
* zero. settle_ns is the time from its supply reaching 90% of vdd until the
* last of its seven currents stays within 2% of the value at the end of the run.
.param vdd=1.2
.include ../spice/bias.sp
.include ../spice/if_load.sp

* ==============================================================
* Supplies, enable tied to each supply
* ==============================================================
vdd1  vdd1  0  pwl(0 0 1n {vdd})
vdd2  vdd2  0  pwl(0 0 10u {vdd})

xb1  vdd1 vbcg1 vbp1 vcm1 ra1 rb1 rc1 rd1 re1 vdd1 0 bias
xb2  vdd2 vbcg2 vbp2 vcm2 ra2 rb2 rc2 rd2 re2 vdd2 0 bias

* ==============================================================
* Reference loads: consumer diodes through ammeters
* ==============================================================
via1  ra1  la1  0
vib1  rb1  lb1  0
vic1  rc1  lc1  0
vid1  rd1  ld1  0
xla1  la1  la1  0  0  sg13_lv_nmos w=2u l=1u ng=1
xlb1  lb1  lb1  0  0  sg13_lv_nmos w=2u l=1u ng=1
xlc1  lc1  lc1  0  0  sg13_lv_nmos w=2u l=1u ng=1
xld1  ld1  ld1  0  0  sg13_lv_nmos w=2u l=1u ng=1
vie1  re1  le1  0
xle1  le1  le1  0  0  sg13_lv_nmos w=2u l=1u ng=1

via2  ra2  la2  0
vib2  rb2  lb2  0
vic2  rc2  lc2  0
vid2  rd2  ld2  0
xla2  la2  la2  0  0  sg13_lv_nmos w=2u l=1u ng=1
xlb2  lb2  lb2  0  0  sg13_lv_nmos w=2u l=1u ng=1
xlc2  lc2  lc2  0  0  sg13_lv_nmos w=2u l=1u ng=1
xld2  ld2  ld2  0  0  sg13_lv_nmos w=2u l=1u ng=1
vie2  re2  le2  0
xle2  le2  le2  0  0  sg13_lv_nmos w=2u l=1u ng=1

* ==============================================================
* LNA gate loads and replica current probes
* ==============================================================
* N_CG gate about 0.12 pF, P_CS gate about 0.19 pF
xcg1  vbcg1  0  cap_cmim w=9u  l=9u
xcp1  vbp1   0  cap_cmim w=11u l=11u
xcg2  vbcg2  0  cap_cmim w=9u  l=9u
xcp2  vbp2   0  cap_cmim w=11u l=11u

* One finger of N_CG and of P_CS, each with its drain held at its own gate
* voltage, carries exactly the replica current without loading the gate.
xpn1  dn1  vbcg1  sn1   0     sg13_lv_nmos w=4u l=0.13u ng=1
rpn1  sn1  0      257
ecn1  en1  0      vbcg1 0     1
vpn1  en1  dn1    0
xpp1  dp1  vbp1   vdd1  vdd1  sg13_lv_pmos w=4u l=0.13u ng=1
ecp1  ep1  0      vbp1  0     1
vpp1  dp1  ep1    0

xpn2  dn2  vbcg2  sn2   0     sg13_lv_nmos w=4u l=0.13u ng=1
rpn2  sn2  0      257
ecn2  en2  0      vbcg2 0     1
vpn2  en2  dn2    0
xpp2  dp2  vbp2   vdd2  vdd2  sg13_lv_pmos w=4u l=0.13u ng=1
ecp2  ep2  0      vbp2  0     1
vpp2  dp2  ep2    0

.control
tran 0.1n 11.5u 0 1n uic

* 1 ns ramp
let sup = v(vdd1)/v(vdd1)[length(time)-1]
meas tran t90a when sup=0.9 rise=1
let ea = abs(i(via1)/i(via1)[length(time)-1] - 1)
let eb = abs(i(vib1)/i(vib1)[length(time)-1] - 1)
let ec = abs(i(vic1)/i(vic1)[length(time)-1] - 1)
let ed = abs(i(vid1)/i(vid1)[length(time)-1] - 1)
let ee = abs(i(vpn1)/i(vpn1)[length(time)-1] - 1)
let ef = abs(i(vpp1)/i(vpp1)[length(time)-1] - 1)
let eg = abs(i(vie1)/i(vie1)[length(time)-1] - 1)
meas tran ta1 when ea=0.02 cross=last
meas tran tb1 when eb=0.02 cross=last
meas tran tc1 when ec=0.02 cross=last
meas tran td1 when ed=0.02 cross=last
meas tran te1 when ee=0.02 cross=last
meas tran tf1 when ef=0.02 cross=last
meas tran tg1 when eg=0.02 cross=last
compose tall values $&ta1 $&tb1 $&tc1 $&td1 $&te1 $&tf1 $&tg1
let slate = (vecmax(tall) - t90a)*1e9
let settle_ns = (slate + abs(slate))/2
print settle_ns

* 10 us ramp
let sup = v(vdd2)/v(vdd2)[length(time)-1]
meas tran t90b when sup=0.9 rise=1
let ea = abs(i(via2)/i(via2)[length(time)-1] - 1)
let eb = abs(i(vib2)/i(vib2)[length(time)-1] - 1)
let ec = abs(i(vic2)/i(vic2)[length(time)-1] - 1)
let ed = abs(i(vid2)/i(vid2)[length(time)-1] - 1)
let ee = abs(i(vpn2)/i(vpn2)[length(time)-1] - 1)
let ef = abs(i(vpp2)/i(vpp2)[length(time)-1] - 1)
let eg = abs(i(vie2)/i(vie2)[length(time)-1] - 1)
meas tran ta2 when ea=0.02 cross=last
meas tran tb2 when eb=0.02 cross=last
meas tran tc2 when ec=0.02 cross=last
meas tran td2 when ed=0.02 cross=last
meas tran te2 when ee=0.02 cross=last
meas tran tf2 when ef=0.02 cross=last
meas tran tg2 when eg=0.02 cross=last
compose tall values $&ta2 $&tb2 $&tc2 $&td2 $&te2 $&tf2 $&tg2
let slate = (vecmax(tall) - t90b)*1e9
let settle_ns = (slate + abs(slate))/2
print settle_ns
.endc
.end
