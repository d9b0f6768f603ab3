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
XMB0   ibias  ibias  vss  vss  sg13_lv_nmos w=8u    l=1u    ng=1  as=0 ad=0   $ 10 uA in, wide for low Vdsat
XMB1   pb     ibias  vss  vss  sg13_lv_nmos w=8u    l=1u    ng=1  as=0 ad=0
XMB2   pb     pb     vdd  vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=0 ad=0   $ PMOS unit, low Vdsat for the tails
XMT4   vbc    pb     vdd  vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=0 ad=0
XMV    vbc    vbc    vss  vss  sg13_lv_nmos w=1u    l=6u    ng=1  as=0 ad=0   $ cascode gate, about 0.65 V, keeps the loads out of triode at ss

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
* The NMOS Early voltage is only a few volts, so the loads are cascoded.
XMT1   t1     pb     vdd  vdd  sg13_lv_pmos w=48u   l=1u    ng=12 as=0 ad=0   $ 60 uA, 0.1 V above Vdsat at ss
XM1P   o1p    mixp   t1   t1   sg13_lv_pmos w=160u  l=1u    ng=32 as=0 ad=0   $ weak inversion, lowest source
XM1N   o1n    mixn   t1   t1   sg13_lv_pmos w=160u  l=1u    ng=32 as=0 ad=0
XMKCP  o1p    vbc    x1p  vss  sg13_lv_nmos w=20u   l=0.5u  ng=4  as=0 ad=0
XMKCN  o1n    vbc    x1n  vss  sg13_lv_nmos w=20u   l=0.5u  ng=4  as=0 ad=0
XML1P  x1p    ibias  vss  vss  sg13_lv_nmos w=28u   l=1u    ng=7  as=0 ad=0   $ 20 uA at 0.2 V drain
XML1N  x1n    ibias  vss  vss  sg13_lv_nmos w=28u   l=1u    ng=7  as=0 ad=0
XMC1P  x1p    cmo    vss  vss  sg13_lv_nmos w=12u   l=0.5u  ng=3  as=0 ad=0   $ 0 to 70 uA from the output CM loop; short, so cmo stays fast
XMC1N  x1n    cmo    vss  vss  sg13_lv_nmos w=12u   l=0.5u  ng=3  as=0 ad=0

* second stage
XM2P   op     o1n    vss  vss  sg13_lv_nmos w=40u   l=0.5u  ng=8  as=0 ad=0
XM2N   on     o1p    vss  vss  sg13_lv_nmos w=40u   l=0.5u  ng=8  as=0 ad=0
XM3P   op     pb     vdd  vdd  sg13_lv_pmos w=112u  l=1u    ng=28 as=0 ad=0   $ 140 uA, gm2 about 2.3 mS
XM3N   on     pb     vdd  vdd  sg13_lv_pmos w=112u  l=1u    ng=28 as=0 ad=0

* Miller compensation
XRZP   op     zp     vss       rppd         w=1u    l=15.7u b=0               $ 4 kohm, zero near the output pole
XRZN   on     zn     vss       rppd         w=1u    l=15.7u b=0
XCCP   zp     o1n    cap_cmim  w=19.1u l=19.1u                                $ 0.55 pF, 60 degrees at ff_hot
XCCN   zn     o1p    cap_cmim  w=19.1u l=19.1u

* output resistors
* Loop-gain benches inject current across these and into the pins. They
* exist for that measurement and otherwise only isolate the pin load.
XRMP   op     outp   vss       rppd         w=2u    l=0.5u  b=0               $ 100 ohm
XRMN   on     outn   vss       rppd         w=2u    l=0.5u  b=0

* output CM loop
XRSP   outp   cs     vss       rppd         w=0.5u  l=78u   b=0               $ 40 kohm sense
XRSN   outn   cs     vss       rppd         w=0.5u  l=78u   b=0
XCSP   outp   cs     cap_cmim  w=8.2u  l=8.2u                                 $ 0.1 pF, zero at 40 MHz
XCSN   outn   cs     cap_cmim  w=8.2u  l=8.2u
XMT2   t2     pb     vdd  vdd  sg13_lv_pmos w=16u   l=1u    ng=4  as=0 ad=0   $ 20 uA
XMA1   cmo    cs     t2   t2   sg13_lv_pmos w=20u   l=0.5u  ng=4  as=0 ad=0
XMA2   dr     vcm    t2   t2   sg13_lv_pmos w=20u   l=0.5u  ng=4  as=0 ad=0
XMA3   cmo    cmo    vss  vss  sg13_lv_nmos w=8u    l=1u    ng=1  as=0 ad=0
XMA4   dr     dr     vss  vss  sg13_lv_nmos w=8u    l=1u    ng=1  as=0 ad=0

* disable switches
XMD1   pb     en_i   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0 ad=0   $ PMOS tails off
XMD3   ibias  enb    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0 ad=0   $ NMOS loads off

* wire loads
XCW1   mixp   vss    cparasitic c=20f
XCW2   mixn   vss    cparasitic c=20f
XCW3   outp   vss    cparasitic c=20f
XCW4   outn   vss    cparasitic c=20f

.ends if_load
