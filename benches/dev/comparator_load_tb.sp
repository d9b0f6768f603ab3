comparator load bench: IF stage step with the comparator on its pins
* ==============================================================
* comparator_load_tb.sp : IF stage settling under the comparator
* ==============================================================
* Run through comparator_run.sh. The transimpedance stage of one branch,
* its mixer nodes held by 691 ohm a node as in the offset search, drives
* the comparator; a differential current step at the mixer nodes stands
* in for a 16-step trim change (about 32 mV at the pins). The comparator
* clock runs. The run folder's load.inc defines cmpload, the comparator
* on the pins, so that a second run can load the stage with another one.
.include corner.inc
.include load.inc
.option method=gear reltol=1e-4

.include ../../spice/if_load.sp
.include ../../spice/comparator.sp

.param tper=62.5n
.param tfirst=20n
.param tdac=0.1n
.param istep=13.3u

Vdd    vdd   0     {vdd}
Ven    en    0     {vdd}
Iref   vdd   ibias 10u
Vcm    vcm   0     0.38
Rzp    mp    mcm   691
Rzn    mn    mcm   691
Vmcm   mcm   0     0.38

* Trim change on the falling edge after strobe 5, 16 steps
.param tstep={tfirst+5*tper+tper/2+tdac}
Idacp  mp    0     PULSE(0 {istep} {tstep} 100p 100p 1u 2u)
Idacn  mn    0     PULSE({istep} 0 {tstep} 100p 100p 1u 2u)

XIF    mp    mn    ifp   ifn   vcm   ibias en    vdd   0     if_load
CIP    ifp   0     1p
CIN    ifn   0     1p

* Calibration clock
Vclk   ck    0     PULSE(0 {vdd} {tfirst-50p} 100p 100p {tper/2-100p} {tper})
Rclk   ck    clk   100
XCMP   ifp   ifn   clk   en    out   vdd   0     cmpload
CLD    out   0     10f

.control
set noaskquit
option noinit
let tper   = 62.5n
let tfirst = 20n
tran 10p 700n 0 20p
let gd  = v(xcmp.x1.gp) - v(xcmp.x1.gn)
let ifd = v(ifp) - v(ifn)
* Same phase before the step and two to four periods after it
let tb  = tfirst + 5*tper - 50p
let ts  = tfirst + 6*tper - 50p
meas tran ifb find ifd at=$&tb
meas tran gdb find gd at=$&tb
meas tran ifs find ifd at=$&ts
meas tran gds find gd at=$&ts
let k = 8
let iff = 0
let gdf = 0
while k le 10
  let tk = tfirst + k*tper - 50p
  meas tran ifk find ifd at=$&tk
  meas tran gdk find gd at=$&tk
  let iff = iff + ifk/3
  let gdf = gdf + gdk/3
  let k = k + 1
end
let ifchange = iff - ifb
let iferr = abs(ifs - iff)
let gderr = abs(gds - gdf)
echo "pin change, pin and gp-gn error at the strobe after it (V)"
print ifchange iferr gderr
.endc
.end
