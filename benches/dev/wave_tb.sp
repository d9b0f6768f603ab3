LO buffer waveforms over one period
* ==============================================================
* wave_tb.sp : LO buffer waveforms for one period
* ==============================================================
* The mixer of the swing bench; writes lo0, the phase-0 NAND output and
* the gates of phases 0 and 90 over one LO period to wave.txt.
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
set wr_singlescale
save v(lo0) v(xmix.lob0) v(xmix.g0) v(xmix.g90)
tran 0.5p 3.3n 2.4n
wrdata wave.txt v(lo0) v(xmix.lob0) v(xmix.g0) v(xmix.g90)
.endc
.end
