trim reference loop development bench: loop gain of the V/R amplifier
* ==============================================================
* dac_loop_tb.sp : loop gain of one DAC reference
* ==============================================================
* The I reference of spice/bias.sp, copied with its sizes and broken at
* the amplifier's R-side gate: a large inductor closes the loop at DC and
* a large capacitor injects the test signal there.
.param vdd=1.2
.param vref=0.595
.param lload=2u wpair=2u lpair=1u lz=120u cc=11u

* Supply, V and tail current stand-ins
vsup   vdd     0       {vdd}
vvrd   vrd     0       {vref}
itail  pa      0       2u

* Amplifier, pass device, resistor, copy
xm2    da      xg      pa   0   sg13_lv_nmos w={wpair} l={lpair} ng=1
xm3    g       vrd     pa   0   sg13_lv_nmos w={wpair} l={lpair} ng=1
xm4    da      da      vdd  vdd sg13_lv_pmos w=1u  l={lload} ng=1
xm5    g       da      vdd  vdd sg13_lv_pmos w=1u  l={lload} ng=1
xmp    x       g       vdd  vdd sg13_lv_pmos w=4u  l=1u  ng=1
xmc    ref     g       vdd  vdd sg13_lv_pmos w=8u  l=1u  ng=2
xrd    x       0       0    rppd w=1u l=612u b=0
xcc    g       z       cap_cmim w={cc} l={cc}
xrz    z       x       0    rppd w=1u l={lz} b=0

* Wire loads as in the schematic
xcwx   x       0    cparasitic c=20f
xcwg   g       0    cparasitic c=10f

* DAC reference diode and sink gates
xref   ref     ref     0    0   sg13_lv_nmos w=6.4u l=6u ng=8
xsink  0       ref     0    0   sg13_lv_nmos w=25.6u l=6u ng=32

* Loop break
lbrk   x       xg      1e6
cbrk   xg      inj     1
vinj   inj     0       dc 0 ac 1

.control
set noaskquit
op
print v(x) v(g) @n.xmp.nsg13_lv_pmos[ids]
ac dec 40 1k 1g
let loop = -v(x) / v(xg)
let mag = db(loop)
let ph = 180 / pi * cph(loop)
meas ac f_unity when mag = 0
meas ac phase_at_unity find ph at = f_unity
let pm = 180 + phase_at_unity
meas ac dc_gain_db find mag at = 1k
print pm
.endc
.end
