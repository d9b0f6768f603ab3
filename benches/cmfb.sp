Loop gains of the transimpedance stages and the stack balance, muted and unmuted
* ==============================================================
* cmfb.sp : loop gains of every feedback loop of the IF side
* ==============================================================
* Each loop is broken at a resistor by two current injections, one across
* the resistor and one into the node after it. The two runs are solved for
* the resistor, the load admittance, the forward gain and the driving
* impedance, which give the loop gain at that point:
* T = -A / (1 + Y*(Z + R)).
* Differential and output-CM loops: across XRMP/XRMN (op to outp, on to
* outn), in antiphase and in phase. Stack balance: across P_CS's gate
* resistor XRCS (vb_p to g_cs). Every loop is measured unmuted, then with
* the LNA's mute pin high and the bench's capacitive shunt in place.
.param vdd=1.2
.include ../spice/bias.sp
.include ../spice/if_load.sp
.include ../spice/stack_balance.sp
.include ../spice/lna.sp
.include common/surroundings.sp

* ==============================================================
* Supply, bias, LNA, the two stages and the stack balance
* ==============================================================
vsup  vdd  0  {vdd}
xb    vdd vb_cg vb_p vcm ri rq rdi rdq rsb vdd 0 bias
xlna  rf_in rf_p rf_n vb_cg vb_p mute vdd 0 lna
xli   mip min oip oin vcm ri vdd vdd 0 if_load
xlq   mqp mqn oqp oqn vcm rq vdd vdd 0 if_load
xsb   mip min mqp mqn vcm vb_p rsb vdd vdd 0 stack_balance

* DAC reference inputs
xdi   rdi  rdi  0  0  sg13_lv_nmos w=2u l=1u ng=1
xdq   rdq  rdq  0  0  sg13_lv_nmos w=2u l=1u ng=1

* RF port and mute pin
vrf   src  0  0
xbd   src  pin  rf_in  rf_board lmatch=7.5n
vmsel msel 0  0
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
cmpad rf_in 0    1f
cmrf  rf_p  rf_n 1f

* IF pin loads
clip  oip 0   1p
clin  oin 0   1p
clqp  oqp 0   1p
clqn  oqn 0   1p

* ==============================================================
* Injections
* ==============================================================
* differential
ivip  xli.op  oip  dc 0 ac 0
ivin  xli.on  oin  dc 0 ac 0 180
igip  0       oip  dc 0 ac 0
igin  0       oin  dc 0 ac 0 180
ivqp  xlq.op  oqp  dc 0 ac 0
ivqn  xlq.on  oqn  dc 0 ac 0 180
igqp  0       oqp  dc 0 ac 0
igqn  0       oqn  dc 0 ac 0 180

* output common mode
icip  xli.op  oip  dc 0 ac 0
icin  xli.on  oin  dc 0 ac 0
ihip  0       oip  dc 0 ac 0
ihin  0       oin  dc 0 ac 0
icqp  xlq.op  oqp  dc 0 ac 0
icqn  xlq.on  oqn  dc 0 ac 0
ihqp  0       oqp  dc 0 ac 0
ihqn  0       oqn  dc 0 ac 0

* stack balance, at P_CS's gate
isbv  vb_p    xlna.g_cs  dc 0 ac 0
isbg  0       xlna.g_cs  dc 0 ac 0

.control
* unmuted operating point
op
let vb_p_unmuted = v(vb_p)
let mixer_cm_unmuted = (v(mip) + v(min) + v(mqp) + v(mqn))/4 - v(vcm)
print vb_p_unmuted mixer_cm_unmuted
* differential (ac1, ac2)
alter @ivip[acmag]=1
alter @ivin[acmag]=1
alter @ivqp[acmag]=1
alter @ivqn[acmag]=1
ac dec 20 1e3 1e10
alter @ivip[acmag]=0
alter @ivin[acmag]=0
alter @ivqp[acmag]=0
alter @ivqn[acmag]=0
alter @igip[acmag]=1
alter @igin[acmag]=1
alter @igqp[acmag]=1
alter @igqn[acmag]=1
ac dec 20 1e3 1e10
alter @igip[acmag]=0
alter @igin[acmag]=0
alter @igqp[acmag]=0
alter @igqn[acmag]=0

