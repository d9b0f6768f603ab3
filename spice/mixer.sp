* ==============================================================
* mixer.sp : quadrature passive current-mode mixer with LO buffers
* ==============================================================
.subckt mixer rf_p rf_n lo0 lo90 lo180 lo270 en mix_ip mix_in mix_qp mix_qn vdd vss

* device sizes
* Every switch carries the whole stack current in its phase. The upper
* quad's sources sit at vcm, so it gets 45 um; the lower quad's sit near
* 0.2 V with about twice the overdrive, so 21 um holds its drop near
* 0.10 V at tt and 0.11 V at ss_cold. At ss_cold even a gate held at vdd
* lets a 45 um upper switch pass only 1.13 mA at vcm 0.33 V, so the time
* each gate spends at vdd sets the quad's capacity there. Wider upper
* switches passed less on the swing bench (0.72 mA at 60 um, 0.60 mA at
* 75 um, against 0.79 mA), because the drivers then no longer reach vdd
* within the pulse. Each driver sees about 0.1 pF of switch gate and,
* in the drawn core, 44.5 fF of gate-bus wiring.
* The buffers' edge-setting devices are sized for pulse-width matching
* (see LO buffers).
.param wswl=21u  ngswl=15  wswu=45u  ngswu=22
.param wnlo=12u  lnlo=0.26u  wnen=36u
.param wplo=10u  lplo=0.26u
.param wdn=4.5u  wdp=5.5u

* enable input inverters
XMEAN   en_b    en      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XMEAP   en_b    en      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u  ng=1     as=0     ad=0
XMEBN   en_i    en_b    vss     vss     sg13_lv_nmos w=1u     l=0.13u  ng=1     as=0     ad=0
XMEBP   en_i    en_b    vdd     vdd     sg13_lv_pmos w=2u     l=0.13u  ng=1     as=0     ad=0

* LO buffers
* The NAND threshold on the LO input is set low (strong series NMOS) and
* its pull-up is weak, so each buffered phase rises early and falls late.
* This gives make before break at every crossing. NAND and driver are PMOS
* bulk at vdd, NMOS bulk at vss.
* Pulse-width matching: the kit draws each device's channel length with a
* 2 nm sigma whatever its width, which at 0.13 um moved a buffered pulse
* by 1.3 ps per sigma through the weak pull-up alone. The pull-up and the
* LO input NMOS therefore run at 0.26 um with twice the width (four times
* the area at the same W/L), and each driver is built from one-finger
* devices drawn separately, so that their length draws average. Opposite
* phases then differ by 0.8 ps sigma at tt (lo_mismatch, 20 samples),
* against 2.0 to 2.6 ps for the first cut, and the overlap at vdd/2 grew
* from 24 to 50 ps. The longer NAND devices slow the NAND's rising edge,
* so the drivers draw more through-current.
* Drawn gate bus: the drivers were sized for 8 fF of bus (18 um PMOS,
* 9 um NMOS a phase), and the drawn core gave each bus 50 fF. The PMOS
* driver is now 22 um in four fingers, paid for by the lower quad (30 to
* 21 um) and wider gaps to the bus shields. A wider LO input NMOS (18 um)
* also widened the pulse but added an LO-running IF offset of -26 / +15
* mV at tt; it stays at 12 um.
* Slow, cold corner: the static enable NMOS in series with the LO input
* sets, with it, how fast the NAND output falls, and so how soon the gate
* reaches vdd. At 8 um the gates spent 66 ps of each pulse within 50 mV
* of vdd at ss_cold and the upper quad passed 0.79 mA (swing bench, vcm
* 0.33 V, rf_n 0.65 V); at 16 um, 85 ps and 1.12 mA; it is 36 um now,
* for the drawn bus. Its gate is static,
* so it adds no switching power, only its drain junction. With the drawn
* bus and these sizes the overlap at vdd/2 is about 74 ps at tt
* (lo_mismatch) and 88 ps at ss_cold (bus development bench), and the
* pulse-width sigma 0.87 / 0.91 ps at tt (lo_mismatch, 20 samples; not
* run at ss_cold). A stronger
* pull-up instead swallowed the pulse at ss_cold (gate peak 0.65 to
* 1.04 V), since the weak pull-up is what holds the pulse open.

* phase 0
XN0A    lob0    lo0     s0      vss     sg13_lv_nmos w={wnlo} l={lnlo} ng=2     as=0     ad=0  $ LO input, long for matching
XN0B    s0      en_i    vss     vss     sg13_lv_nmos w={wnen} l=0.13u  ng=6     as=0     ad=0  $ static, series with LO, wide for ss_cold
XP0A    lob0    lo0     vdd     vdd     sg13_lv_pmos w={wplo} l={lplo} ng=2     as=0     ad=0  $ weak pull-up sets the skew, long for matching
XP0B    lob0    en_i    vdd     vdd     sg13_lv_pmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XN0Da   g0      lob0    vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0  $ driver, two separate fingers
XN0Db   g0      lob0    vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0
XP0Da   g0      lob0    vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0  $ driver, four separate fingers
XP0Db   g0      lob0    vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP0Dc   g0      lob0    vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP0Dd   g0      lob0    vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0

