mute_tb : mute attenuation and release, whole analog top
* ============================================================================
* mute_tb.sp : mute leak of a tone, settling after release
* ============================================================================
* The analog top with the LO running, trims at midscale and rf_mute from a
* bench source. A -50 dBm tone at 2.44 GHz is present throughout. Run it
* twice, with sign=1 and sign=-1: half the difference of the two runs is
* the tone's response alone (the leak through the mute while muted), and
* half their sum is the response with no tone (the release disturbance).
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

.param frf=2.44e9
.param lmatch=7.5n
.param emf=2m                   $ -50 dBm available
.param sign=1
* Release on a falling clock edge, as the logic does after its last decision
.param t_release=281.25n
.param t_stop=500n
.csparam t_stop={t_stop}

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       sin(0 {sign*emf} {frf})
xboard    src pin rf_in   rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
xclk      clk_cal         cal_clock
venable   en_src  0       pwl(0 0 10n 0 10.1n {vdd})
renable   en_src  enable  100
* Mute, half step and comparator clock gate fall together
vmute     mu_src  0       pwl(0 0 10n 0 10.1n {vdd} {t_release} {vdd} {t_release+0.1n} 0)
rmute     mu_src  rf_mute 100
rhalf     mu_src  half_step 100
rclken    mu_src  cmp_clk_en 100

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
set wr_singlescale
set wr_vecnames
save v(src) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_mute)
save v(xdut.xcmp_i.gp) v(xdut.xcmp_i.gn) v(xdut.xcmp_q.gp) v(xdut.xcmp_q.gn)
save v(xdut.xcore.rf_p) v(xdut.xcore.rf_n) v(xdut.vb_p) v(xdut.xcore.xlna.g_cs)
save @n.xdut.xcore.xlna.xmcs.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xmref.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xmref.nsg13_lv_nmos[ids]
save @n.xdut.xload_i.xmb0.nsg13_lv_nmos[ids] @n.xdut.xload_q.xmb0.nsg13_lv_nmos[ids]
tran 5p $&t_stop
let tone = v(src)
let mute = v(rf_mute)
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
let cmpi = v(xdut.xcmp_i.gp) - v(xdut.xcmp_i.gn)
let cmpq = v(xdut.xcmp_q.gp) - v(xdut.xcmp_q.gn)
let rfp = v(xdut.xcore.rf_p)
let rfn = v(xdut.xcore.rf_n)
let gcs = v(xdut.xcore.xlna.g_cs)
let ib_cs = abs(@n.xdut.xcore.xlna.xmcs.nsg13_lv_pmos[ids])
let ib_cg = abs(@n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos[ids])
let ib_dac_i = abs(@n.xdut.xdac_i.xmref.nsg13_lv_nmos[ids])
let ib_dac_q = abs(@n.xdut.xdac_q.xmref.nsg13_lv_nmos[ids])
let ib_load_i = abs(@n.xdut.xload_i.xmb0.nsg13_lv_nmos[ids])
let ib_load_q = abs(@n.xdut.xload_q.xmb0.nsg13_lv_nmos[ids])
wrdata mute_tb.txt tone mute ifi ifq cmpi cmpq rfp rfn gcs ib_cs ib_cg ib_dac_i ib_dac_q ib_load_i ib_load_q
rusage cputime
.endc
.end
