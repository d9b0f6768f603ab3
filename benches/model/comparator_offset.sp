* ============================================================================
* comparator_offset.sp : comparator input offsets, eight drawn copies
* ============================================================================
* Included by the model command after a mismatch header and the cells.
* Eight copies, each with its own draw, see one slow differential ramp
* through 100 ohm, the IF stage's output resistors, while the 16 MHz clock
* strobes them; each copy's offset is the input at the first strobe whose
* decision reads high 31 ns later, where the calibration logic reads it.
* The ramp moves 0.25 mV a period over 48 periods. The 1 ns step ceiling
* leaves each decision to the step control, which follows the latch.

.param span=6m
.param periods=48
vsup      vdd     0       {vdd}
xclk      clk     cal_clock
venable   clk_en  0       {vdd}
vcm       cm      0       0.4
ediff     dp      cm      ramp 0 0.5
ediffn    dn      cm      ramp 0 -0.5
vramp     ramp    0       pwl(0 {-span} {periods*62.5n} {span})
rsp       dp      inp     100
rsn       dn      inn     100
xc1       inp inn clk clk_en out1 vdd 0 comparator
xc2       inp inn clk clk_en out2 vdd 0 comparator
xc3       inp inn clk clk_en out3 vdd 0 comparator
xc4       inp inn clk clk_en out4 vdd 0 comparator
xc5       inp inn clk clk_en out5 vdd 0 comparator
xc6       inp inn clk clk_en out6 vdd 0 comparator
xc7       inp inn clk clk_en out7 vdd 0 comparator
xc8       inp inn clk clk_en out8 vdd 0 comparator

.control
set noaskquit
save v(vdd) v(ramp) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8)
tran 1n 3000n
let half = v(vdd)[0] / 2
let k = 1
while k <= 8
  let strobe = 0
  let found = 0
  while strobe < 48 and found = 0
    let decision = 0
    let t_read = strobe * 62.5e-9 + 31e-9
    meas tran decision find v(out$&k) at=$&t_read
    if decision > half
      let found = 1
      let vflip = 0
      let t_strobe = strobe * 62.5e-9
      meas tran vflip find v(ramp) at=$&t_strobe
      echo "RESULT flip $&k $&strobe $&vflip"
    end
    let strobe = strobe + 1
  end
  if found = 0
    echo "RESULT noflip $&k"
  end
  let k = k + 1
end
rusage cputime
.endc