* phase 90
XN90A   lob90   lo90    s90     vss     sg13_lv_nmos w={wnlo} l={lnlo} ng=2     as=0     ad=0  $ LO input, long for matching
XN90B   s90     en_i    vss     vss     sg13_lv_nmos w={wnen} l=0.13u  ng=6     as=0     ad=0  $ static, series with LO, wide for ss_cold
XP90A   lob90   lo90    vdd     vdd     sg13_lv_pmos w={wplo} l={lplo} ng=2     as=0     ad=0  $ weak pull-up sets the skew, long for matching
XP90B   lob90   en_i    vdd     vdd     sg13_lv_pmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XN90Da  g90     lob90   vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0  $ driver, two separate fingers
XN90Db  g90     lob90   vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0
XP90Da  g90     lob90   vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0  $ driver, four separate fingers
XP90Db  g90     lob90   vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP90Dc  g90     lob90   vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP90Dd  g90     lob90   vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0

* phase 180
XN180A  lob180  lo180   s180    vss     sg13_lv_nmos w={wnlo} l={lnlo} ng=2     as=0     ad=0  $ LO input, long for matching
XN180B  s180    en_i    vss     vss     sg13_lv_nmos w={wnen} l=0.13u  ng=6     as=0     ad=0  $ static, series with LO, wide for ss_cold
XP180A  lob180  lo180   vdd     vdd     sg13_lv_pmos w={wplo} l={lplo} ng=2     as=0     ad=0  $ weak pull-up sets the skew, long for matching
XP180B  lob180  en_i    vdd     vdd     sg13_lv_pmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XN180Da g180    lob180  vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0  $ driver, two separate fingers
XN180Db g180    lob180  vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0
XP180Da g180    lob180  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0  $ driver, four separate fingers
XP180Db g180    lob180  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP180Dc g180    lob180  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP180Dd g180    lob180  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0

* phase 270
XN270A  lob270  lo270   s270    vss     sg13_lv_nmos w={wnlo} l={lnlo} ng=2     as=0     ad=0  $ LO input, long for matching
XN270B  s270    en_i    vss     vss     sg13_lv_nmos w={wnen} l=0.13u  ng=6     as=0     ad=0  $ static, series with LO, wide for ss_cold
XP270A  lob270  lo270   vdd     vdd     sg13_lv_pmos w={wplo} l={lplo} ng=2     as=0     ad=0  $ weak pull-up sets the skew, long for matching
XP270B  lob270  en_i    vdd     vdd     sg13_lv_pmos w=0.5u   l=0.13u  ng=1     as=0     ad=0
XN270Da g270    lob270  vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0  $ driver, two separate fingers
XN270Db g270    lob270  vss     vss     sg13_lv_nmos w={wdn}  l=0.13u  ng=1     as=0     ad=0
XP270Da g270    lob270  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0  $ driver, four separate fingers
XP270Db g270    lob270  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP270Dc g270    lob270  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0
XP270Dd g270    lob270  vdd     vdd     sg13_lv_pmos w={wdp}  l=0.13u  ng=1     as=0     ad=0

* lower quad from rf_p
* RF node on the shared drains; width set by the RF node capacitance, not by R_on
XS1     rf_p    g0      mix_ip   vss     sg13_lv_nmos w={wswl} l=0.13u  ng={ngswl} as=0     ad=0
XS2     rf_p    g90     mix_qp   vss     sg13_lv_nmos w={wswl} l=0.13u  ng={ngswl} as=0     ad=0
XS3     rf_p    g180    mix_in   vss     sg13_lv_nmos w={wswl} l=0.13u  ng={ngswl} as=0     ad=0
XS4     rf_p    g270    mix_qn   vss     sg13_lv_nmos w={wswl} l=0.13u  ng={ngswl} as=0     ad=0

* upper quad from rf_n
XS5     rf_n    g0      mix_in   vss     sg13_lv_nmos w={wswu} l=0.13u  ng={ngswu} as=0     ad=0
XS6     rf_n    g90     mix_qn   vss     sg13_lv_nmos w={wswu} l=0.13u  ng={ngswu} as=0     ad=0
XS7     rf_n    g180    mix_ip   vss     sg13_lv_nmos w={wswu} l=0.13u  ng={ngswu} as=0     ad=0
XS8     rf_n    g270    mix_qp   vss     sg13_lv_nmos w={wswu} l=0.13u  ng={ngswu} as=0     ad=0

.ends mixer
