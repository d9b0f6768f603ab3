* ============================================================================
* if_offset.sp : IF stage output offsets of one mismatch draw
* ============================================================================
* Included by the model command after a mismatch header and the cells.
* Both stages see at each mixer node the core's DC source resistance with
* the LO running (zs, set by the command), returned to a point held at
* vcm, so each works at its operating offset gain.

vsup      vdd     0       {vdd}
venable   enable  0       {vdd}
xbias     enable vb_cg vb_p vcm iref_i iref_q iref_dac iref_dq iref_sb vdd 0 bias
xdd       iref_dac iref_dac 0 0 sg13_lv_nmos w=6.4u l=6u ng=8
xdq       iref_dq  iref_dq  0 0 sg13_lv_nmos w=6.4u l=6u ng=8
xdsb      iref_sb  iref_sb  0 0 sg13_lv_nmos w=8u   l=1u ng=1
vcommon   common  0       0.35
rzip      ip      common  {zs} noisy=0
rzin      in      common  {zs} noisy=0
rzqp      qp      common  {zs} noisy=0
rzqn      qn      common  {zs} noisy=0
xload_i   ip in oip oin vcm iref_i enable vdd 0 if_load
xload_q   qp qn oqp oqn vcm iref_q enable vdd 0 if_load

.control
set noaskquit
let vcm_dc = 0
op
let const.vcm_dc = v(vcm)
alter vcommon dc = $&vcm_dc
op
let oi = v(oip) - v(oin)
let oq = v(oqp) - v(oqn)
echo "RESULT offset $&oi"
echo "RESULT offset $&oq"
.endc
