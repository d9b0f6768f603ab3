noise : DSB noise figure estimate, RF side and IF side
* ============================================================================
* noise.sp : RF-side and IF-side noise, gain from a reversed-tone pair
* ============================================================================
.include ../spice/blixer_analog.sp
.include common/surroundings.sp

.param vdd=1.2
.param lmatch=7.5n
.param emf=2m
.param sign=1
* lo = 0 runs the LO, 1 holds it in phase lo0, 2 holds every phase low
.param lo=0
.param held={lo == 1 ? 1 : 0}
.param quiet={lo == 2 ? 1 : 0}
* Mixer-node source resistance with the LO running, each node to its
* common point: the model bench's LO-running core runs at tt
* (source_impedance_dc_ohm, 95.6 ohm a node in the clean-clone run of
* commit 681873f). The LO buffers' make-before-break overlap and the
* commutated RF-node capacitance join neighbouring mixer nodes, so it lies
* far below the 691 ohm a node that an earlier drawing of the core gave.
.param zs=95.6
* Stack surplus that the LO would bring to each mixer node: the DAC's
* midscale share, 31.5 units of 10 uA / 16 over two nodes
.param isurplus=9.84u

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       dc 0 ac 1 sin(0 {sign*emf*(1-held)*(1-quiet)} 2.44e9)
xboard    src pin rf_in   rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo=2.438e9 hold={held} low={quiet}
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0

* Static phase: DC return of the stack
* In phase lo0 the P_CS current enters mix_in and the N_CG current leaves
* mix_ip; in operation the other phases return it. A noiseless bench
* inductor across the I nodes carries it instead, open at 2.44 GHz.
lreturn   xdut.mix_ip  ret     1m
rreturn   ret     xdut.mix_in  {1m+(1-held)*1t} noisy=0

* Every phase low: the stack's share and the source resistance
* No switch joins an RF node, so the DAC current that the stack supplies in
* operation comes from noiseless bench sources, and noiseless resistors give
* each mixer node the source resistance that the LO-commutated RF nodes
* present, so the stage works at its operating noise gain. Their common
* point is held at vcm: with it floating, the operating point put the
* mixer nodes and outputs at the supply and the first stage off. It is a
* source set to vcm after a first operating point: driven from vcm by a
* controlled source, the operating point failed gmin and source stepping
* and fell back on ngspice's transient one. Noise that
* reaches the mixer nodes through the RF nodes at baseband is left out: the
* LO commutates it to its harmonics, and it reaches the IF only through
* duty-cycle mismatch.
isur_ip   vdd     xdut.mix_ip  {quiet*isurplus}
isur_in   vdd     xdut.mix_in  {quiet*isurplus}
isur_qp   vdd     xdut.mix_qp  {quiet*isurplus}
isur_qn   vdd     xdut.mix_qn  {quiet*isurplus}
rzs_ip    xdut.mix_ip  common  {zs+(1-quiet)*1t} noisy=0
rzs_in    xdut.mix_in  common  {zs+(1-quiet)*1t} noisy=0
rzs_qp    xdut.mix_qp  common  {zs+(1-quiet)*1t} noisy=0
rzs_qn    xdut.mix_qn  common  {zs+(1-quiet)*1t} noisy=0
vcommon   common  0       0.35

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

.control
set wr_singlescale
set wr_vecnames
set width=400

* RF side at the channel, phase lo0 held
alterparam lo = 1
reset
noise v(if_ip,if_in) vrf lin 1 2.44e9 2.44e9 1
print all > noise_rf.txt

* IF side at the IF, every phase low, common point at vcm
alterparam lo = 2
reset
op
let vcm_dc = v(xdut.vcm)
alter vcommon dc = $&vcm_dc
noise v(if_ip,if_in) vrf lin 1 2e6 2e6 1
print all > noise_if.txt

* Conversion gain with the LO running, tone of each sign
alterparam lo = 0
save v(src) v(pin) v(if_ip) v(if_in) v(if_qp) v(if_qn)
foreach sign 1 -1
  if $sign < 0
    set polarity = neg
  else
    set polarity = pos
  end
  alterparam sign = $sign
  reset
  tran 5p 80n
  let pin = v(pin)
  let iport = (v(src) - v(pin)) / 50
  let ifi = v(if_ip) - v(if_in)
  let ifq = v(if_qp) - v(if_qn)
  wrdata noise_gain_{$polarity}.txt pin iport ifi ifq
  rusage cputime
end
.endc
