LO buffer swing at the switch gates
* ==============================================================
* lo_tb.sp : switch gate waveforms with the mixer nodes held
* ==============================================================
.include ../../spice/lna.sp
.include ../../spice/mixer.sp
.include ../../spice/core.sp
.include ../common/surroundings.sp
.param vdd=1.2 vm=0.3 vrn=0.6 vrp=0.15
vsup  vdd 0 {vdd}
ven   en  0 {vdd}
xlo   lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
* RF nodes held: the mean current through each quad is its capacity
vrn   rf_n 0 {vrn}
vrp   rf_p 0 {vrp}
vip   mip 0 {vm}
vin   min 0 {vm}
vqp   mqp 0 {vm}
vqn   mqn 0 {vm}
xmix  rf_p rf_n lo0 lo90 lo180 lo270 en mip min mqp mqn vdd 0 mixer
.control
save v(xmix.g0) i(vrn) i(vrp)
foreach vmv 0.35 0.3 0.25 0.2
let vrpv = $vmv - 0.1
alterparam vm=$vmv
alterparam vrp=$&vrpv
reset
tran 1p 4n
meas tran g0max max v(xmix.g0) from=2n to=4n
meas tran iup avg i(vrn) from=2n to=4n
meas tran ilo avg i(vrp) from=2n to=4n
echo "vm $vmv gate peak $&g0max upper quad $&iup lower quad $&ilo"
end
.endc
.end
