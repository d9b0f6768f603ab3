comparator dynamic bench: settling, kickback, ripple, idle current
* ==============================================================
* comparator_dyn_tb.sp : comparator settling, kickback and ripple
* ==============================================================
* Run through comparator_run.sh, which writes corner.inc (models,
* temperature, supply) into the run folder. Nominal models, no mismatch.
.include corner.inc
.option method=gear reltol=1e-4

.include ../../spice/comparator.sp

* Timing
* Strobes on the rising clock edges at tfirst + k tper. The calibration
* logic changes the trim on the falling edge and the IF pins follow
* after the DAC; here the pins step tdac after the falling edge.
.param tper=62.5n
.param tfirst=20n
.param tdac=5n
.param vbig=16m

* Supply
Vdd    vdd   0     {vdd}

* Calibration clock and enable through 100 ohm
Vclk   ck    0     PULSE(0 {vdd} {tfirst-50p} 100p 100p {tper/2-100p} {tper})
Rclk   ck    clk   100
Ven    en    0     {vdd}
Ren    en    clk_en 100

* Differential input, three stretches
* +vbig to strobe 5, -vbig to strobe 10 and +vbig to strobe 15 (each a
* 32 mV change, 16 steps of 2 mV), then 0, a tie, from strobe 16 on.
.param t1={tfirst+5*tper+tper/2+tdac}
.param t2={tfirst+10*tper+tper/2+tdac}
.param t3={tfirst+15*tper+tper/2+tdac}
Vpw    pw    0     PWL(0 {vbig} {t1} {vbig} {t1+100p} {-vbig} {t2} {-vbig} {t2+100p} {vbig}
+                      {t3} {vbig} {t3+100p} 0)
Vsel   sel   0     1
Bdf    vdf   0     V=v(sel)*v(pw)
Vcm    cm    0     {vcmin}
Bp     sp    0     V=v(cm) + 0.5*v(vdf)
Bn     sn    0     V=v(cm) - 0.5*v(vdf)

* IF pin stand-in
* The transimpedance stage's output impedance: an AC run of if_load at
* tt gave 50 ohm a side at 2 MHz, 150 at 10 MHz and 380 to 440 from 30
* to 100 MHz (differential mode; 560 common mode). 25 ohm plus 450 ohm
* beside 4 uH follows it to 100 MHz; 1 pF of bench load and 20 fF of wire.
* zs = 0 drives the pins from the ideal step instead, for the settling.
.param zs=1
RIP0   sp    ifp0  {25*zs+1m}
RIP1   ifp0  ifp   {450*zs+1m}
LIP    ifp0  ifp   {4u*zs+1f}
RIN0   sn    ifn0  {25*zs+1m}
RIN1   ifn0  ifn   {450*zs+1m}
LIN    ifn0  ifn   {4u*zs+1f}
CIP    ifp   0     1.02p
CIN    ifn   0     1.02p

* LO ripple in series with the IF pins
* Stand-in for the receiver's pins during calibration at tt (main,
* clean-clone run): 19.2 mV differential amplitude at the LO, 1.85 mV at
* three times the LO, and a common mode of 20 mV at twice the LO.
Vamp   amp   0     0
Brp    inp   ifp   V=v(amp)*(9.6m*sin(2*pi*2.438e9*time) + 0.92m*sin(2*pi*7.314e9*time) + 20m*sin(2*pi*4.876e9*time))
Brn    inn   ifn   V=v(amp)*(-9.6m*sin(2*pi*2.438e9*time) - 0.92m*sin(2*pi*7.314e9*time) + 20m*sin(2*pi*4.876e9*time))

XCMP   inp   inn   clk   clk_en out   vdd   0     comparator
CLD    out   0     10f

.control
set noaskquit
option noinit
let tper   = 62.5n
let tfirst = 20n
let vbig   = 16m

* Settling, pins stepped ideally, clock running
alterparam zs=0
reset
tran 10p 1040n 0 20p
let gd  = v(xcmp.gp) - v(xcmp.gn)

