* ============================================================================
* if_blocks.sp : IF stage, feedback network and trim DAC parameters
* ============================================================================
* Included by the model command after the corner header and the cells.
* Two copies of the IF stage share the bias block: in the first the
* mixer nodes are driven and the outputs are free, which gives the
* amplifier's gain with R_F and C_F loading it; in the second the outputs
* are driven too, and the current into the held mixer node gives the
* feedback admittance. The trim DAC steers into nodes held at vcm.

vsup      vdd     0       {vdd}
venable   enable  0       {vdd}
xbias     enable vb_cg vb_p vcm iref_a iref_b iref_dac iref_dq iref_sb vdd 0 bias

* References that no block here uses end in diodes
xdq       iref_dq iref_dq 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdsb      iref_sb iref_sb 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Gain: mixer nodes driven about vcm, outputs loaded as in the receiver
vap       amp     0       dc 0.35 ac 0.5
van       amn     0       dc 0.35 ac -0.5
xloada    amp amn aop aon vcm iref_a enable vdd 0 if_load
xcmpa     aop aon 0 0 acmp vdd 0 comparator
cloadap   aop     0       1p
cloadan   aon     0       1p

* Feedback admittance: both ends driven
vbp       bmp     0       dc 0.35
vbn       bmn     0       dc 0.35
vbop      bop     0       dc 0.40 ac 1
vbon      bon     0       dc 0.40
xloadb    bmp bmn bop bon vcm iref_b enable vdd 0 if_load

* Trim DAC into nodes held at vcm, midscale and one step above
vdp       dacp    0       dc 0.35
vdn       dacn    0       dc 0.35
vc4       code4   0       {vdd}
vc3       code3   0       0
vc2       code2   0       0
vc1       code1   0       0
vc0       code0   0       0
vchalf    half    0       0
xdac      code4 code3 code2 code1 code0 half dacp dacn iref_dac vdd 0 trim_dac

.control
set noaskquit

* Bookkeeping in the const plot, made there before the first analysis
let vcm_dc = 0
let vout_dc = 0
let vhigh = 0

* Nodes held at vcm, outputs of the second stage at the first's
op
let const.vcm_dc = v(vcm)
let const.vhigh = v(vdd)
let const.vout_dc = (v(aop) + v(aon)) / 2
alter vap dc = $&vcm_dc
alter van dc = $&vcm_dc
alter vbp dc = $&vcm_dc
alter vbn dc = $&vcm_dc
alter vdp dc = $&vcm_dc
alter vdn dc = $&vcm_dc
op
let const.vout_dc = (v(aop) + v(aon)) / 2
alter vbop dc = $&vout_dc
alter vbon dc = $&vout_dc
op
echo "RESULT vcm $&vcm_dc"
echo "RESULT vout $&vout_dc"
echo "RESULT dac_p_16 $&i(vdp)"
echo "RESULT dac_n_16 $&i(vdn)"
alter vc0 dc = $&vhigh
op
echo "RESULT dac_p_17 $&i(vdp)"
echo "RESULT dac_n_17 $&i(vdn)"
alter vc0 dc = 0

* Amplifier gain and feedback admittance against frequency
ac dec 20 1e4 1e10
let gain = v(aop) - v(aon)
let admittance = i(vbp)
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let gr = real(gain[k])
  let gi = imag(gain[k])
  let yr = real(admittance[k])
  let yi = imag(admittance[k])
  echo "RESULT ac $&f $&gr $&gi $&yr $&yi"
  let k = k + 1
end

* Output noise of the first stage with its mixer nodes held
noise v(aop,aon) vap lin 1 2e6 2e6
let onoise = onoise_spectrum
echo "RESULT output_noise $&onoise"
.endc
