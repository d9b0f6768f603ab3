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
XMI1N   mute_b  mute    vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XMI1P   mute_b  mute    vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1     as=0     ad=0
XMI2N   mute_g  mute_b  vss     vss     sg13_lv_nmos w=2u     l=0.13u  ng=1     as=0     ad=0
XMI2P   mute_g  mute_b  vdd     vdd     sg13_lv_pmos w=4u     l=0.13u  ng=2     as=0     ad=0

* pad shunt switch
XMSH    rf_in   mute_g  vss     vss     sg13_lv_nmos w=96u    l=0.13u  ng=24    as=0     ad=0  $ a few ohm when muted, estimate

.ends lna
