* ============================================================================
* source_impedance.sp : mixer-node source resistance, LO running
* ============================================================================
* Included by the model command after the corner header and the cells.
* The mixer nodes are held by bench sources at vcm with a differential
* step across the I pair; two runs with the step of each sign give the
* resistance that the LO-commutated RF nodes present to a transimpedance
* stage at low frequency. The DACs' references end in their own mirrors'
* diodes; the other references in diodes of the stages' sizes.

.param dv=10m
vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
venable   enable  0       {vdd}
vmute     rf_mute 0       0
xcore     rf_in lo0 lo90 lo180 lo270 enable rf_mute vb_cg vb_p
+         mix_ip mix_in mix_qp mix_qn vdd 0 core
xbias     enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd 0 bias
xr1       iref_ifi   iref_ifi   0 0 sg13_lv_nmos w=3u    l=2u ng=1
xr2       iref_ifq   iref_ifq   0 0 sg13_lv_nmos w=3u    l=2u ng=1
xr3       iref_dac_i iref_dac_i 0 0 sg13_lv_nmos w=6.4u  l=6u ng=8
xr4       iref_dac_q iref_dac_q 0 0 sg13_lv_nmos w=6.4u  l=6u ng=8
xr5       iref_sb    iref_sb    0 0 sg13_lv_nmos w=8u    l=1u ng=1

* Mixer nodes held at the common mode
ecmx      cmx     0       vcm 0 1
vip       cmx     mix_ip  {dv/2}
vin       cmx     mix_in  {-dv/2}
vqp       cmx     mix_qp  0
vqn       cmx     mix_qn  0

.control
set noaskquit
let ipos = 0
let ineg = 0
save i(vip) i(vin)
foreach sign 1 -1
  if $sign < 0
    alterparam dv = -10m
    reset
  end
  tran 7p 40n
  let idiff = (i(vin) - i(vip)) / 2
  meas tran imean avg idiff from=20n to=40n
  if $sign > 0
    let const.ipos = imean
  else
    let const.ineg = imean
  end
  rusage cputime
end
echo "RESULT source_current_pos $&ipos"
echo "RESULT source_current_neg $&ineg"
.endc
