* ============================================================================
* surroundings.sp : RF port, package, LO and clock sources
* ============================================================================

* ----------------------------------------------------------------------------
* RF port and package
* ----------------------------------------------------------------------------
* 50 ohm port at the package pin, shunt matching coil to ground there, bond
* wire to the rf_in pad. Both inductors have a Q of 10 at 2.44 GHz, given as
* series resistance, which also makes the pad's DC path to ground.
.subckt rf_board src pin rf_in lmatch=7.5n
.param  wq=2*3.14159265*2.44e9/10
rport   src     pin     50
lmatch  pin     coil    {lmatch}
rmatch  coil    0       {wq*lmatch}
lbond   pin     bond    1n
rbond   bond    rf_in   {wq*1n}
.ends rf_board

* ----------------------------------------------------------------------------
* Four-phase LO
* ----------------------------------------------------------------------------
* 25% phases, 0 to vdd, each through 100 ohm. Phase k is high while the LO
* angle lies within 45 degrees of k quarter turns, so neighbouring phases
* cross at vdd/2. The tanh edges take 30 ps from 10% to 90% and have no
* corners, which spares ngspice a breakpoint at each of the 16 corners of
* a trapezoidal LO period. hold = 1 stops the LO in phase lo0, and low = 1
* holds every phase low.
* A running LO starts with every phase high and blends into its phases over
* the first nanosecond. The operating point then has every switch on, so
* the mixer nodes share the stack's DC as they do over an LO period; from
* one phase on, the stack balance took about 80 ns to settle at tt and the
* I/Q phase moved by 20 degrees meanwhile.
.subckt lo_quad lo0 lo90 lo180 lo270 flo=2.438e9 hold=0 low=0
.param  sharp={2.197/(0.7071*2*3.14159265*flo*30p)} run={(1-hold)*(1-low)}
.func   blend() {min(time/1n, 1)}
blo0    s0   0  v = {vdd*hold} + {run}*((1-blend())*{vdd} + blend()*{vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time)-0.7071068))))
blo90   s90  0  v = {run}*((1-blend())*{vdd} + blend()*{vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time-pi/2)-0.7071068))))
blo180  s180 0  v = {run}*((1-blend())*{vdd} + blend()*{vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time-pi)-0.7071068))))
blo270  s270 0  v = {run}*((1-blend())*{vdd} + blend()*{vdd/2}*(1+tanh({sharp}*(cos(2*pi*{flo}*time-3*pi/2)-0.7071068))))
rlo0    s0   lo0   100
rlo90   s90  lo90  100
rlo180  s180 lo180 100
rlo270  s270 lo270 100
.ends lo_quad

* ----------------------------------------------------------------------------
* Calibration clock
* ----------------------------------------------------------------------------
* 16 MHz, 100 ps edges through 100 ohm, first rising edge at 0.
.subckt cal_clock clk
vclk    s    0  pulse(0 {vdd} 0 100p 100p {31.25n-100p} 62.5n)
rclk    s    clk  100
.ends cal_clock