* output common mode (ac3, ac4)
alter @icip[acmag]=1
alter @icin[acmag]=1
alter @icqp[acmag]=1
alter @icqn[acmag]=1
ac dec 20 1e3 1e10
alter @icip[acmag]=0
alter @icin[acmag]=0
alter @icqp[acmag]=0
alter @icqn[acmag]=0
alter @ihip[acmag]=1
alter @ihin[acmag]=1
alter @ihqp[acmag]=1
alter @ihqn[acmag]=1
ac dec 20 1e3 1e10
alter @ihip[acmag]=0
alter @ihin[acmag]=0
alter @ihqp[acmag]=0
alter @ihqn[acmag]=0

* stack balance (ac5, ac6)
alter @isbv[acmag]=1
ac dec 20 1e3 1e10
alter @isbv[acmag]=0
alter @isbg[acmag]=1
ac dec 20 1e3 1e10
alter @isbg[acmag]=0

* muted operating point
alter vmsel dc=1
alter cmpad c=5p
alter cmrf c=2p
op
let vb_p_muted = v(vb_p)
let mixer_cm_muted = (v(mip) + v(min) + v(mqp) + v(mqn))/4 - v(vcm)
print vb_p_muted mixer_cm_muted
* differential (ac7, ac8)
alter @ivip[acmag]=1
alter @ivin[acmag]=1
alter @ivqp[acmag]=1
alter @ivqn[acmag]=1
ac dec 20 1e3 1e10
alter @ivip[acmag]=0
alter @ivin[acmag]=0
alter @ivqp[acmag]=0
alter @ivqn[acmag]=0
alter @igip[acmag]=1
alter @igin[acmag]=1
alter @igqp[acmag]=1
alter @igqn[acmag]=1
ac dec 20 1e3 1e10
alter @igip[acmag]=0
alter @igin[acmag]=0
alter @igqp[acmag]=0
alter @igqn[acmag]=0

* output common mode (ac9, ac10)
alter @icip[acmag]=1
alter @icin[acmag]=1
alter @icqp[acmag]=1
alter @icqn[acmag]=1
ac dec 20 1e3 1e10
alter @icip[acmag]=0
alter @icin[acmag]=0
alter @icqp[acmag]=0
alter @icqn[acmag]=0
alter @ihip[acmag]=1
alter @ihin[acmag]=1
alter @ihqp[acmag]=1
alter @ihqn[acmag]=1
ac dec 20 1e3 1e10
alter @ihip[acmag]=0
alter @ihin[acmag]=0
alter @ihqp[acmag]=0
alter @ihqn[acmag]=0

* stack balance (ac11, ac12)
alter @isbv[acmag]=1
ac dec 20 1e3 1e10
alter @isbv[acmag]=0
alter @isbg[acmag]=1
ac dec 20 1e3 1e10
alter @isbg[acmag]=0

