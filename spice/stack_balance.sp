* ==============================================================
* stack_balance.sp : mixer-node common mode held through P_CS
* ==============================================================
* Senses the mean of the four mixer nets against vcm and trims vb_p about
* the P_CS replica's own feed: the sense side's output sinks from vb_p and
* a copy of the reference side's current sources into it, so a higher
* mean lowers the sink, raises the source, raises vb_p and takes current
* out of P_CS. Each net drives one gate of four equal input devices, so
* the loop adds no sink or resistor noise at a mixer node; its own noise
* reaches the nodes only through P_CS, as common mode. NMOS bulks at vss;
* PMOS bulks at vdd, except the input devices, which sit on their tail
* for headroom at vcm.
.subckt stack_balance mix_ip mix_in mix_qp mix_qn vcm vb_p ibias en vdd vss

* enable inverters
XMI1N  enb    en     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMI1P  enb    en     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0
XMI2N  en_i   enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMI2P  en_i   enb    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0

* reference mirror
XMB0   ibias  ibias  vss  vss  sg13_lv_nmos w=8u    l=1u    ng=1  as=0 ad=0   $ 10 uA in
XMB1   pb     ibias  vss  vss  sg13_lv_nmos w=8u    l=1u    ng=1  as=0 ad=0
XMB2   pb     pb     vdd  vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=0 ad=0

* tail
XMT    t      pb     vdd  vdd  sg13_lv_pmos w=16u   l=1u    ng=4  as=0 ad=0   $ 20 uA

* sense side, one device a net
XMSA   x      mix_ip t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ weak inversion, narrow to lift t and the sink's reach
XMSB   x      mix_in t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMSC   x      mix_qp t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMSD   x      mix_qn t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0

* reference side at vcm, drawn alike
XMRA   d      vcm    t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMRB   d      vcm    t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMRC   d      vcm    t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMRD   d      vcm    t    t    sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0

* mirror load
XML1   d      d      vss  vss  sg13_lv_nmos w=4u    l=2u    ng=1  as=0 ad=0
XML2   x      d      vss  vss  sg13_lv_nmos w=4u    l=2u    ng=1  as=0 ad=0

* compensation
XCX    x      vss    cap_cmim  w=45u   l=45u                                  $ 3 pF, dominant pole near 150 kHz

* output sink
XMO    vb_p   x      so   vss  sg13_lv_nmos w=4u    l=1u    ng=1  as=0 ad=0   $ x, and so its reach, stays under t
XRO    so     vss    vss       rppd         w=1u    l=45u   b=0               $ 12 kohm, g_m a sixth of the replica's

* reference-side source
* With the mixer nets far above vcm the sink is off and the source keeps
* pulling vb_p up, so P_CS cannot hold the nets there with the IF stages'
* inputs cut off.
XMY    yd     d      vss  vss  sg13_lv_nmos w=4u    l=2u    ng=1  as=0 ad=0   $ copies the reference side's current
XMYD   yd     yd     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMU    vb_p   yd     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ sources 0 to 20 uA, 10 uA at balance

* disable switches
XMD1   pb     en_i   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0 ad=0   $ tail off
XMD2   x      enb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0 ad=0   $ sink off
XMD3   ibias  enb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0 ad=0
XMD4   yd     en_i   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0   $ source off

* wire loads
XCW1   x      vss    cparasitic c=10f
XCW2   t      vss    cparasitic c=10f

.ends stack_balance
