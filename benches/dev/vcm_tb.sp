vcm : mixer common mode reference of the bias block, operating point
* ============================================================================
* vcm_tb.sp : vcm reference and its replica nodes
* ============================================================================
.include ../../spice/bias.sp
.param vdd=1.2

* Supply, enable and reference loads
vdd  vdd  0 {vdd}
ven  en   0 {vdd}
xb   en vb_cg vb_p vcm r1 r2 r3 r4 r5 vdd 0 bias
xl1  r1   r1  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl2  r2   r2  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl3  r3   r3  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl4  r4   r4  0  0 sg13_lv_nmos w=2u l=1u ng=1
xl5  r5   r5  0  0 sg13_lv_nmos w=2u l=1u ng=1

.control
op
let vcm_v = v(vcm)
let gt_v = v(xb.gt)
let vbcg_v = v(vb_cg)
let idd_ua = -1e6*i(vdd)
let iunit_ua = 1e6*abs(@n.xb.xmp1.nsg13_lv_pmos[ids])
print vcm_v gt_v vbcg_v idd_ua iunit_ua
.endc
.end
