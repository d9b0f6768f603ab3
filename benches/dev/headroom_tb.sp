headroom : stack currents and bias nodes with the LO running
* ============================================================================
* headroom_tb.sp : stack currents and bias nodes, LO running
* ============================================================================
.include ../../spice/blixer_analog.sp
.include ../common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       0
xboard    src pin rf_in   rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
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
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.control
save v(vdd) i(vsup) v(xdut.vcm) v(xdut.vb_p) v(xdut.vb_cg) v(xdut.xbias.gt)
save v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn)
save v(xdut.xcore.rf_p) v(xdut.xcore.rf_n) v(rf_in) v(xdut.xbal.x)
save @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vth] @n.xdut.xcore.xmix_xs5.nsg13_lv_nmos[vth]
save @n.xdut.xcore.xmix_xs5.nsg13_lv_nmos[vgt]
save @n.xdut.xbal.xmo.nsg13_lv_nmos[ids] @n.xdut.xbias.xmf2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmr2.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmvb.nsg13_lv_nmos[ids] @n.xdut.xbias.xmvb.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmr1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
tran 7p 60n
let mixcm = (v(xdut.mix_ip)+v(xdut.mix_in)+v(xdut.mix_qp)+v(xdut.mix_qn))/4
let ifcm = (v(if_ip)+v(if_in)+v(if_qp)+v(if_qn))/4
let icg = @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids]
let ics = abs(@n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids])
let isink = @n.xdut.xbal.xmo.nsg13_lv_nmos[ids]
let ifeed = @n.xdut.xbias.xmf2.nsg13_lv_nmos[ids]
let iunit = abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids])
let irep = @n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
let ivb = @n.xdut.xbias.xmvb.nsg13_lv_nmos[ids]
let vdsatvb = @n.xdut.xbias.xmvb.nsg13_lv_nmos[vdss]
let ncgsat = @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vdss]
let pcssat = @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[vdss]
let vthcg = @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vth]
let vthup = @n.xdut.xcore.xmix_xs5.nsg13_lv_nmos[vth]
let psup = -v(vdd)*i(vsup)
meas tran hr_vcm avg v(xdut.vcm) from=30n to=60n
meas tran hr_mixcm avg mixcm from=30n to=60n
meas tran hr_ifcm avg ifcm from=30n to=60n
meas tran hr_rfp avg v(xdut.xcore.rf_p) from=30n to=60n
meas tran hr_rfn avg v(xdut.xcore.rf_n) from=30n to=60n
meas tran hr_rfin avg v(rf_in) from=30n to=60n
meas tran hr_vbp avg v(xdut.vb_p) from=30n to=60n
meas tran hr_vbcg avg v(xdut.vb_cg) from=30n to=60n
meas tran hr_gt avg v(xdut.xbias.gt) from=30n to=60n
meas tran hr_x avg v(xdut.xbal.x) from=30n to=60n
meas tran hr_icg avg icg from=30n to=60n
meas tran hr_ics avg ics from=30n to=60n
meas tran hr_isink avg isink from=30n to=60n
meas tran hr_ifeed avg ifeed from=30n to=60n
meas tran hr_iunit avg iunit from=30n to=60n
meas tran hr_irep avg irep from=30n to=60n
meas tran hr_ivb avg ivb from=30n to=60n
meas tran hr_vdsatvb avg vdsatvb from=30n to=60n
meas tran hr_ncgsat avg ncgsat from=30n to=60n
meas tran hr_pcssat avg pcssat from=30n to=60n
meas tran hr_vthcg avg vthcg from=30n to=60n
meas tran hr_vthup avg vthup from=30n to=60n
meas tran hr_psup avg psup from=30n to=60n
rusage cputime
.endc
.end
