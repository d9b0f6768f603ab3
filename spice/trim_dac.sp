* ==============================================================
* trim_dac.sp : 5-bit current-steering IF offset trim DAC
* ==============================================================
.subckt trim_dac code4 code3 code2 code1 code0 half ifp ifn ibias vdd vss

* Unit geometry
* The unit current is ibias/nref. Change nref alone to rescale the
* trim range, because every sink is built from the same finger.
.param wunit = 0.8u
.param lsink = 6u
.param nref  = 8
.param wsw   = 0.5u
.param lsw   = 0.13u

* Reference mirror, bulk to vss
XMREF  ibias ibias vss vss sg13_lv_nmos w={nref*wunit} l={lsink} ng={nref} as=0 ad=0 $ 8.4 uA at tt over nref fingers
XCW1   ibias vss cparasitic c=10f

* Binary sinks, one draw each
XMS4   t4    ibias vss vss sg13_lv_nmos w={16*wunit}  l={lsink} ng=16 as=0 ad=0 $ 16 units, long L for matching
XMS3   t3    ibias vss vss sg13_lv_nmos w={8*wunit}   l={lsink} ng=8  as=0 ad=0 $ 8 units
XMS2   t2    ibias vss vss sg13_lv_nmos w={4*wunit}   l={lsink} ng=4  as=0 ad=0 $ 4 units
XMS1   t1    ibias vss vss sg13_lv_nmos w={2*wunit}   l={lsink} ng=2  as=0 ad=0 $ 2 units
XMS0   t0    ibias vss vss sg13_lv_nmos w={wunit}     l={lsink} ng=1  as=0 ad=0 $ 1 unit
XMSH   th    ibias vss vss sg13_lv_nmos w={wunit}     l={2.3*lsink} ng=1 as=0 ad=0 $ half unit, 2.3 L gives I_u/2

* Steering switches, bulk to vss
* A set bit sends its current to ifn, so v(ifp)-v(ifn) rises. The upper
* bits get wider switches so that every sink sees the same drain voltage.
XSP4   ifp   cb4   t4  vss sg13_lv_nmos w=4u    l={lsw} as=0 ad=0 $ equal drop at 16 units
XSN4   ifn   ct4   t4  vss sg13_lv_nmos w=4u    l={lsw} as=0 ad=0
XSP3   ifp   cb3   t3  vss sg13_lv_nmos w=2u    l={lsw} as=0 ad=0
XSN3   ifn   ct3   t3  vss sg13_lv_nmos w=2u    l={lsw} as=0 ad=0
XSP2   ifp   cb2   t2  vss sg13_lv_nmos w=1u    l={lsw} as=0 ad=0
XSN2   ifn   ct2   t2  vss sg13_lv_nmos w=1u    l={lsw} as=0 ad=0
XSP1   ifp   cb1   t1  vss sg13_lv_nmos w={wsw} l={lsw} as=0 ad=0
XSN1   ifn   ct1   t1  vss sg13_lv_nmos w={wsw} l={lsw} as=0 ad=0
XSP0   ifp   cb0   t0  vss sg13_lv_nmos w={wsw} l={lsw} as=0 ad=0
XSN0   ifn   ct0   t0  vss sg13_lv_nmos w={wsw} l={lsw} as=0 ad=0

* Half-step cell steers the other way
XSPH   ifp   ht    th  vss sg13_lv_nmos w={wsw} l={lsw} as=0 ad=0 $ half = 1 lowers v(ifp)-v(ifn)
XSNH   ifn   hb    th  vss sg13_lv_nmos w={wsw} l={lsw} as=0 ad=0

* IF wire loads
XCW2   ifp   vss cparasitic c=10f
XCW3   ifn   vss cparasitic c=10f

* Input inverters, then drivers
* PMOS twice the NMOS for equal edges, PMOS bulk to vdd
XIPCB4  cb4   code4 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCB4  cb4   code4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCT4  ct4   cb4   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCT4  ct4   cb4   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCB3  cb3   code3 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCB3  cb3   code3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCT3  ct3   cb3   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCT3  ct3   cb3   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCB2  cb2   code2 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCB2  cb2   code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCT2  ct2   cb2   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCT2  ct2   cb2   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCB1  cb1   code1 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCB1  cb1   code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCT1  ct1   cb1   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCT1  ct1   cb1   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCB0  cb0   code0 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCB0  cb0   code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPCT0  ct0   cb0   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINCT0  ct0   cb0   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPHB   hb    half  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINHB   hb    half  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0
XIPHT   ht    hb    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0 ad=0
XINHT   ht    hb    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0

.ends trim_dac
