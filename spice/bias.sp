* ==============================================================
* bias.sp : constant-gm bias, LNA replicas and IF references
* ==============================================================
* NMOS bulks at vss. PMOS bulks at vdd, except MP2 on its own source.
.subckt bias enable vb_cg vb_p vcm iref_ifi iref_ifq iref_dac_i iref_dac_q iref_sb vdd vss

* enable inverters
XMI1N  enb    enable vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMI1P  enb    enable vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0
XMI2N  en_i   enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMI2P  en_i   enb    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0

* beta multiplier, PMOS side
XMP1   pg     pg     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ 10 uA unit
XMP2   ng     pg     ps   ps   sg13_lv_pmos w=16u   l=1u    ng=4  as=0 ad=0   $ K = 4, no body effect
XRS    vdd    ps     vss       rppd         w=1u    l=53u   b=0               $ 13.7 kohm, gm(MP1) = 1/RS

* cascoded NMOS mirror
* The lv NMOS has an Early voltage of only 3 to 5 V at any length, so the
* mirror is cascoded to hold the core current over the last 5% of a supply ramp.
XMN1   na     ng     vss  vss  sg13_lv_nmos w=4u    l=1u    ng=1  as=0 ad=0
XMC1   ng     vbn    na   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=0 ad=0
XMN2   nb     ng     vss  vss  sg13_lv_nmos w=4u    l=1u    ng=1  as=0 ad=0
XMC2   pg     vbn    nb   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=0 ad=0

* cascode gate bias
XMB1   vbn    pg     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ a full unit, for a fast wake
XMB2   vbn    vbn    vss  vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1  as=0 ad=0   $ 8x the cascode density

* start-up leg
* The kick holds pg low until 1/8 of the core current outweighs the weak
* pull-down on x. Sensing ng instead released it with the cascodes starved.
XMS1   x      pg     vdd  vdd  sg13_lv_pmos w=1u    l=2u    ng=1  as=0 ad=0   $ 1/8 of the core current
XMS2   x      en_i   vss  vss  sg13_lv_nmos w=0.15u l=40u   ng=1  as=0 ad=0   $ 0.6 uA pull-down
XMS3   pg     st     vss  vss  sg13_lv_nmos w=0.5u  l=1u    ng=1  as=0 ad=0   $ kick
XMS4   st     x      vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMS5   st     x      vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0
XMS6   x      en_i   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0 ad=0   $ no kick while disabled

* disable switches
XMD1   ng     enb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0 ad=0
XMD2   pg     en_i   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0 ad=0
XMD3   vb_cg  enb    vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0 ad=0   $ N_CG off
XMD4   vb_p   en_i   vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=1  as=0 ad=0   $ P_CS off
XMD5   vbn    enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0

* reference outputs
XMO1   iref_ifi   pg vdd vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ 10 uA each
XMO2   iref_ifq   pg vdd vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMO5   iref_sb    pg vdd vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ stack balance

* DAC reference voltage
* The trim step is I_unit x R_F, so each DAC reference is V/R with R an
* rppd like R_F, and the step follows V alone. V is the source-gate voltage
* of a PMOS at the constant-gm current density, turned to face vss: its
* overdrive rises with temperature about as fast as its threshold falls,
* and it takes no part of vdd.
XMG1   vrd    pg     vdd  vdd  sg13_lv_pmos w=1u    l=1u    ng=1  as=0 ad=0   $ 2.5 uA, XMP1's density
XMG2   vss    vss    vrd  vrd  sg13_lv_pmos w=1u    l=1u    ng=1  as=0 ad=0   $ V = 0.595 V at tt, bulk on source
XMG3   vrd    enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0   $ V off

* I reference, V over R
* The Miller capacitor makes gi the dominant pole. Its series resistor
* moves the pass device's zero into the left half-plane, which took the
* phase margin at ss_cold from 41 to 76 degrees. The 2 uA tail slews gi
* down from vdd at wake about as fast as the sinks' gates charge.
XMAI1  pai    ng     vss  vss  sg13_lv_nmos w=2u    l=2.5u  ng=1  as=0 ad=0   $ 2 uA tail
XMAI2  dai    xi     pai  vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0 ad=0   $ R side, diode load
XMAI3  gi     vrd    pai  vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0 ad=0
XMAI4  dai    dai    vdd  vdd  sg13_lv_pmos w=1u    l=2u    ng=1  as=0 ad=0
XMAI5  gi     dai    vdd  vdd  sg13_lv_pmos w=1u    l=2u    ng=1  as=0 ad=0
XMPI   xi     gi     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0   $ pass, V/R = 4.2 uA at tt
XMCI   iref_dac_i gi vdd  vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=0 ad=0   $ copy, twice the pass
XRDI   xi     vss    vss       rppd         w=1u    l=568u  b=0               $ 143 kohm, sets the step
XCCI   gi     zi     cap_cmim  w=11u   l=11u                                  $ 0.2 pF, Miller
XRZI   zi     xi     vss       rppd         w=1u    l=120u  b=0               $ 31 kohm, zero into the left half-plane
XMDI   gi     en_i   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0 ad=0   $ off

