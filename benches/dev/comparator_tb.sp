comparator development bench: offset and resolve time over 20 samples
* ==============================================================
* comparator_tb.sp : comparator offset over mismatch samples
* ==============================================================
* Run through comparator_run.sh, which writes corner.inc (mismatch
* models, temperature, supply) into the run folder. Each sample's offset
* is found by bisection: one strobe from a fresh operating point at a
* fixed differential input, ten times, 12 mV down to 12 uV.
.include corner.inc
.option method=gear reltol=1e-4

.include ../../spice/comparator.sp

* Supply
Vdd    vdd   0     {vdd}

* One strobe at 20 ns, through 100 ohm
Vclk   ck    0     PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
Rclk   ck    clk   100
Ven    en    0     {vdd}
Ren    en    clk_en 100

* Differential input at the pins' common mode of the corner
Vdif   vdf   0     0
Vcm    cm    0     {vcmin}
Bp     inp   0     V=v(cm) + 0.5*v(vdf)
Bn     inn   0     V=v(cm) - 0.5*v(vdf)

XCMP   inp   inn   clk   clk_en out   vdd   0     comparator
CLD    out   0     10f

.control
set noaskquit
option noinit
let nseed = 20
let vosv  = vector(nseed)
let tresv = vector(nseed)
let seed  = 1
let lo    = 0
let hi    = 0
let mid   = 0
let tres  = 0
let vhalf = 0
while seed le nseed
  setseed $&seed
  mc_source
  let const.lo = -6m
  let const.hi = 6m
  repeat 10
    let const.mid = (lo + hi) / 2
    alter vdif dc = $&mid
    tran 20p 45n 0 50p
    let tx = 0
    meas tran dk find v(out) at=44n
    let const.vhalf = v(vdd)[0] / 2
    * out high: inp above inn by more than the offset, so the offset is below mid
    if dk gt vhalf
      let const.hi = mid
    else
      let const.lo = mid
    end
    * resolve time from the latch nodes, which every strobe starts at vss
    let odiff = abs(v(xcmp.op) - v(xcmp.on))
    let const.tres = 1
    meas tran tx when odiff=$&vhalf cross=1 from=20n to=51n
    if tx gt 20n
      let const.tres = tx - 20n
    end
  end
  setplot const
  let i = seed - 1
  let vosv[$&i] = (lo + hi) / 2
  let tresv[$&i] = tres
  let vos = (lo + hi) / 2
  echo "seed $&seed offset $&vos resolve $&tres"
  let seed = seed + 1
end
let vosmean = mean(vosv)
let vossigma = sqrt(mean((vosv - vosmean)^2) * nseed / (nseed - 1))
let vosmax = vecmax(abs(vosv))
let tresmax = vecmax(tresv)
echo "offset over the samples: mean, sigma, largest, slowest resolve near the threshold"
print vosmean vossigma vosmax tresmax
.endc
.end
