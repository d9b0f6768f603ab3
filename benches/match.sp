match : input match of the core with its IF stages, LO running
* ============================================================================
* match.sp : S11 of the core, loaded by its IF stages, one channel
* ============================================================================
.include ../spice/bias.sp
.include ../spice/if_load.sp
.include ../spice/stack_balance.sp
.include common/surroundings.sp

.param vdd=1.2
.param frf=2.44e9
.param lmatch=7.5n
* -50 dBm available from the 50 ohm port: 2 mV peak EMF
.param emf=2m
.param sign=1

* Supplies and pins
vsup      vdd     0       {vdd}
vrf       src     0       sin(0 {sign*emf} {frf})
xboard    src pin rf_in   rf_board lmatch={lmatch}
xlo       lo0 lo90 lo180 lo270 lo_quad flo={frf-2e6}
venable   enable  0       {vdd}
vmute     rf_mute 0       0

* Core, bias, stack balance and IF stages
xcore     rf_in lo0 lo90 lo180 lo270 enable rf_mute vb_cg vb_p
+         mix_ip mix_in mix_qp mix_qn vdd 0 core
xbias     enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd 0 bias
xbal      mix_ip mix_in mix_qp mix_qn vcm vb_p iref_sb enable vdd 0 stack_balance
xload_i   mix_ip mix_in if_ip if_in vcm iref_ifi enable vdd 0 if_load
xload_q   mix_qp mix_qn if_qp if_qn vcm iref_ifq enable vdd 0 if_load

* Trim DAC stand-ins
* Each DAC sinks 31.5 units of 10 uA / 16, about 19.7 uA, half from each
* side at midscale; the references end in diodes as in the DACs.
xdref_i   iref_dac_i iref_dac_i 0 0 sg13_lv_nmos w=12.8u l=6u ng=16
xdref_q   iref_dac_q iref_dac_q 0 0 sg13_lv_nmos w=12.8u l=6u ng=16
idac_ip   mix_ip  0  9.84u
idac_in   mix_in  0  9.84u
idac_qp   mix_qp  0  9.84u
idac_qn   mix_qn  0  9.84u

* IF outputs, pins and comparator inputs
cload_ip  if_ip 0 1.02p
cload_in  if_in 0 1.02p
cload_qp  if_qp 0 1.02p
cload_qn  if_qn 0 1.02p

* Two runs with the tone's sign reversed
* The LO leaking to the pin 2 MHz below the tone is the same in both runs
* and cancels in their difference, so a short window gives the match.
.control
set wr_singlescale
set wr_vecnames
save v(src) v(pin)
* Step ceiling 7 ps: beside the 5 ps ceiling at tt and 2.44 GHz on the
* drawn core, S11 moved by 0.007 dB for 0.80 of the CPU.
foreach sign 1 -1
  if $sign < 0
    set polarity = neg
    alterparam sign = -1
    reset
  else
    set polarity = pos
  end
  tran 7p 50n
  let pin = v(pin)
  let iport = (v(src) - v(pin)) / 50
  wrdata match_{$polarity}.txt pin iport
  rusage cputime
end
.endc
