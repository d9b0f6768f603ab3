* ============================================================================
* rf_blocks.sp : LNA and mixer small-signal parameters at one LO phase
* ============================================================================
* Included by the model command after the corner header and the cells.
* The LO is stopped in phase lo0, so one lower switch joins rf_p to mix_ip
* and one upper switch joins rf_n to mix_in, each carrying the whole stack
* current as it does for a quarter of every period.

vsup      vdd     0       {vdd}
vrf       src     0       dc 0 ac 1
xboard    src pin rf_in   rf_board lmatch=7.5n
xlo       lo0 lo90 lo180 lo270 lo_quad hold=1
vclk      clk_cal 0       0
venable   enable  0       {vdd}
vmute     rf_mute 0       0
vhalf     half_step 0     0
vclken    cmp_clk_en 0    0

* DC return of the stack
* In phase lo0 the P_CS current enters mix_in and the N_CG current leaves
* mix_ip; in operation the other phases return it. A bench inductor across
* the I nodes carries it instead, open at 2.44 GHz.
lreturn   xdut.mix_ip  xdut.mix_in  1m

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

* Test currents
* One at a time, each RF node and the mixer node that its conducting switch
* reaches: the two-port between them gives the node's own shunt admittance
* and the switch.
irfp      0 xdut.xcore.rf_p   dc 0 ac 0
imip      0 xdut.mix_ip       dc 0 ac 0
irfn      0 xdut.xcore.rf_n   dc 0 ac 0
imin      0 xdut.mix_in       dc 0 ac 0

* IF outputs
cload_ip  if_ip 0 1p
cload_in  if_in 0 1p
cload_qp  if_qp 0 1p
cload_qn  if_qn 0 1p

xdut rf_in lo0 lo90 lo180 lo270 clk_cal enable rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd 0 blixer_analog

.control
set noaskquit
op
echo "RESULT gm_cg $&@n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[gm]"
echo "RESULT gmb_cg $&@n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[gmb]"
echo "RESULT gds_cg $&@n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[gds]"
echo "RESULT id_cg $&@n.xdut.xcore.xlna_xmcg.nsg13_lv_nmos[ids]"
echo "RESULT gm_cs $&@n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[gm]"
echo "RESULT gds_cs $&@n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[gds]"
echo "RESULT id_cs $&@n.xdut.xcore.xlna_xmcs.nsg13_lv_pmos[ids]"
echo "RESULT vcm $&v(xdut.vcm)"

* Input network: pad and P_CS gate against the pin
ac lin 1 2.44e9 2.44e9
let pad = v(rf_in) / v(pin)
let gate = v(xdut.xcore.xlna_g_cs) / v(rf_in)
let re = real(pad)
let im = imag(pad)
echo "RESULT pad $&re $&im"
let re = real(gate)
let im = imag(gate)
echo "RESULT gate $&re $&im"

* Two-ports rf_p to mix_ip and rf_n to mix_in
* A test current into each end in turn; its voltages give one column of
* the impedance matrix.
alter @vrf[acmag] = 0
alter @irfp[acmag] = 1
ac lin 1 2.44e9 2.44e9
let re = real(v(xdut.xcore.rf_p))
let im = imag(v(xdut.xcore.rf_p))
echo "RESULT z11 p $&re $&im"
let re = real(v(xdut.mix_ip))
let im = imag(v(xdut.mix_ip))
echo "RESULT z21 p $&re $&im"
alter @irfp[acmag] = 0
alter @imip[acmag] = 1
ac lin 1 2.44e9 2.44e9
let re = real(v(xdut.xcore.rf_p))
let im = imag(v(xdut.xcore.rf_p))
echo "RESULT z12 p $&re $&im"
let re = real(v(xdut.mix_ip))
let im = imag(v(xdut.mix_ip))
echo "RESULT z22 p $&re $&im"
alter @imip[acmag] = 0
alter @irfn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let re = real(v(xdut.xcore.rf_n))
let im = imag(v(xdut.xcore.rf_n))
echo "RESULT z11 n $&re $&im"
let re = real(v(xdut.mix_in))
let im = imag(v(xdut.mix_in))
echo "RESULT z21 n $&re $&im"
alter @irfn[acmag] = 0
alter @imin[acmag] = 1
ac lin 1 2.44e9 2.44e9
let re = real(v(xdut.xcore.rf_n))
let im = imag(v(xdut.xcore.rf_n))
echo "RESULT z12 n $&re $&im"
let re = real(v(xdut.mix_in))
let im = imag(v(xdut.mix_in))
echo "RESULT z22 n $&re $&im"
alter @imin[acmag] = 0
.endc
