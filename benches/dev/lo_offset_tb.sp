IF offset per picosecond of LO pulse-width difference
* ==============================================================
* lo_offset_tb.sp : IF offset per ps of LO pulse width
* ==============================================================
* The receiver of the rx bench, no RF tone, trim at midscale. Three
* runs: the LO as in the surroundings, then lo0 alone and lo90 alone
* widened (tanh threshold lowered by 0.01084: about 2 ps at the pin and
* 3.4 ps at the buffered gate at tt). Pulse widths are read at the
* buffered gates, and the change of each branch's differential IF offset
* is divided by the change of its pulse-width difference: lo0 less lo180
* for I, lo90 less lo270 for Q. Adjacent phases are widened in separate
* runs because their overlaps interact: widening one phase also moves
* the other branch's offset. Run from benches/dev with ngspice -b.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-3
.param vdd=1.2
.temp 27
.include ../../spice/lna.sp
.include ../../spice/mixer.sp
.include ../../spice/core.sp
.include ../../spice/bias.sp
.include ../../spice/if_load.sp
.include ../../spice/trim_dac.sp
.include ../../spice/comparator.sp
.include ../../spice/blixer_analog.sp
.include ../common/surroundings.sp

.param flo=2.438e9
.param lmatch=7.5n
* thresholds of lo0 and lo90; 0.7071068 is the nominal 25% phase
.param th0=0.7071068 th90=0.7071068
.param sharp={2.197/(0.7071*2*3.14159265*flo*30p)}

* Supplies and pins
vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board lmatch={lmatch}
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0

* LO, lo0 and lo90 with their own thresholds
blo0    s0   0  v = {vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time)-{th0})))
blo90   s90  0  v = {vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time-pi/2)-{th90})))
blo180  s180 0  v = {vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time-pi)-0.7071068)))
blo270  s270 0  v = {vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time-3*pi/2)-0.7071068)))
rlo0    s0   lo0   100
rlo90   s90  lo90  100
rlo180  s180 lo180 100
rlo270  s270 lo270 100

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

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set numdgt=8
save v(if_ip) v(if_in) v(if_qp) v(if_qn)
save v(xdut.xcore.xmix.g0) v(xdut.xcore.xmix.g90) v(xdut.xcore.xmix.g180) v(xdut.xcore.xmix.g270)
let tlo = 1/2.438e9
* Offset over 49 periods, pulse widths over 8, from period 122 (50 ns)
let tw0 = 122*tlo
let tw1 = tw0 + 49*tlo
* Bookkeeping in the const plot, made before the first analysis
let oi0 = 0
let oq0 = 0
let di0 = 0
let dq0 = 0
* ngspice's if compares numbers only, so the run names go through strcmp
foreach run base wide0 wide90
  strcmp isbase $run base
  strcmp iswide0 $run wide0
  strcmp iswide90 $run wide90
  if $iswide0 eq 0
    alterparam th0 = 0.6962668
    reset
  end
  if $iswide90 eq 0
    alterparam th0 = 0.7071068
    alterparam th90 = 0.6962668
    reset
  end
  tran 1p 72n 0 5p
  let ofs_i = 0
  let ofs_q = 0
  let ifi = v(if_ip) - v(if_in)
  let ifq = v(if_qp) - v(if_qn)
  meas tran ofs_i avg ifi from=$&tw0 to=$&tw1
  meas tran ofs_q avg ifq from=$&tw0 to=$&tw1
  foreach phase 0 90 180 270
    let t0 = tw0 + ($phase/360 + 0.5)*tlo
    let acc = 0
    let n = 1
    while n le 8
      let w = -1
      meas tran w trig v(xdut.xcore.xmix.g$phase) val=0.6 rise=$&n td=$&t0 targ v(xdut.xcore.xmix.g$phase) val=0.6 fall=$&n td=$&t0
      if w le 0
        echo "lo_offset_tb: no pulse on phase $phase"
        quit 1
      end
      let acc = acc + w
      let n = n + 1
    end
    let pw$phase = acc/8
  end
  let diff_i_ps = 1e12*(pw0 - pw180)
  let diff_q_ps = 1e12*(pw90 - pw270)
  let ofs_i_mv = 1e3*ofs_i
  let ofs_q_mv = 1e3*ofs_q
  echo "run $run"
  print diff_i_ps diff_q_ps ofs_i_mv ofs_q_mv
  if $isbase eq 0
    let const.di0 = diff_i_ps
    let const.dq0 = diff_q_ps
    let const.oi0 = ofs_i_mv
    let const.oq0 = ofs_q_mv
  end
  if $iswide0 eq 0
    let offset_i_mv_per_ps = (ofs_i_mv - const.oi0)/(diff_i_ps - const.di0)
    print offset_i_mv_per_ps
  end
  if $iswide90 eq 0
    let offset_q_mv_per_ps = (ofs_q_mv - const.oq0)/(diff_q_ps - const.dq0)
    print offset_q_mv_per_ps
  end
  rusage cputime
end
.endc
.end
