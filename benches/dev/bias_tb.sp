bias development bench
* Operating point, supply sweep, wake from enable and start-up from zero
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.temp 27
.include ../../spice/bias.sp

* supply and enable
vdd  vdd  0 {vdd}
ven  en   0 pwl(0 0 100n 0 100.1n {vdd})

xb   en vb_cg vb_p vcm r1 r2 r3 r4 r5 vdd 0 bias

* consumer diodes through ammeters
v1   r1   a1  0
v2   r2   a2  0
v3   r3   a3  0
v4   r4   a4  0
xl1  a1   a1  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl2  a2   a2  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl3  a3   a3  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl4  a4   a4  0  0 sg13_lv_nmos w=2u l=1u ng=1
v5   r5   a5  0
xl5  a5   a5  0  0 sg13_lv_nmos w=2u l=1u ng=1

* N_CG and P_CS copies as the gate loads
xncg dcg  vb_cg scg 0   sg13_lv_nmos w=96u  l=0.13u ng=24
rpad scg  0     10.7
vcg  dcg0 0     0.37
vicg dcg0 dcg   0
xpcs dcs  vb_p  vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40
vcs  dcs  0     0.43

.control
* disabled: references off, vb_cg at vss, vb_p at vdd
alter ven dc=0
op
let ioff = -i(vdd) - i(vcs)
print v(vb_cg) v(vb_p) v(vcm) i(v1) ioff

* operating point with enable high
alter ven dc=1.2
op
print v(vb_cg) v(vb_p) v(vcm) v(xb.ng) v(xb.pg) v(xb.vbn) v(xb.na) v(xb.st)
let itot = -i(vdd) - i(vcs)
let incg = i(vicg)
let ipcs = i(vcs)
print i(v1) i(v2) i(v3) i(v4) incg ipcs itot
print @n.xb.xmr1.nsg13_lv_nmos[ids] @n.xb.xmr2.nsg13_lv_pmos[ids] @n.xb.xmn1.nsg13_lv_nmos[ids] @n.xb.xms1.nsg13_lv_pmos[ids]

* supply sensitivity
dc vdd 0.96 1.32 0.06
let itot = -i(vdd) - i(vcs)
print v(vb_cg) v(vb_p) v(vcm) i(v1) i(vicg) i(vcs) itot

* wake from enable at 100 ns
alter ven pwl=[ 0 0 100n 0 100.1n 1.2 ]
tran 0.1n 600n
let e1 = abs(i(v1)/i(v1)[length(i(v1))-1] - 1)
let e2 = abs(i(vicg)/i(vicg)[length(i(vicg))-1] - 1)
let e3 = abs(i(vcs)/i(vcs)[length(i(vcs))-1] - 1)
meas tran tw1 when e1=0.02 cross=last
meas tran tw2 when e2=0.02 cross=last
meas tran tw3 when e3=0.02 cross=last
let wake_ns = (max(tw1, max(tw2, tw3)) - 100n)*1e9
print wake_ns
.endc
.end
