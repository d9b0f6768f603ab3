* ============================================================================
* offset_search.sp : DC trim search of one mismatch sample
* ============================================================================
* Included by the offset command after the corner header and the cells.
* Every LO phase is held low, so no switch joins the mixer nodes and each
* branch's own offset is seen in full.

vsup      vdd     0       {vdd}
xboard    0 pin rf_in     rf_board
xlo       lo0 lo90 lo180 lo270 lo_static
venable   enable  0       {vdd}
vmute     rf_mute 0       {vdd}
vclken    cmp_clk_en 0    {vdd}
vhalf     half_step 0     {vdd}
vstrobe   strobe  0       pulse(0 {vdd} 2n 100p 100p 20n 40n)
rstrobe   strobe  clk_cal 100

* Trim words
vi4 trim_i4 0 0
vi3 trim_i3 0 0
vi2 trim_i2 0 0
vi1 trim_i1 0 0
vi0 trim_i0 0 0
vq4 trim_q4 0 0
vq3 trim_q3 0 0
vq2 trim_q2 0 0
vq1 trim_q1 0 0
vq0 trim_q0 0 0

* Mixer-node source resistance
* Noiseless resistors from each mixer node to a point held at vcm stand in
* for the LO-commutated RF nodes: they give each stage its operating offset
* gain (1 + R_F/Z_s) and supply the DAC's current, and their common point
* holds the nodes' common mode as the stack balance does in operation.
* The point is a source set to vcm after a first operating point: driven
* from vcm by a controlled source, every operating point failed gmin and
* source stepping and fell back on a slow transient one.
* 95.6 ohm a node is the model bench's LO-running core runs at tt
* (source_impedance_dc_ohm, clean-clone run of commit 681873f).
.param zs=95.6
rzs_ip    xdut.mix_ip  common  {zs} noisy=0
rzs_in    xdut.mix_in  common  {zs} noisy=0
rzs_qp    xdut.mix_qp  common  {zs} noisy=0
rzs_qn    xdut.mix_qn  common  {zs} noisy=0
vcommon   common  0       0.35

* Outputs
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.subckt lo_static lo0 lo90 lo180 lo270
rlo0   lo0   0 100
rlo90  lo90  0 100
rlo180 lo180 0 100
rlo270 lo270 0 100
.ends lo_static

.control
set noaskquit

* Bookkeeping lives in the const plot, which every analysis can read.
* Each name is made there first and then written as const.name, because
* a plain let after an analysis would land in that analysis's own plot.
let vhigh = @vsup[dc]
let uncal_i = 0
let uncal_q = 0
let step_i = 0
let step_q = 0
let code_i = 16
let code_q = 16
let weight = 16
let pass = 0
let k = 4
let level_i = 0
let level_q = 0
let decision_i = 0
let decision_q = 0
let input_i = 0
let input_q = 0
let residual_i = 0
let residual_q = 0
let vcm_ref = 0

* Mixer nodes' common point at vcm
* The value is kept under a name that no net has, because after an
* operating point $& of a net's name reads that net's voltage.
op
let const.vcm_ref = v(xdut.vcm)
alter vcommon dc = $&vcm_ref
echo "RESULT vcm $&vcm_ref"

* Uncalibrated offset and step, half-step cell off
alter vhalf dc = 0
alter vi4 dc = $&vhigh
alter vq4 dc = $&vhigh
op
let const.uncal_i = v(if_ip) - v(if_in)
let const.uncal_q = v(if_qp) - v(if_qn)
alter vi0 dc = $&vhigh
alter vq0 dc = $&vhigh
op
let const.step_i = v(if_ip) - v(if_in) - uncal_i
let const.step_q = v(if_qp) - v(if_qn) - uncal_q
alter vi0 dc = 0
alter vq0 dc = 0
echo "RESULT uncal_i $&uncal_i"
echo "RESULT uncal_q $&uncal_q"
echo "RESULT step_i $&step_i"
echo "RESULT step_q $&step_q"

* Search
* Trial bit set, one strobe, bit cleared on a positive decision, as the
* calibration logic does. The half-step cell is on during the search; a
* sixth pass applies the final code.
alter vhalf dc = $&vhigh
repeat 6
  let const.k = 4
  repeat 5
    let const.level_i = vhigh * (floor(code_i / 2^k) - 2 * floor(code_i / 2^(k + 1)))
    let const.level_q = vhigh * (floor(code_q / 2^k) - 2 * floor(code_q / 2^(k + 1)))
    if k = 4
      alter vi4 dc = $&level_i
      alter vq4 dc = $&level_q
    end
    if k = 3
      alter vi3 dc = $&level_i
      alter vq3 dc = $&level_q
    end
    if k = 2
      alter vi2 dc = $&level_i
      alter vq2 dc = $&level_q
    end
    if k = 1
      alter vi1 dc = $&level_i
      alter vq1 dc = $&level_q
    end
    if k = 0
      alter vi0 dc = $&level_i
      alter vq0 dc = $&level_q
    end
    let const.k = k - 1
  end
  if pass < 5
    * The decision is read 31 ns after the strobe's rising edge, where the
    * logic reads it. At ss_cold a trial 1.4 mV from zero took over 10 ns
    * to resolve, and a read at 10 ns gave the latch's previous state
    * (Design failures, section 4). A 100 ps ceiling gave the same trials
    * and codes as 50 ps; at 200 ps one sample's trial stopped with
    * "timestep too small".
    tran 100p 33n
    let const.decision_i = v(cmp_i)[length(v(cmp_i)) - 1]
    let const.decision_q = v(cmp_q)[length(v(cmp_q)) - 1]
    let const.input_i = v(if_ip)[0] - v(if_in)[0]
    let const.input_q = v(if_qp)[0] - v(if_qn)[0]
    echo "RESULT trial $&weight $&code_i $&code_q $&input_i $&input_q $&decision_i $&decision_q"
    if decision_i > vhigh / 2
      let const.code_i = code_i - weight
    end
    if decision_q > vhigh / 2
      let const.code_q = code_q - weight
    end
    let const.weight = weight / 2
    if weight >= 1
      let const.code_i = code_i + weight
      let const.code_q = code_q + weight
    end
  end
  let const.pass = pass + 1
end

* Residual at the final code, half-step cell removed
alter vhalf dc = 0
op
let const.residual_i = v(if_ip) - v(if_in)
let const.residual_q = v(if_qp) - v(if_qn)
echo "RESULT code_i $&code_i"
echo "RESULT code_q $&code_q"
echo "RESULT residual_i $&residual_i"
echo "RESULT residual_q $&residual_q"
.endc
