* ==============================================================
* core.sp : LNA and quadrature mixer, the drawn RF core
* ==============================================================
.subckt core rf_in lo0 lo90 lo180 lo270 en mute vb_cg vb_p mix_ip mix_in mix_qp mix_qn vdd vss

XLNA   rf_in  rf_p   rf_n   vb_cg  vb_p   mute   vdd    vss    lna
XMIX   rf_p   rf_n   lo0    lo90   lo180  lo270  en     mix_ip  mix_in  mix_qp  mix_qn  vdd  vss  mixer

.ends core
