* ============================================================================
* blixer_analog.sp : analog top, every block wired
* ============================================================================
.subckt blixer_analog rf_in lo0 lo90 lo180 lo270 clk_cal enable
+ rf_mute half_step cmp_clk_en
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ cmp_i cmp_q if_ip if_in if_qp if_qn vdd vss

* LNA and mixer
xcore   rf_in lo0 lo90 lo180 lo270 enable rf_mute vb_cg vb_p
+       mix_ip mix_in mix_qp mix_qn vdd vss core

* Bias and references
xbias   enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd vss bias

* Transimpedance stages
xload_i mix_ip mix_in if_ip if_in vcm iref_ifi enable vdd vss if_load
xload_q mix_qp mix_qn if_qp if_qn vcm iref_ifq enable vdd vss if_load

* Stack balance
* Holds the mean of the four mixer nets at vcm through P_CS's gate.
xbal    mix_ip mix_in mix_qp mix_qn vcm vb_p iref_sb enable vdd vss stack_balance

* Trim DACs
* A current sunk from a mixer node raises the IF pin of the same side, so
* each DAC's ifn port, which a 1 sinks from, goes to the positive side.
xdac_i  trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 half_step mix_in mix_ip iref_dac_i vdd vss trim_dac
xdac_q  trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 half_step mix_qn mix_qp iref_dac_q vdd vss trim_dac

* Comparators
xcmp_i  if_ip if_in clk_cal cmp_clk_en cmp_i vdd vss comparator
xcmp_q  if_qp if_qn clk_cal cmp_clk_en cmp_q vdd vss comparator

* RF pad
* An 80 um pad on the top metals over substrate, ESD devices not included.
xw_pad  rf_in   vss cparasitic c=100f

* Wire loads between blocks
* Mixer nodes run from the core to the stages and DACs, IF pins from the
* stages past the comparators (about 150 um of Metal3 each); bias lines
* cross the floorplan (about 300 um each).
xw_mip  mix_ip  vss cparasitic c=20f
xw_min  mix_in  vss cparasitic c=20f
xw_mqp  mix_qp  vss cparasitic c=20f
xw_mqn  mix_qn  vss cparasitic c=20f
xw_ip   if_ip   vss cparasitic c=20f
xw_in   if_in   vss cparasitic c=20f
xw_qp   if_qp   vss cparasitic c=20f
xw_qn   if_qn   vss cparasitic c=20f
xw_vbcg vb_cg   vss cparasitic c=30f
xw_vbp  vb_p    vss cparasitic c=30f
xw_vcm  vcm     vss cparasitic c=30f
.ends blixer_analog
