static operating point with the LO held in phase 0
* ==============================================================
* static_tb.sp : stack headroom and balance, LO held
* ==============================================================
.include ../../spice/blixer_analog.sp
.include ../common/surroundings.sp
.param vdd=1.2

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       0
xboard    src pin rf_in   rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad hold=1
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0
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
* DC return between the nodes of phase 0
* The stack current enters mix_in and leaves mix_ip; with the LO running it
* averages out, held still it would push the I stage to its rails.
lreturn   xdut.mix_in ret 1m
rreturn   ret xdut.mix_ip 1m

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.nodeset v(xdut.mix_qp)=0.3 v(xdut.mix_qn)=0.3 v(if_qp)=0.3 v(if_qn)=0.3
.control
op
let vcm = v(xdut.vcm)
let mixcm = (v(xdut.mix_ip)+v(xdut.mix_in)+v(xdut.mix_qp)+v(xdut.mix_qn))/4
let rfp = v(xdut.xcore.rf_p)
let rfn = v(xdut.xcore.rf_n)
let vbp = v(xdut.vb_p)
let vbcg = v(xdut.vb_cg)
let xbal = v(xdut.xbal.x)
let icg_ma = 1e3*@n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos[ids]
let ics_ma = 1e3*abs(@n.xdut.xcore.xlna.xmcs.nsg13_lv_pmos[ids])
let ncg_margin = @n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos[vds] - @n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos[vdss]
let pcs_vds = @n.xdut.xcore.xlna.xmcs.nsg13_lv_pmos[vds]
let pcs_vdss = @n.xdut.xcore.xlna.xmcs.nsg13_lv_pmos[vdss]
let up_vgt = @n.xdut.xcore.xmix.xs5.nsg13_lv_nmos[vgt]
let up_vds = @n.xdut.xcore.xmix.xs5.nsg13_lv_nmos[vds]
let lo_vds = @n.xdut.xcore.xmix.xs1.nsg13_lv_nmos[vds]
let isb_ua = 1e6*@n.xdut.xbal.xmo.nsg13_lv_nmos[ids]
let mb_margin = @n.xdut.xbias.xmvb.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmvb.nsg13_lv_nmos[vdss]
let mb_vdss = @n.xdut.xbias.xmvb.nsg13_lv_nmos[vdss]
let ncg_vdss = @n.xdut.xcore.xlna.xmcg.nsg13_lv_nmos[vdss]
let psupply_mw = -1e3*v(vdd)*i(vsup)
print vcm mixcm rfp rfn vbp vbcg xbal icg_ma ics_ma ncg_margin pcs_vds pcs_vdss up_vgt up_vds lo_vds isb_ua mb_margin mb_vdss ncg_vdss psupply_mw
print v(if_ip) v(if_in) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn) v(xdut.xbias.nd) v(xdut.xbias.gt)
.endc
.end
