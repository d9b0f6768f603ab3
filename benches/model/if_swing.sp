* ============================================================================
* if_swing.sp : IF stage transfer from mixer-node current to output
* ============================================================================
* Included by the model command after the corner header and the cells.
* A differential current into the mixer nodes, each returned to vcm
* through the core's DC source resistance (zs, set by the command), swept
* far enough to show where the outputs clip. The comparator loads the
* outputs as in the receiver.

vsup      vdd     0       {vdd}
venable   enable  0       {vdd}
xbias     enable vb_cg vb_p vcm iref_i iref_q iref_dac iref_dq iref_sb vdd 0 bias
xdq       iref_q   iref_q   0 0 sg13_lv_nmos w=3u   l=2u ng=1
xdd       iref_dac iref_dac 0 0 sg13_lv_nmos w=6.4u l=6u ng=8
xddq      iref_dq  iref_dq  0 0 sg13_lv_nmos w=6.4u l=6u ng=8
xdsb      iref_sb  iref_sb  0 0 sg13_lv_nmos w=8u   l=1u ng=1
vcommon   common  0       0.35
rzp       mp      common  {zs} noisy=0
rzn       mn      common  {zs} noisy=0
iin       mp      mn      dc 0
xload     mp mn op on vcm iref_i enable vdd 0 if_load
xcmp      op on 0 0 dec vdd 0 comparator
clp       op      0       1p
cln       on      0       1p

.control
set noaskquit
let vcm_dc = 0
op
let const.vcm_dc = v(vcm)
alter vcommon dc = $&vcm_dc
* The sweep below must match the current computed for each point
dc iin -2m 2m 20u
let vout = v(op) - v(on)
let k = 0
while k < length(vout)
  let current = -2e-3 + k * 20e-6
  let voltage = vout[k]
  echo "RESULT swing $&current $&voltage"
  let k = k + 1
end
.endc
