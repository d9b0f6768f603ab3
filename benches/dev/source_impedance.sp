source_impedance : the mixer nodes' source resistance at the IF, LO running
* ============================================================================
* source_impedance.sp : mixer-node source resistance with the LO running
* ============================================================================
* The mixer nodes are held by bench sources at the common mode, with a
* differential step of dv across the I pair. Two runs with dv of each sign
* give the differential source resistance that the LO-commutated RF nodes
* present to a transimpedance stage at low frequency.
.include ../../spice/bias.sp
.include ../common/surroundings.sp

.param vdd=1.2
.param lmatch=7.5n
.param dv=10m

vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
venable   enable  0       {vdd}
vmute     rf_mute 0       0

xcore     rf_in lo0 lo90 lo180 lo270 enable rf_mute vb_cg vb_p
+         mix_ip mix_in mix_qp mix_qn vdd 0 core
xbias     enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd 0 bias
xr1       iref_ifi   iref_ifi   0 0 sg13_lv_nmos w=8u l=1u ng=1
xr2       iref_ifq   iref_ifq   0 0 sg13_lv_nmos w=8u l=1u ng=1
xr3       iref_dac_i iref_dac_i 0 0 sg13_lv_nmos w=12.8u l=6u ng=16
xr4       iref_dac_q iref_dac_q 0 0 sg13_lv_nmos w=12.8u l=6u ng=16
xr5       iref_sb    iref_sb    0 0 sg13_lv_nmos w=8u l=1u ng=1

* Mixer nodes held at the common mode
ecmx      cmx     0       vcm 0 1
vip       cmx     mix_ip  {dv/2}
vin       cmx     mix_in  {-dv/2}
vqp       cmx     mix_qp  0
vqn       cmx     mix_qn  0

.control
let ipos = 0
let ineg = 0
foreach sign 1 -1
  if $sign < 0
    alterparam dv = -10m
    reset
  end
  tran 5p 40n
  let idiff = (i(vin) - i(vip)) / 2
  meas tran imean avg idiff from=20n to=40n
  if $sign > 0
    let const.ipos = imean
  else
    let const.ineg = imean
  end
end
setplot const
let zs_diff = 20m / (ipos - ineg)
print ipos ineg zs_diff
.endc
