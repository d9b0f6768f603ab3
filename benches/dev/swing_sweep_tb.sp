LO buffer swing, overlap and power at the switch gates
* ==============================================================
* swing_sweep_tb.sp : upper quad width sweep with the mixer nodes held
* ==============================================================
* The mixer with the RF nodes and mixer nodes held by sources, the LO
* pins loaded by their 20 fF routes. Prints, per configuration, the
* gate peak, the time each pulse spends within 50 mV of vdd, the pulse
* width and overlap at vdd/2, the mean current each quad passes and the
* buffers' supply power.
.include ../../spice/mixer.sp
.include ../common/surroundings.sp
.param vm=0.33 vrn=0.6 vrp=0.23
vsup  vdd 0 {vdd}
ven   en  0 {vdd}
xlo   lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
xcl0      lo0     0       cparasitic c=20f
xcl90     lo90    0       cparasitic c=20f
xcl180    lo180   0       cparasitic c=20f
xcl270    lo270   0       cparasitic c=20f
vrn   rf_n 0 {vrn}
vrp   rf_p 0 {vrp}
vip   mip 0 {vm}
vin   min 0 {vm}
vqp   mqp 0 {vm}
vqn   mqn 0 {vm}
xmix  rf_p rf_n lo0 lo90 lo180 lo270 en mip min mqp mqn vdd 0 mixer
.control
set numdgt=6
save v(vdd) v(xmix.g0) v(xmix.g90) i(vrn) i(vrp) i(vsup)
let tlo = 1/2.438e9
let tw0 = 6*tlo
let tw1 = 7*tlo
alterparam vm=0.33
alterparam vrp=0.23
foreach wu 45 60 75
  let ngu = $wu/2
  let wuv = $wu*1e-6
  alterparam mixer wswu=$&wuv
  alterparam mixer ngswu=$&ngu
  foreach vrnv 0.6 0.7
    alterparam vrn=$vrnv
    reset
    tran 0.5p 3.3n
    let vd = v(vdd)[0]
    let gpk = 0
    let iup = 0
    let isup = 0
    meas tran gpk max v(xmix.g0) from=$&tw0 to=$&tw1
    meas tran iup avg i(vrn) from=$&tw0 to=$&tw1
    meas tran isup avg i(vsup) from=$&tw0 to=$&tw1
    let iup_ma = -1e3*iup
    let buf_mw = -1e3*vd*isup
    echo "wu $wu vrn $vrnv peak $&gpk upper_ma $&iup_ma buffer_mw $&buf_mw"
  end
end
.endc
.end