* Q reference
XMAQ1  paq    ng     vss  vss  sg13_lv_nmos w=2u    l=2.5u  ng=1  as=0 ad=0
XMAQ2  daq    xq     paq  vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0 ad=0
XMAQ3  gq     vrd    paq  vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0 ad=0
XMAQ4  daq    daq    vdd  vdd  sg13_lv_pmos w=1u    l=2u    ng=1  as=0 ad=0
XMAQ5  gq     daq    vdd  vdd  sg13_lv_pmos w=1u    l=2u    ng=1  as=0 ad=0
XMPQ   xq     gq     vdd  vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=0 ad=0
XMCQ   iref_dac_q gq vdd  vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=0 ad=0
XRDQ   xq     vss    vss       rppd         w=1u    l=568u  b=0
XCCQ   gq     zq     cap_cmim  w=11u   l=11u
XRZQ   zq     xq     vss       rppd         w=1u    l=120u  b=0
XMDQ   gq     en_i   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0 ad=0

* N_CG replica, one finger of 24
* The replica runs at Vds = Vgs while the N_CG drain sits near 0.37 V, so it
* is fed 94 uA rather than 2.0 mA / 24 to give 2.0 mA in N_CG at tt.
XMF1   vb_cg  pg     vdd  vdd  sg13_lv_pmos w=38.4u l=1u    ng=4  as=0 ad=0   $ 9.4 units
XMR1   vb_cg  vb_cg  rs1  vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=0 ad=0
XRR1   rs1    vss    vss       rppd         w=2u    l=2.08u b=0               $ 312 ohm, 24 x 13 ohm pad path

* P_CS replica, one finger of 40
* The stack-balance amplifier sinks from vb_p and sources into it about
* this feed, so the feed is the centre of what P_CS needs over the
* corners and the amplifier trims both ways.
XMF2   nf     ng     vss  vss  sg13_lv_nmos w=14u   l=1u    ng=2  as=0 ad=0   $ 3.5 units
XMC3   vb_p   vbn    nf   vss  sg13_lv_nmos w=14u   l=0.5u  ng=2  as=0 ad=0
XMR2   vb_p   vb_p   vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=1  as=0 ad=0

* wake boost on vb_p
* P_CS's gate holds 5.6 pF behind 1.5 kohm, which the feed alone brought
* down from vdd in about 100 ns. While a quarter finger at vb_p carries
* less than the 5 uA sink, ws stays low and XMWB pulls vb_p down hard;
* it lets go near half of the finger's final current.
XMWS   ws     vb_p   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0   $ quarter replica finger
XMWR   ws     ng     vss  vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0 ad=0   $ 5 uA
XMWB   vss    ws     vb_p vb_p sg13_lv_pmos w=8u    l=0.13u ng=2  as=0 ad=0   $ boost, bulk on vb_p
XMWD   ws     en_i   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0 ad=0   $ boost off while disabled

* mixer common mode
* vcm is the drain of a half finger of N_CG on its share of the pad
* resistance, held by a source follower whose gate is a diode. It tracks
* N_CG's overdrive and the pad drop over process, temperature and the
* passives, and sits up to 50 mV under N_CG's saturation edge, because
* at 1.08 V the upper quad's gate drive, not N_CG, limits the gain.
XMVB   vcm    vb_cg  rsv  vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0 ad=0   $ N_CG half finger, about 35 uA
XRVB   rsv    vss    vss       rppd         w=2u    l=4.16u b=0               $ 624 ohm, 48 x 13 ohm
XMVT   vdd    gt     vcm  vss  sg13_lv_nmos w=8u    l=0.52u ng=2  as=0 ad=0   $ follower, 4 um2, so the replica adds about 8 mV sigma to vcm
XMVF   gt     pg     vdd  vdd  sg13_lv_pmos w=16u   l=1u    ng=4  as=0 ad=0   $ 40 uA
XMVD   gt     gt     rsd  vss  sg13_lv_nmos w=1u    l=0.52u ng=1  as=0 ad=0   $ nine times XMVT's density sets the level
XRVD   rsd    vss    vss       rppd         w=2u    l=4.16u b=0               $ same pad share
XMD6   gt     enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0   $ follower off
XMD7   vcm    enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XCV    vcm    vss    cap_cmim  w=18u   l=18u                                  $ 0.5 pF, quiet reference

* wire loads
XCW1   pg     vss    cparasitic c=20f
XCW2   ng     vss    cparasitic c=20f
XCW3   vrd    vss    cparasitic c=20f
XCW4   xi     vss    cparasitic c=20f
XCW5   xq     vss    cparasitic c=20f
XCW6   gi     vss    cparasitic c=10f
XCW7   gq     vss    cparasitic c=10f

.ends bias
