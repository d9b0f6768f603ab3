lo_mismatch : LO buffer pulse widths, overlaps and power, one sample
* ============================================================================
* lo_mismatch.sp : LO buffer pulse-width matching and overlap
* ============================================================================
* The mixer with its own LO buffers and switches, so every switch gate is
* loaded as in the receiver. Each device keeps its own mismatch draw. The
* stack is two current sources on rf_n and rf_p and the transimpedance
* stages' virtual grounds are sources at the mixer common mode, so the
* switches sit at their operating point. Pulse widths are taken at vdd/2
* on the buffered gates, averaged over eight LO periods.
.include ../spice/mixer.sp
.include common/surroundings.sp

.param vdd=1.2
.param flo=2.438e9
.param vcm=0.35
.param istack=2.0m
.param isurplus=0.2m

* Supplies and LO
vsup      vdd     0       {vdd}
venable   en      0       {vdd}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={flo}

* LO pin routes
xcl0      lo0     0       cparasitic c=20f
xcl90     lo90    0       cparasitic c=20f
xcl180    lo180   0       cparasitic c=20f
xcl270    lo270   0       cparasitic c=20f

* Gate bus
* The mixer's schematic has no wire loads, since the drawn core's
* extraction carries them. Each buffered phase drives the gate-bus wiring
* of the drawn core: 44.5 fF a phase in its merged extraction.
xcw0      xmix.g0   0     cparasitic c=44.5f
xcw90     xmix.g90  0     cparasitic c=44.5f
xcw180    xmix.g180 0     cparasitic c=44.5f
xcw270    xmix.g270 0     cparasitic c=44.5f

* Stack stand-in
* P_CS sources the stack current and its surplus into rf_n, N_CG sinks the
* stack current from rf_p; each node carries about 0.15 pF of drain and
* wire. At ss_cold the upper quad cannot carry the ideal 2.2 mA and rf_n
* rises above the supply, so the stand-in excursions count at tt and
* ff_hot only; the pulse widths are unaffected.
vstack    stack   0       {vdd}
ipcs      stack   rf_n    {istack+isurplus}
incg      rf_p    0       {istack}
crfn      rf_n    0       150f
crfp      rf_p    0       150f

* Virtual grounds
vmip      mix_ip  0       {vcm}
vmin      mix_in  0       {vcm}
vmqp      mix_qp  0       {vcm}
vmqn      mix_qn  0       {vcm}

xmix rf_p rf_n lo0 lo90 lo180 lo270 en mix_ip mix_in mix_qp mix_qn vdd 0 mixer

.control
set numdgt=8
save v(vdd) v(xmix.g0) v(xmix.g90) v(xmix.g180) v(xmix.g270) v(rf_n) v(rf_p) i(vsup)
tran 2p 7.8n 0 2p
let tlo = 1/2.438e9
let th = v(vdd)[0]/2
let nper = 8
* Window of eight periods after ten of settling
let tw0 = 10*tlo
let tw1 = tw0 + nper*tlo
* Buffer supply power over the window
let isup = 0
meas tran isup avg i(vsup) from=$&tw0 to=$&tw1
if isup ge 0
  echo "lo_mismatch: no supply current"
  quit 1
end
let lo_buffer_mw = -1e3*v(vdd)[0]*isup
* Pulse width of each phase
* Each pulse is taken from its own rise at vdd/2 to the next fall, from
* the first rise after tw0, so the buffers' delay, which grows at the slow
* corner, does not matter.
foreach phase 0 90 180 270
  let acc = 0
  let n = 1
  while n le nper
    let tr = -1
    let tf = -1
    meas tran tr when v(xmix.g$phase)=$&th rise=$&n td=$&tw0
    meas tran tf when v(xmix.g$phase)=$&th fall=1 td=$&tr
    if tr le 0 or tf le tr
      echo "lo_mismatch: no pulse on phase $phase"
      quit 1
    end
    let acc = acc + tf - tr
    let n = n + 1
  end
  let pw$phase = acc/nper
end
* Overlap at each crossing
* From each rise of a phase, its next fall less the following phase's
* next rise, both at vdd/2: positive is make before break. The level at
* which the falling gate meets the rising one is found too.
foreach phase 0 90 180 270
  if $phase eq 0
    set other = 90
  end
  if $phase eq 90
    set other = 180
  end
  if $phase eq 180
    set other = 270
  end
  if $phase eq 270
    set other = 0
  end
  let acc = 0
  let vacc = 0
  let n = 1
  while n le nper
    let tn = -1
    let tf = -1
    let tr = -1
    let vx = -1
    meas tran tn when v(xmix.g$phase)=$&th rise=$&n td=$&tw0
    meas tran tf when v(xmix.g$phase)=$&th fall=1 td=$&tn
    meas tran tr when v(xmix.g$other)=$&th rise=1 td=$&tn
    meas tran vx find v(xmix.g$phase) when v(xmix.g$phase)=v(xmix.g$other) fall=1 td=$&tn
    if tn le 0 or tf le 0 or tr le 0 or vx le 0
      echo "lo_mismatch: no crossing from phase $phase"
      quit 1
    end
    let acc = acc + tf - tr
    let vacc = vacc + vx
    let n = n + 1
  end
  let ov$phase = acc/nper
  let vx$phase = vacc/nper
end
* rf_n rise and rf_p dip over the window
let rfn_max = 0
let rfn_avg = 0
let rfp_min = 0
let rfp_avg = 0
meas tran rfn_max max v(rf_n) from=$&tw0 to=$&tw1
meas tran rfn_avg avg v(rf_n) from=$&tw0 to=$&tw1
meas tran rfp_min min v(rf_p) from=$&tw0 to=$&tw1
meas tran rfp_avg avg v(rf_p) from=$&tw0 to=$&tw1
let pulse_0_ps = 1e12*pw0
let pulse_90_ps = 1e12*pw90
let pulse_180_ps = 1e12*pw180
let pulse_270_ps = 1e12*pw270
let pulse_diff_0_180_ps = 1e12*(pw0 - pw180)
let pulse_diff_90_270_ps = 1e12*(pw90 - pw270)
let overlap_0_90_ps = 1e12*ov0
let overlap_90_180_ps = 1e12*ov90
let overlap_180_270_ps = 1e12*ov180
let overlap_270_0_ps = 1e12*ov270
let cross_0_90_v = vx0
let cross_90_180_v = vx90
let cross_180_270_v = vx180
let cross_270_0_v = vx270
let rf_n_rise_standin_mv = 1e3*(rfn_max - rfn_avg)
let rf_p_dip_standin_mv = 1e3*(rfp_avg - rfp_min)
print pulse_0_ps pulse_90_ps pulse_180_ps pulse_270_ps
print pulse_diff_0_180_ps pulse_diff_90_270_ps
print overlap_0_90_ps overlap_90_180_ps overlap_180_270_ps overlap_270_0_ps
print cross_0_90_v cross_90_180_v cross_180_270_v cross_270_0_v
print rf_n_rise_standin_mv rf_p_dip_standin_mv lo_buffer_mw
rusage cputime
.endc
