trim step development bench: reference, one IF stage and its DAC
* ==============================================================
* dac_step_tb.sp : trim step at the IF pins, DC
* ==============================================================
.param vdd=1.2

* Supply and controls
vsup   vdd     0       {vdd}
ven    enable  0       {vdd}
vhalf  half    0       0
vc4    code4   0       {vdd}
vc3    code3   0       0
vc2    code2   0       0
vc1    code1   0       0
vc0    code0   0       0

* Mixer-node source resistance
* Noiseless 691 ohm a node to a point held at vcm, as in the offset search.
rzsp   mixp    common  691 noisy=0
rzsn   mixn    common  691 noisy=0
vcommon common 0       0.35

xb     enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd 0 bias
xif    mixp mixn outp outn vcm iref_ifi enable vdd 0 if_load
xdac   code4 code3 code2 code1 code0 half mixn mixp iref_dac_i vdd 0 trim_dac

* Other references into diode loads
xlq    iref_ifq   iref_ifq   0 0 sg13_lv_nmos w=3u l=2u ng=1
xldq   iref_dac_q iref_dac_q 0 0 sg13_lv_nmos w=6.4u l=6u ng=8
xlsb   iref_sb    iref_sb    0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set noaskquit

* Bookkeeping in the const plot
let vhigh = @vsup[dc]
let vc = 0
let base = 0
let step = 0
let v16 = 0
let vrd16 = 0
op
let const.vc = v(vcm)
alter vcommon dc = $&vc
op
let const.base = v(outp) - v(outn)
let vrd = v(xb.vrd)
let xi = v(xb.xi)
let pg_v = v(vdd) - v(xb.pg)
let iref = @n.xdac.xmref.nsg13_lv_nmos[ids]
let isup = -i(vsup)
print vrd xi pg_v iref isup
alter vc0 dc = $&vhigh
op
let const.step = v(outp) - v(outn) - base
print step

* Sink headroom, vds - vdsat at code 31
alter vc3 dc = $&vhigh
alter vc2 dc = $&vhigh
alter vc1 dc = $&vhigh
op
let m4 = @n.xdac.xms4.nsg13_lv_nmos[vds] - @n.xdac.xms4.nsg13_lv_nmos[vdss]
let m0 = @n.xdac.xms0.nsg13_lv_nmos[vds] - @n.xdac.xms0.nsg13_lv_nmos[vdss]
let mc = @n.xb.xmci.nsg13_lv_pmos[vds] - @n.xb.xmci.nsg13_lv_pmos[vdss]
let mp = @n.xb.xmpi.nsg13_lv_pmos[vds] - @n.xb.xmpi.nsg13_lv_pmos[vdss]
let vsink = v(iref_dac_i)
print m4 m0 mc mp vsink

* Supply sensitivity, code 16 and 17
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
dc vsup 1.08 1.32 0.12
let const.v16 = v(outp) - v(outn)
let const.vrd16 = v(xb.vrd)
alter vc0 dc = $&vhigh
dc vsup 1.08 1.32 0.12
let step_vdd = v(outp) - v(outn) - const.v16
let vrd_vdd = const.vrd16
print vrd_vdd step_vdd
alter vc3 dc = $&vhigh
alter vc2 dc = $&vhigh
alter vc1 dc = $&vhigh

* Wake from enable
alter ven pulse = [ 0 $&vhigh 20n 100p 100p 1 2 ]
tran 0.2n 800n
let idac = -i(vsup)
let fin = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
let vd = v(outp) - v(outn)
let err = abs(vd - fin) / const.step
meas tran t_wake when err = 0.1 fall = last
let ipass = v(xb.xi)
meas tran xi_max max ipass from=100n to=800n
meas tran xi_end avg ipass from=700n to=800n
let overshoot_mv = 1000 * (xi_max - xi_end)
print fin overshoot_mv
.endc
.end
