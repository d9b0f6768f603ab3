LO buffer swing, overlap and power at the switch gates
* ==============================================================
* swing_cfg_tb.sp : LO buffer NAND size sweep
* ==============================================================
* Sizes are set per configuration with alterparam: cwp is the enable
* footer wnen, cwd the LO input NMOS wnlo, cwu the pull-up wplo.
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
set numdgt=5
save v(vdd) v(xmix.g0) v(xmix.g90) i(vrn) i(vrp) i(vsup)
let tlo = 1/2.438e9
let tw0 = 5*tlo
let tw1 = 7*tlo
alterparam vm=0.33
alterparam vrp=0.23
alterparam vrn=0.65
compose cwp values 8u 16u 24u 16u 16u
compose cwd values 12u 12u 12u 16u 16u
compose cwu values 10u 10u 10u 10u 12u
let nc = length(cwp)
let k = 0
while k lt nc
  let a = cwp[k]
  let b = cwd[k]
  let c = cwu[k]
  let ngu = floor(c*1e6/2)
  alterparam mixer wnen=$&a
  alterparam mixer wnlo=$&b
  alterparam mixer wplo=$&c
  reset
  tran 0.5p 2.9n
  let vd = v(vdd)[0]
  let th = vd/2
  let tfull = vd - 0.05
  let gpk = 0
  let iup = 0
  let ilo = 0
  let isup = 0
  let tr = -1
  let tf = -1
  let tr90 = -1
  let tu = -1
  let td = -1
  let vx = -1
  meas tran gpk max v(xmix.g0) from=$&tw0 to=$&tw1
  meas tran iup avg i(vrn) from=$&tw0 to=$&tw1
  meas tran ilo avg i(vrp) from=$&tw0 to=$&tw1
  meas tran isup avg i(vsup) from=$&tw0 to=$&tw1
  meas tran tr when v(xmix.g0)=$&th rise=1 td=$&tw0
  meas tran tf when v(xmix.g0)=$&th fall=1 td=$&tr
  meas tran tr90 when v(xmix.g90)=$&th rise=1 td=$&tr
  meas tran vx find v(xmix.g0) when v(xmix.g0)=v(xmix.g90) fall=1 td=$&tr
  let twide = 0
  if gpk gt tfull
    meas tran tu when v(xmix.g0)=$&tfull rise=1 td=$&tw0
    meas tran td when v(xmix.g0)=$&tfull fall=1 td=$&tu
    let twide = 1e12*(td - tu)
  end
  let ov = 1e12*(tf - tr90)
  let iup_ma = -1e3*iup
  let ilo_ma = 1e3*ilo
  let buf_mw = -1e3*vd*isup
  echo "cfg $&k wnen $&a wnlo $&b wplo $&c peak $&gpk full $&twide ov $&ov cross $&vx up $&iup_ma lo $&ilo_ma mw $&buf_mw"
  let k = k + 1
end
.endc
.end
