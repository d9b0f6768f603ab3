IF stage development bench with the RF core and bias
* ==============================================================
* if_load_tb.sp : transimpedance stages on the running core
* ==============================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.temp 27
.include ../../spice/lna.sp
.include ../../spice/mixer.sp
.include ../../spice/core.sp
.include ../../spice/bias.sp
.include ../../spice/if_load.sp
.include ../../spice/stack_balance.sp
.include ../common/surroundings.sp

* stimulus
.param frf=2.440e9  flo=2.438e9
.param arf=2m                   $ EMF for -50 dBm available from 50 ohm
.param ten=20n  tstop=800n
.csparam tstop={tstop}
.csparam ten={ten}

* ==============================================================
* Supplies and enable
* ==============================================================
* Each IF stage has its own supply source so that its current is read alone.
VDD    vdd    0      {vdd}
VDDI   vddi   0      {vdd}
VDDQ   vddq   0      {vdd}
VDDB   vddb   0      {vdd}
VEN    en     0      pwl(0 0 {ten} 0 {ten+100p} {vdd})
VMUTE  mute   0      0

* ==============================================================
* RF port, LO and core
* ==============================================================
VRF    src    0      sin(0 {arf} {frf})
XRFB   src    pin    rf_in  rf_board lmatch=7.5n
XLO    lo0    lo90   lo180  lo270  lo_quad flo={flo}
XCORE  rf_in lo0 lo90 lo180 lo270 en mute vb_cg vb_p mip min mqp mqn vdd 0 core

* ==============================================================
* Bias and the two IF stages
* ==============================================================
XB     en vb_cg vb_p vcm ri rq rdi rdq rsb vddb 0 bias
XSB    mip min mqp mqn vcm vb_p rsb en vddb 0 stack_balance
XLI    mip min ifip ifin vcm ri en vddi 0 if_load
XLQ    mqp mqn ifqp ifqn vcm rq en vddq 0 if_load
XDI    rdi  rdi  0  0  sg13_lv_nmos w=2u l=1u ng=1
XDQ    rdq  rdq  0  0  sg13_lv_nmos w=2u l=1u ng=1

* DAC stand-in, 20 uA from each mixer node
IDIP   mip    0      20u
IDIN   min    0      20u
IDQP   mqp    0      20u
IDQN   mqn    0      20u

* IF pin loads
CLIP   ifip   0      1p
CLIN   ifin   0      1p
CLQP   ifqp   0      1p
CLQN   ifqn   0      1p

.control
set wr_vecnames
set wr_singlescale
save v(pin) v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vcm)
save i(vdd) i(vddi) i(vddq) i(vddb)
tran 1p $&tstop 0 5p
rusage time

* supply currents over the last 100 ns
let t1 = tstop
let t0 = tstop - 100n
meas tran ivdd  avg i(vdd)  from=t0 to=t1
meas tran ivddi avg i(vddi) from=t0 to=t1
meas tran ivddq avg i(vddq) from=t0 to=t1
meas tran ivddb avg i(vddb) from=t0 to=t1
let i_core_ma = -ivdd*1e3
let i_stage_i_ma = -ivddi*1e3
let i_stage_q_ma = -ivddq*1e3
let i_bias_ma = -ivddb*1e3
print i_core_ma i_stage_i_ma i_stage_q_ma i_bias_ma

* virtual-ground ripple over the last ten LO periods
let t2 = tstop - 4.1n
let vgd = v(mip) - v(min)
meas tran vgd_max max vgd from=t2 to=t1
meas tran vgd_min min vgd from=t2 to=t1
meas tran vgp_max max v(mip) from=t2 to=t1
meas tran vgp_min min v(mip) from=t2 to=t1
let ripple_diff_mv = (vgd_max - vgd_min)*1e3
let ripple_mip_mv = (vgp_max - vgp_min)*1e3
print ripple_diff_mv ripple_mip_mv

* waveforms for the sine fits and the wake, read by the fit script
wrdata if_load_tb.dat v(pin) v(ifip) v(ifin) v(ifqp) v(ifqn) v(mip) v(min) v(mqp) v(mqn) v(vcm)
.endc
.end