* loop gains, phase taken into (-180, 180] since cph may start a turn off
* differential I, unmuted
setplot ac1
let u1 = v(oip)
let s1 = v(xli.op)
let u2 = ac2.v(oip)
let s2 = ac2.v(xli.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t1  = -a/(1 + y*(z + 1/g))
let t1db = db(t1)
let t1ph = cph(t1)*180/pi
meas ac fu1 when t1db=0 fall=1
meas ac ph1 find t1ph at=fu1
let pmw = 180 + ph1
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu1/1e6
let dc_loop_gain_db = t1db[0]
echo "loop: differential I, unmuted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* differential Q, unmuted
setplot ac1
let u1 = v(oqp)
let s1 = v(xlq.op)
let u2 = ac2.v(oqp)
let s2 = ac2.v(xlq.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t2  = -a/(1 + y*(z + 1/g))
let t2db = db(t2)
let t2ph = cph(t2)*180/pi
meas ac fu2 when t2db=0 fall=1
meas ac ph2 find t2ph at=fu2
let pmw = 180 + ph2
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu2/1e6
let dc_loop_gain_db = t2db[0]
echo "loop: differential Q, unmuted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* output CM I, unmuted
setplot ac3
let u1 = v(oip)
let s1 = v(xli.op)
let u2 = ac4.v(oip)
let s2 = ac4.v(xli.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t3  = -a/(1 + y*(z + 1/g))
let t3db = db(t3)
let t3ph = cph(t3)*180/pi
meas ac fu3 when t3db=0 fall=1
meas ac ph3 find t3ph at=fu3
let pmw = 180 + ph3
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu3/1e6
let dc_loop_gain_db = t3db[0]
echo "loop: output CM I, unmuted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* output CM Q, unmuted
setplot ac3
let u1 = v(oqp)
let s1 = v(xlq.op)
let u2 = ac4.v(oqp)
let s2 = ac4.v(xlq.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t4  = -a/(1 + y*(z + 1/g))
let t4db = db(t4)
let t4ph = cph(t4)*180/pi
meas ac fu4 when t4db=0 fall=1
meas ac ph4 find t4ph at=fu4
let pmw = 180 + ph4
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu4/1e6
let dc_loop_gain_db = t4db[0]
echo "loop: output CM Q, unmuted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* stack balance, unmuted
setplot ac5
let u1 = v(xlna.g_cs)
let s1 = v(vb_p)
let u2 = ac6.v(xlna.g_cs)
let s2 = ac6.v(vb_p)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t5  = -a/(1 + y*(z + 1/g))
let t5db = db(t5)
let t5ph = cph(t5)*180/pi
meas ac fu5 when t5db=0 fall=1
meas ac ph5 find t5ph at=fu5
let pmw = 180 + ph5
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu5/1e6
let dc_loop_gain_db = t5db[0]
echo "loop: stack balance, unmuted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* differential I, muted
setplot ac7
let u1 = v(oip)
let s1 = v(xli.op)
let u2 = ac8.v(oip)
let s2 = ac8.v(xli.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t6  = -a/(1 + y*(z + 1/g))
let t6db = db(t6)
let t6ph = cph(t6)*180/pi
meas ac fu6 when t6db=0 fall=1
meas ac ph6 find t6ph at=fu6
let pmw = 180 + ph6
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu6/1e6
let dc_loop_gain_db = t6db[0]
echo "loop: differential I, muted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* differential Q, muted
setplot ac7
let u1 = v(oqp)
let s1 = v(xlq.op)
let u2 = ac8.v(oqp)
let s2 = ac8.v(xlq.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t7  = -a/(1 + y*(z + 1/g))
let t7db = db(t7)
let t7ph = cph(t7)*180/pi
meas ac fu7 when t7db=0 fall=1
meas ac ph7 find t7ph at=fu7
let pmw = 180 + ph7
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu7/1e6
let dc_loop_gain_db = t7db[0]
echo "loop: differential Q, muted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* output CM I, muted
setplot ac9
let u1 = v(oip)
let s1 = v(xli.op)
let u2 = ac10.v(oip)
let s2 = ac10.v(xli.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t8  = -a/(1 + y*(z + 1/g))
let t8db = db(t8)
let t8ph = cph(t8)*180/pi
meas ac fu8 when t8db=0 fall=1
meas ac ph8 find t8ph at=fu8
let pmw = 180 + ph8
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu8/1e6
let dc_loop_gain_db = t8db[0]
echo "loop: output CM I, muted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* output CM Q, muted
setplot ac9
let u1 = v(oqp)
let s1 = v(xlq.op)
let u2 = ac10.v(oqp)
let s2 = ac10.v(xlq.op)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t9  = -a/(1 + y*(z + 1/g))
let t9db = db(t9)
let t9ph = cph(t9)*180/pi
meas ac fu9 when t9db=0 fall=1
meas ac ph9 find t9ph at=fu9
let pmw = 180 + ph9
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu9/1e6
let dc_loop_gain_db = t9db[0]
echo "loop: output CM Q, muted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db

* stack balance, muted
setplot ac11
let u1 = v(xlna.g_cs)
let s1 = v(vb_p)
let u2 = ac12.v(xlna.g_cs)
let s2 = ac12.v(vb_p)
let d1 = s1 - u1
let d2 = s2 - u2
let g  = (u2 - u1)/(d2*u1 - u2*d1)
let y  = (1 + g*d1)/u1
let p1 = -1 - g*d1
let p2 = -g*d2
let a  = (s1*p2 - s2*p1)/(u1*p2 - u2*p1)
let z  = (s1 - a*u1)/p1
let t10  = -a/(1 + y*(z + 1/g))
let t10db = db(t10)
let t10ph = cph(t10)*180/pi
meas ac fu10 when t10db=0 fall=1
meas ac ph10 find t10ph at=fu10
let pmw = 180 + ph10
let phase_margin_deg = pmw - 360*floor((pmw + 180)/360)
let unity_gain_mhz = fu10/1e6
let dc_loop_gain_db = t10db[0]
echo "loop: stack balance, muted"
print phase_margin_deg
print unity_gain_mhz
print dc_loop_gain_db
.endc
.end
