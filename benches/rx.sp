rx : receive path at one channel, trim at midscale
* ============================================================================
* rx.sp : receive gain, match, power and headroom at one channel
* ============================================================================
.include ../spice/blixer_analog.sp
.include common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n
* -50 dBm available from the 50 ohm port: 2 mV peak EMF
.param emf=2m
.param sign=1
.param iq_stop=340n

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       sin(0 {sign*emf} {frf})
xboard    src pin rf_in   rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0

* Run length
* The middle channel runs on to iq_stop, so that its I/Q balance comes from
* a window after five time constants of the stack balance's settling. The
* control block reads the length through this source's value.
vstop     stopnode 0      {abs(frf - 2.44e9) < 1e6 ? iq_stop : 80n}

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

* Two runs with the tone's sign reversed
* Their difference holds the tone's odd-order response alone: the settling
* from the operating point, the IF offset and the LO ripple are the same in
* both runs and cancel, so a short window fits the IF tone without a drift
* term. The stack balance's settling also moves the tone's gain and phase,
* which reverses with the tone and stays in the difference, so the I/Q
* balance waits for it.
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
* Step ceiling 7 ps: beside the 5 ps ceiling at tt and 2.44 GHz the gains
* moved by 0.005 and 0.010 dB and S11 by 0.003 dB, for 0.83 of the CPU
* (README, section "Simulation cost").
save v(src) v(pin) v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.xcore.rf_p) v(xdut.xcore.rf_n) i(vsup)
save v(xdut.xbal.x)
save @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids]
save v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn)
save @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[vds] @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmix_xs5.nsg13_lv_nmos[vgt] @n.xdut.xcore.xmix_xs6.nsg13_lv_nmos[vgt]
save @n.xdut.xcore.xmix_xs7.nsg13_lv_nmos[vgt] @n.xdut.xcore.xmix_xs8.nsg13_lv_nmos[vgt]
foreach polarity pos neg
  strcmp second $polarity neg
  if $second = 0
    alterparam sign = -1
    reset
  else
    set polarity = pos
  end
  let stop = @vstop[dc]
  tran 7p $&stop
  let pin = v(pin)
  let iport = (v(src) - v(pin)) / 50
  let ifi = v(if_ip) - v(if_in)
  let ifq = v(if_qp) - v(if_qn)
  let rfp = v(xdut.xcore.rf_p)
  let rfn = v(xdut.xcore.rf_n)
  let psupply = -v(vdd) * i(vsup)
  let isurplus = abs(@n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids]) - abs(@n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids])
  let balx = v(xdut.xbal.x)
  wrdata rx_{$polarity}.txt pin iport ifi ifq rfp rfn psupply isurplus balx
  if $second <> 0
    * Headroom over the gain window
    * Margins from the devices' own V_DSsat. The conducting upper switch is
    * the one of largest overdrive; a drop is taken from the mixer nodes'
    * mean, since every node sits at a virtual ground.
    let mixmean = (v(xdut.mix_ip) + v(xdut.mix_in) + v(xdut.mix_qp) + v(xdut.mix_qn))/4
    let ncgm = @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vds] - @n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[vdss]
    let pcsm = @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[vds] - @n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[vdss]
    let vgt5 = @n.xdut.xcore.xmix_xs5.nsg13_lv_nmos[vgt]
    let vgt6 = @n.xdut.xcore.xmix_xs6.nsg13_lv_nmos[vgt]
    let vgt7 = @n.xdut.xcore.xmix_xs7.nsg13_lv_nmos[vgt]
    let vgt8 = @n.xdut.xcore.xmix_xs8.nsg13_lv_nmos[vgt]
    let vgta = vgt5*(vgt5 ge vgt6) + vgt6*(vgt6 gt vgt5)
    let vgtb = vgt7*(vgt7 ge vgt8) + vgt8*(vgt8 gt vgt7)
    let vgtup = vgta*(vgta ge vgtb) + vgtb*(vgtb gt vgta)
    let droplo = mixmean - rfp
    let dropup = rfn - mixmean
    meas tran mixer_cm_v avg mixmean from=40n to=80n
    meas tran ncg_sat_margin_v avg ncgm from=40n to=80n
    meas tran ncg_sat_margin_min_v min ncgm from=40n to=80n
    meas tran pcs_sat_margin_v avg pcsm from=40n to=80n
    meas tran pcs_sat_margin_min_v min pcsm from=40n to=80n
    meas tran upper_overdrive_v avg vgtup from=40n to=80n
    meas tran upper_overdrive_min_v min vgtup from=40n to=80n
    meas tran lower_drop_v avg droplo from=40n to=80n
    meas tran lower_drop_max_v max droplo from=40n to=80n
    meas tran upper_drop_v avg dropup from=40n to=80n
    meas tran upper_drop_max_v max dropup from=40n to=80n
  end
  rusage cputime
end
.endc
