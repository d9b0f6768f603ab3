* ============================================================================
* core_mute.sp : LNA and mixer with the LO running, muted and unmuted
* ============================================================================
* Included by the model command after the corner header and the cells. The
* mixer nodes are held at vcm as in core_running, with no tone at the port.
* Runs 1 and 2: unmuted, then muted. With the kit's mismatch drawn, their
* difference is the DC current that the mute's release moves into each
* branch from the core itself.
* Runs 3 to 10 (steps = 1): a differential step of each sign across the I
* pair, then the Q pair, unmuted, then muted. They give each branch's DC
* source resistance in both states, which sets the IF stages' offset gain.

.param dv=0
.param dq=0
.param mu=0
.param steps=0
.csparam steps={steps}
vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
venable   enable  0       {vdd}
vmute     rf_mute 0       {mu*vdd}
xcore     rf_in lo0 lo90 lo180 lo270 enable rf_mute vb_cg vb_p
+         mix_ip mix_in mix_qp mix_qn vdd 0 core
xbias     enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd 0 bias

* References end in diodes of their loads' sizes
xr1       iref_ifi   iref_ifi   0 0 sg13_lv_nmos w=3u    l=2u ng=1
xr2       iref_ifq   iref_ifq   0 0 sg13_lv_nmos w=3u    l=2u ng=1
xr3       iref_dac_i iref_dac_i 0 0 sg13_lv_nmos w=6.4u  l=6u ng=8
xr4       iref_dac_q iref_dac_q 0 0 sg13_lv_nmos w=6.4u  l=6u ng=8
xr5       iref_sb    iref_sb    0 0 sg13_lv_nmos w=8u    l=1u ng=1

* Mixer nodes held at the common mode
ecmx      cmx     0       vcm 0 1
vip       cmx     mix_ip  {dv/2}
vin       cmx     mix_in  {-dv/2}
vqp       cmx     mix_qp  {dq/2}
vqn       cmx     mix_qn  {-dq/2}

.control
set noaskquit
set num_threads=1
save i(vip) i(vin) i(vqp) i(vqn)
let last = 2
if steps = 1
  let last = 10
end
let run = 1
while run <= last
  if run = 2
    alterparam mu = 1
  end
  if run = 3
    alterparam mu = 0
    alterparam dv = 10m
  end
  if run = 4
    alterparam dv = -10m
  end
  if run = 5
    alterparam dv = 0
    alterparam dq = 10m
  end
  if run = 6
    alterparam dq = -10m
  end
  if run = 7
    alterparam mu = 1
    alterparam dq = 0
    alterparam dv = 10m
  end
  if run = 8
    alterparam dv = -10m
  end
  if run = 9
    alterparam dv = 0
    alterparam dq = 10m
  end
  if run = 10
    alterparam dq = -10m
  end
  reset
  tran 7p 40n
  meas tran ii_n avg i(vin) from=20n to=40n
  meas tran ii_p avg i(vip) from=20n to=40n
  meas tran iq_n avg i(vqn) from=20n to=40n
  meas tran iq_p avg i(vqp) from=20n to=40n
  let ii = ii_n - ii_p
  let iq = iq_n - iq_p
  echo "RESULT case $&run $&ii $&iq"
  let run = run + 1
end
.endc
