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
* mute_g drives the 200 um pad switch, about 0.35 pF of gate.
XMI1N   mute_b  mute    vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XMI1P   mute_b  mute    vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1     as=0     ad=0
XMI2N   mute_g  mute_b  vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1     as=0     ad=0
XMI2P   mute_g  mute_b  vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=2     as=0     ad=0

* Mute
* RF is shunted at the pad only, through a capacitor, so no DC flows in the
* mute and the stack's operating point hardly moves. The mute acts ahead of
* N_CG and P_CS: the mixer's RF nodes are commutated by the LO, so a
* capacitance on them turns mismatch into an IF offset that would move
* with the mute's state. The switch sits in the capacitor's inner leg at
* ground DC, so it has the full 1.2 V of gate drive; the rppd resistor
* holds the inner node there while it is off. The capacitor's bottom plate
* faces the switch, and its Metal5 plate (about 7 aF/um2 to substrate) is
* the off-state load that the pad sees.

* pad shunt
* The kit's MIM may not exceed 5625 um2 in one piece (MIM.g), so the
* 21 pF capacitor is four 60 um units in parallel (m=4), the same area.
* The pad sits behind the 1 nH bond wire (j15 ohm) and the 50 ohm port,
* so this shunt alone sets the mute's depth: 13 to 17 dB at the IF at tt.
XCMP    rf_in   mute_p  cap_cmim     w=60u    l=60u    m=4                        $ 21 pF, -j3.1 ohm at 2.44 GHz
XMMP    mute_p  mute_g  vss     vss     sg13_lv_nmos w=200u   l=0.13u  ng=50    as=0     ad=0  $ wide: on-resistance sets the depth
XRMP    mute_p  vss     vss     rppd         w=0.5u   l=40u    b=0                $ 20 kohm hold

.ends lna
