* ==============================================================
* lna.sp : CG-CS noise-cancelling balun LNA with mute
* ==============================================================
.subckt lna rf_in rf_p rf_n vb_cg vb_p mute vdd vss

* common-gate device
* bulk at vss; the bias replica is one 4 um finger of N_CG
XMCG    rf_p    g_cg    rf_in   vss     sg13_lv_nmos w=96u    l=0.13u  ng=24    as=0     ad=0  $ gm 20 mS at 2.0 mA sets R_in
XRCG    vb_cg   g_cg    vss     rppd         w=1u     l=12u    b=0                $ 3.2 k, tau 10 ns with XCCG
XCCG    g_cg    vss     cap_cmim     w=45u    l=45u                               $ 3.0 pF, gate quiet at RF

* common-source PMOS
* bulk at vdd (its source); the bias replica is one 4 um finger of P_CS
XMCS    rf_n    g_cs    vdd     vdd     sg13_lv_pmos w=160u   l=0.13u  ng=40    as=0     ad=0  $ gm 20 mS at 2.2 mA, cancels CG noise
XCAC    rf_in   g_cs    cap_cmim     w=60u    l=60u                               $ 5.3 pF coupling, under 0.7 dB loss
XRCS    vb_p    g_cs    vss     rppd         w=1u     l=5.6u   b=0                $ 1.5 k, a pole near 12 MHz in the stack-balance loop

* mute input inverters
* mute_g drives about 330 um of switch gate, about 0.6 pF.
XMI1N   mute_b  mute    vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XMI1P   mute_b  mute    vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1     as=0     ad=0
XMI2N   mute_g  mute_b  vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1     as=0     ad=0
XMI2P   mute_g  mute_b  vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=2     as=0     ad=0

* Mute
* RF is shunted only through capacitors, so no DC flows in the mute and the
* stack's operating point hardly moves (0.4% at tt). Every switch sits
* in a capacitor's inner leg at ground DC, so it has the full 1.2 V of gate
* drive; the rppd resistors hold the inner nodes there while it is off.
* Each capacitor's bottom plate faces the switch, and its Metal5 plate
* (about 7 aF/um2 to substrate) is the off-state load that the RF node sees.

* pad shunt
* The kit's MIM may not exceed 5625 um2 in one piece (MIM.g), so each
* 21 pF capacitor is four 60 um units in parallel (m=4), the same area.
* The pad sits behind the 1 nH bond wire (j15 ohm), so a shunt here alone
* takes off little; with the stack bridge the mute gives 36 dB at tt.
XCMP    rf_in   mute_p  cap_cmim     w=60u    l=60u    m=4                        $ 21 pF, -j3.1 ohm at 2.44 GHz
XMMP    mute_p  mute_g  vss     vss     sg13_lv_nmos w=200u   l=0.13u  ng=50    as=0     ad=0  $ wide: on-resistance sets the depth
XRMP    mute_p  vss     vss     rppd         w=0.5u   l=40u    b=0                $ 20 kohm hold

* stack bridge
* Across rf_p and rf_n the stack's signal current returns from P_CS to
* N_CG without entering the mixer. Both inner nodes take equal charge when
* the switch opens, which reaches the mixer nodes as common mode.
XCMBP   rf_p    mute_bp cap_cmim     w=60u    l=60u    m=4                        $ 21 pF
XCMBN   rf_n    mute_bn cap_cmim     w=60u    l=60u    m=4                        $ 21 pF
XMMB    mute_bp mute_g  mute_bn vss     sg13_lv_nmos w=120u   l=0.13u  ng=30    as=0     ad=0  $ full drive, inner nodes at 0 V
XRMBP   mute_bp vss     vss     rppd         w=0.5u   l=40u    b=0                $ 20 kohm hold
XRMBN   mute_bn vss     vss     rppd         w=0.5u   l=40u    b=0

.ends lna
