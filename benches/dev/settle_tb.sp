stack balance settling after enable
* ==============================================================
* settle_tb.sp : P_CS current after enable, cmfb stand-ins
* ==============================================================
* The cmfb bench's circuit with enable stepping at 20 ns. settle_ns is the
* time from enable until P_CS's current stays within 2% of its value at
* the end of the run; the bias wait is 187 ns.
.param vdd=1.2 muted=0
.include ../../spice/bias.sp
.include ../../spice/if_load.sp
.include ../../spice/stack_balance.sp
.include ../../spice/lna.sp
.include ../common/surroundings.sp

* ==============================================================
* Supply, bias, LNA, the two stages and the stack balance
* ==============================================================
vsup  vdd  0  {vdd}
xb    en vb_cg vb_p vcm ri rq rdi rdq rsb vdd 0 bias
xlna  rf_in rf_p rf_n vb_cg vb_p mute vdd 0 lna
xli   mip min oip oin vcm ri en vdd 0 if_load
xlq   mqp mqn oqp oqn vcm rq en vdd 0 if_load
xsb   mip min mqp mqn vcm vb_p rsb en vdd 0 stack_balance
ven   en   0  pwl(0 0 20n 0 20.1n {vdd})

* DAC reference inputs
xdi   rdi  rdi  0  0  sg13_lv_nmos w=2u l=1u ng=1
xdq   rdq  rdq  0  0  sg13_lv_nmos w=2u l=1u ng=1

* RF port and mute pin
vrf   src  0  0
xbd   src  pin  rf_in  rf_board lmatch=7.5n
vmsel msel 0  {muted}
bmute mute 0  v = {vdd}*v(msel)

* ==============================================================
* Stand-ins: mixer with the LO running, DACs, mute shunt
* ==============================================================
* At the loops' frequencies the running mixer shares each RF node's
* current equally among the four mixer nets and holds the node at their
* mean plus the conducting switch's drop. Each RF node therefore meets a
* controlled source at the nets' mean through a switch resistance, and its
* current is split into the nets in quarters. This passes common mode
* only, as commutation does; the differential source resistance of the
* running mixer, about 820 ohm a node, is a floating 1.64 kohm per stage
* for AC.
bup   rnv  0    v = (v(mip) + v(min) + v(mqp) + v(mqn))/4
vup   rnx  rnv  0
rup   rf_n rnx  50
fup1  0    mip  vup  0.25
fup2  0    min  vup  0.25
fup3  0    mqp  vup  0.25
fup4  0    mqn  vup  0.25
blo   rpv  0    v = (v(mip) + v(min) + v(mqp) + v(mqn))/4
vlo   rpv  rpx  0
rlo   rpx  rf_p 40
flo1  mip  0    vlo  0.25
flo2  min  0    vlo  0.25
flo3  mqp  0    vlo  0.25
flo4  mqn  0    vlo  0.25
rsi   mip  sai  1640
csi   sai  min  1u
rsq   mqp  saq  1640
csq   saq  mqn  1u

* DAC totals, 10 uA a node
idip  mip 0   10u
idin  min 0   10u
idqp  mqp 0   10u
idqn  mqn 0   10u

* Capacitive mute shunt
* Stands in for the capacitive mute under design (a shunt at the pad and a
* capacitor across the RF nodes); 1 fF when unmuted.
cmpad rf_in 0    {1f+muted*5p}
cmrf  rf_p  rf_n {1f+muted*2p}

* IF pin loads
clip  oip 0   1p
clin  oin 0   1p
clqp  oqp 0   1p
clqn  oqn 0   1p

.control
save @n.xlna.xmcs.nsg13_lv_pmos[ids] @n.xlna.xmcg.nsg13_lv_nmos[ids] v(mip) v(min) v(mqp) v(mqn) v(vcm) v(xsb.x) v(vb_p)
tran 0.2n 1.2u 0 1n
let ics = abs(@n.xlna.xmcs.nsg13_lv_pmos[ids])
let icg = abs(@n.xlna.xmcg.nsg13_lv_nmos[ids])
let ecs = abs(ics/ics[length(time)-1] - 1)
let ecg = abs(icg/icg[length(time)-1] - 1)
meas tran tcs when ecs=0.02 cross=last
meas tran tcg when ecg=0.02 cross=last
let settle_pcs_ns = (tcs - 20n)*1e9
let settle_ncg_ns = (tcg - 20n)*1e9
meas tran err_at_wait_pct find ecs at=207n
let err_at_wait_pct = 100*err_at_wait_pct
let icsf = ics[length(time)-1]*1e3
let icgf = icg[length(time)-1]*1e3
let mixcm = (v(mip)+v(min)+v(mqp)+v(mqn))/4 - v(vcm)
let mixcmf = mixcm[length(time)-1]
let mipf = v(mip)[length(time)-1]
let mqpf = v(mqp)[length(time)-1]
print settle_pcs_ns settle_ncg_ns err_at_wait_pct icsf icgf mixcmf mipf mqpf
.endc
.end
