* ============================================================================
* core_running.sp : LNA and mixer with the LO running, IF nodes held
* ============================================================================
* Included by the model command after the corner header and the cells.
* The mixer nodes are held at vcm by bench sources, as the transimpedance
* stages hold them, so the core's own conversion and its IF source
* resistance are seen apart from the stages.
* Runs 1 and 2: a differential step of each sign across the I pair, no RF.
* Their difference gives the resistance that the commutated RF nodes and
* the overlapping switches present to a stage at low frequency.
* Runs 3 and 4: a -50 dBm tone of each sign at 2.440 GHz, no step. Their
* difference holds the tone's IF current alone, as in rx.
* Runs 5 and 6: the same with 100 ohm between each mixer node and its
* holding source. The current that the load takes off gives the source
* impedance for the wanted sideband, where the mixer nodes' voltages
* rotate with the LO; a step on the I pair alone holds both sidebands and
* sees a lower impedance.

.param dv=0
.param sign=0
.param rload=1m
.param emf=2m
vsup      vdd     0       {vdd}
vrf       src     0       sin(0 {sign*emf} 2.44e9)
xboard    src pin rf_in   rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
venable   enable  0       {vdd}
vmute     rf_mute 0       0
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
vip       cmx     hold_ip {dv/2}
vin       cmx     hold_in {-dv/2}
vqp       cmx     hold_qp 0
vqn       cmx     hold_qn 0
rlip      hold_ip mix_ip  {rload}
rlin      hold_in mix_in  {rload}
rlqp      hold_qp mix_qp  {rload}
rlqn      hold_qn mix_qn  {rload}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(src) v(pin) v(rf_in) i(vip) i(vin) i(vqp) i(vqn)
let run = 1
foreach case step_pos step_neg tone_pos tone_neg load_pos load_neg
  if run = 1
    alterparam dv = 10m
  end
  if run = 2
    alterparam dv = -10m
  end
  if run = 3
    alterparam dv = 0
    alterparam sign = 1
  end
  if run = 4
    alterparam sign = -1
  end
  if run = 5
    alterparam sign = 1
    alterparam rload = 100
  end
  if run = 6
    alterparam sign = -1
  end
  reset
  tran 7p 40n
  let pin = v(pin)
  let pad = v(rf_in)
  let ii = i(vin) - i(vip)
  let iq = i(vqn) - i(vqp)
  wrdata core_{$case}.txt pin pad ii iq
  let run = run + 1
  rusage cputime
end
.endc
