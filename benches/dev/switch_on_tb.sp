Upper switch on-current at full gate
* ==============================================================
* switch_on_tb.sp : one upper switch with its gate at vdd
* ==============================================================
.param vm=0.33
vsup  vdd 0 {vdd}
vd    d   0 0.7
vs    s   0 {vm}
XSU   d   vdd  s  0  sg13_lv_nmos w=45u l=0.13u ng=22 as=0 ad=0
XSL   s   vdd  sl 0  sg13_lv_nmos w=30u l=0.13u ng=15 as=0 ad=0
vsl   sl  0 {vm-0.1}
.control
foreach vmv 0.35 0.33 0.30 0.27 0.25
  alterparam vm=$vmv
  reset
  op
  let iu = -1e3*i(vd)
  let il = 1e3*i(vsl)
  echo "vm $vmv upper_on_ma $&iu lower_on_ma_at_0.1V $&il"
end
.endc
.end
