* ==============================================================
* if_load.sp : transimpedance IF stage with its output CM loop
* ==============================================================
* NMOS bulks at vss. PMOS bulks at vdd, except the two input pairs,
* which sit on their own tails for headroom at vcm.
* A current sunk from mixp raises outp, so a DAC unit steered to mixp
* raises v(outp) - v(outn).
.subckt if_load mixp mixn outp outn vcm ibias en vdd vss

* enable inverters
XMI1N  enb    en     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMI1P  enb    en     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0
XMI2N  en_i   enb    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0 ad=0
XMI2P  en_i   enb    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0 ad=0

* reference mirror
XMB0   ibias  ibias  vss  vss  sg13_lv_nmos w=3u    l=2u    ng=1  as=0 ad=0   $ 10 uA in, dense so the loads' g_m is low
XMB1   pb     ibias  vss  vss  sg13_lv_nmos w=3u    l=2u    ng=1  as=0 ad=0
XMB2   pb     pb     vdd  vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=0 ad=0   $ PMOS unit, low Vdsat for the tails

* feedback network
XRFP   outp   mixp   vss       rppd         w=2u    l=9u    b=0               $ R_F = 1.2 kohm
XRFN   outn   mixn   vss       rppd         w=2u    l=9u    b=0
XCFP   outp   mixp   cap_cmim  w=36.5u l=36.5u                                $ C_F = 2 pF, R_F*C_F 2.4 ns
XCFN   outn   mixn   cap_cmim  w=36.5u l=36.5u

* virtual-ground capacitors
* The floating one holds the differential LO ripple at a quarter of the
* area of grounded ones, and the grounded pair holds the common mode.
* Together they give 5 pF a side for the differential mode. More sends the
* feedback factor's pole below the loop's crossover, so kept small.
XCD    mixp   mixn   cap_cmim  w=36.5u l=36.5u                                $ 2 pF
XCGP   mixp   vss    cap_cmim  w=26u   l=26u                                  $ 1 pF
XCGN   mixn   vss    cap_cmim  w=26u   l=26u

* first stage
* Sized for noise: the pair has about 2.3 times the first cut's g_m, and
* the loads run dense, at about half the pair's g_m/I_D. The loads sit on
* o1 with no cascode, which had only 15 mV across it at tt.
XMT1   t1     pb     vdd  vdd  sg13_lv_pmos w=120u  l=1u    ng=30 as=0 ad=0   $ 160 uA at tt
XM1P   o1p    mixp   t1   t1   sg13_lv_pmos w=240u  l=0.5u  ng=48 as=0 ad=0   $ weak inversion, g_m 1.65 mS at tt
XM1N   o1n    mixn   t1   t1   sg13_lv_pmos w=240u  l=0.5u  ng=48 as=0 ad=0
XML1P  o1p    ibias  vss  vss  sg13_lv_nmos w=15u   l=2u    ng=5  as=0 ad=0   $ 50 uA, g_m/I_D about 9
XML1N  o1n    ibias  vss  vss  sg13_lv_nmos w=15u   l=2u    ng=5  as=0 ad=0
XMC1P  o1p    cmo    vss  vss  sg13_lv_nmos w=4u    l=1u    ng=1  as=0 ad=0   $ 0 to 80 uA from the output CM loop, dense
XMC1N  o1n    cmo    vss  vss  sg13_lv_nmos w=4u    l=1u    ng=1  as=0 ad=0

* second stage
XM2P   op     o1n    vss  vss  sg13_lv_nmos w=20u   l=0.5u  ng=4  as=0 ad=0   $ dense, so o1 sits high for the loads
XM2N   on     o1p    vss  vss  sg13_lv_nmos w=20u   l=0.5u  ng=4  as=0 ad=0
XM3P   op     pb     vdd  vdd  sg13_lv_pmos w=112u  l=1u    ng=28 as=0 ad=0   $ 156 uA at tt, gm2 about 1.4 mS
XM3N   on     pb     vdd  vdd  sg13_lv_pmos w=112u  l=1u    ng=28 as=0 ad=0

* Miller compensation
XRZP   op     zp     vss       rppd         w=1u    l=7.1u  b=0               $ 1.8 kohm, zero near the output pole
XRZN   on     zn     vss       rppd         w=1u    l=7.1u  b=0
XCCP   zp     o1n    cap_cmim  w=31u   l=31u                                  $ 1.45 pF, with the pair's g_m
XCCN   zn     o1p    cap_cmim  w=31u   l=31u

* output resistors
* Loop-gain benches inject current across these and into the pins. They
* exist for that measurement and otherwise only isolate the pin load.
XRMP   op     outp   vss       rppd         w=2u    l=0.5u  b=0               $ 100 ohm
XRMN   on     outn   vss       rppd         w=2u    l=0.5u  b=0

* output CM loop
* The diode-loaded amplifier leaves the outputs about 45 mV above vcm at
* tt, ss_cold and ff_hot, which the stack balance absorbs through R_F.
XRSP   outp   cs     vss       rppd         w=0.5u  l=78u   b=0               $ 40 kohm sense
XRSN   outn   cs     vss       rppd         w=0.5u  l=78u   b=0
XCSP   outp   cs     cap_cmim  w=8.2u  l=8.2u                                 $ 0.1 pF, zero at 40 MHz
XCSN   outn   cs     cap_cmim  w=8.2u  l=8.2u
XMT2   t2     pb     vdd  vdd  sg13_lv_pmos w=16u   l=1u    ng=4  as=0 ad=0   $ 20 uA
XMA1   cmo    cs     t2   t2   sg13_lv_pmos w=20u   l=0.5u  ng=4  as=0 ad=0
XMA2   dr     vcm    t2   t2   sg13_lv_pmos w=20u   l=0.5u  ng=4  as=0 ad=0
XMA3   cmo    cmo    vss  vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0 ad=0   $ a quarter of XMC1
XMA4   dr     dr     vss  vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0 ad=0

* disable switches
XMD1   pb     en_i   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0 ad=0   $ PMOS tails off
XMD3   ibias  enb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0 ad=0   $ NMOS loads off

* wire loads
XCW1   mixp   vss    cparasitic c=20f
XCW2   mixn   vss    cparasitic c=20f
XCW3   outp   vss    cparasitic c=20f
XCW4   outn   vss    cparasitic c=20f

.ends if_load