* Decisions, latched 1 ns before the next strobe
let k = 1
while k le 15
  let tsam = tfirst + (k+1)*tper - 1n
  meas tran dk find v(out) at=$&tsam
  echo "strobe $&k decision $&dk"
  let k = k + 1
end

* Error at the strobe after each 32 mV change, against the same phase
* two to four periods later
let tsa = tfirst + 6*tper - 50p
let tsb = tfirst + 11*tper - 50p
meas tran gda find gd at=$&tsa
meas tran gdb find gd at=$&tsb
let k = 8
let fa = 0
let fb = 0
while k le 10
  let ta = tfirst + k*tper - 50p
  let tb = tfirst + (k+5)*tper - 50p
  meas tran ga find gd at=$&ta
  meas tran gb find gd at=$&tb
  let fa = fa + ga/3
  let fb = fb + gb/3
  let k = k + 1
end
let settle_fall = abs(gda - fa)
let settle_rise = abs(gdb - fb)
echo "settle error at the strobe after a -32 mV and a +32 mV change (V)"
print settle_fall settle_rise

* Kickback, pins behind the stage's output impedance, clock running
alterparam zs=1
reset
tran 10p 1540n 0 20p
let gd  = v(xcmp.gp) - v(xcmp.gn)
let ifd = v(ifp) - v(ifn)
let eg  = gd - v(vdf)
let eif = ifd - v(vdf)
let gcm = (v(xcmp.gp) + v(xcmp.gn))/2 - (v(ifp) + v(ifn))/2

* Shift of gp-gn from the source at the strobe, decisions 1, 0 and a tie
let k = 3
let sh1 = 0
let sh0 = 0
let sht = 0
let shif = 0
while k le 5
  let t1s = tfirst + k*tper - 50p
  let t0s = tfirst + (k+5)*tper - 50p
  meas tran e1 find eg at=$&t1s
  meas tran e0 find eg at=$&t0s
  let sh1 = sh1 + e1/3
  let sh0 = sh0 + e0/3
  let k = k + 1
end
let k = 19
while k le 23
  let tts = tfirst + k*tper - 50p
  meas tran et find eg at=$&tts
  meas tran ei find eif at=$&tts
  let sht = sht + et/5
  let shif = shif + ei/5
  let k = k + 1
end
echo "shift of gp-gn at the strobe, decisions 1, 0 and a tie; IF pins at a tie (V)"
print sh1 sh0 sht shif

* Kick over whole periods at a tie
let tka = tfirst + 19*tper
let tkb = tfirst + 23*tper
meas tran kifpp pp eif from=$&tka to=$&tkb
meas tran kifavg avg eif from=$&tka to=$&tkb
meas tran kgpp pp eg from=$&tka to=$&tkb
meas tran kgavg avg eg from=$&tka to=$&tkb
meas tran kcm avg gcm from=$&tka to=$&tkb
meas tran iclk avg i(vdd) from=$&tka to=$&tkb
let iclkp = -iclk
echo "kick at a tie: IF pins pp and mean, gp-gn pp and mean, gp-gn common mode against the pins' (V)"
print kifpp kifavg kgpp kgavg kcm
echo "supply current with the clock running"
print iclkp

* Ripple at the latch input, clock stopped
alter ven dc = 0
alter vamp dc = 1
alter vsel dc = 0
tran 2p 40n 0 2p
let gd = v(xcmp.gp) - v(xcmp.gn)
meas tran ripdiff pp gd from=30n to=40n
meas tran ripgp pp v(xcmp.gp) from=30n to=40n
let ifd = v(inp) - v(inn)
meas tran ripif pp ifd from=30n to=40n
meas tran iquiet avg i(vdd) from=30n to=40n
let iqp = -iquiet
echo "ripple peak to peak: gp-gn, gp, and the pins' differential (V)"
print ripdiff ripgp ripif
echo "supply current with the clock stopped"
print iqp
.endc
.end
