# savant-blixer

savant-blixer is the 2.4 GHz receive front end of an IEEE 802.15.4 radio for
sensor nodes inside a satellite, on IHP SG13G2 (sg13_lv MOS at 1.2 V,
cap_cmim, rppd). It takes RF at a 50 ohm pin and delivers differential I and
Q voltages at a 2 MHz low IF. The radio is duty-cycled, so at every wake the
front end trims its own IF offset, with the LO running and the antenna
muted, and raises ready within 1 us of enable.

The technique that sets this design apart is current reuse through a
passive mixer: one stack current flows from the PMOS common-source
transconductor, through one switch of each 25% NMOS quad, into the mixer
nodes and out through the NMOS common-gate transconductor whose source is
the RF pad. The CG matches the input and the CS cancels its noise, and both
signal currents are commutated into the same IF nodes, where a
transimpedance stage per branch holds them at a virtual ground. One
stack-balance loop senses the four mixer nodes' common mode against vcm,
which a replica of N_CG and a lower switch sets, and trims P_CS's gate, so
the stack keeps its headroom at every corner without a sink at any mixer
node. Make-before-break LO buffers overlap neighbouring phases so that the
stack current always finds a switch, and a 5-bit current-steering DAC per
branch, read by a StrongARM comparator under a successive-approximation
loop, trims the IF offset at every wake with the RF muted through
capacitors alone.

## Block diagram

```
                 vdd
                  |
            +-----+------+                 +-----------+     +----------------+
 rf_in ----| LNA    P_CS |--- rf_n -------|  MIXER    |     | TRANSIMPEDANCE |
 (pad)   | |             |                |  8 NMOS   |=mix=| STAGE I        |== if_ip, if_in
         | |        N_CG |--- rf_p -------|  switches |     | STAGE Q        |== if_qp, if_qn
         +-| source      |                |  LO bufs  |     | (output CM)    |
         | | mute (caps) |                +-----^-----+     +-------+--------+
         | +------^------+                      | lo0 lo90 lo180 lo270 |
         |        | vb_cg   vb_p <-- [ STACK BALANCE ] <-- mix CM, vcm   |
         |  +-----+-----+                          +-------------------+--------+
 enable -->| BIAS      |--> vcm, references        | TRIM DAC I/Q   COMP I/Q    |
           | const-gm  |                           +-----^--------------+-------+
           +-----------+                                 | trim         | decision
 clk_cal, enable ----------------------------------> [ cal_sar ] --> ready, trim_i, trim_q, rf_mute
```

## Results

The LNA and mixer core is drawn (section "Drawn core"), and every bench
of the receiver simulates its merged extraction (capacitance only); the
other blocks are schematics with estimated wire loads. The table marks
each figure accordingly. Every figure comes from the clean-clone sign-off
run of this revision, `.ci/run` with `signoff run` on both configurations
(reports in `build/signoff/blixer/report.json` and
`build/signoff/core/report.json`), made on commit ff641f3, unless the row
names another run; the commits after it change documents and the pending
list alone. The core's verdict was SIGNOFF PASS and the receiver's
SIGNOFF FAIL, for three pending rows (t_ready, function_tt, offset_residual) that a second floorplan had needed and under which nothing failed; they were removed after the run, which leaves every failing item of that run on the list. tt is 1.2 V and 27 C, ss_cold 1.08 V and
-40 C with resistors and capacitors at their worst case, ff_hot 1.32 V and
85 C at their best case. The receive rows give the worst of 2.400, 2.440
and 2.4835 GHz. Rows not yet met and parts not yet built stand on
`signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Bench (netlist) |
|---|---|---|---|---|---|
| Conversion gain I | at least 20 dB | 25.32 dB | 18.69 dB (missed) | 26.18 dB | rx (extracted core) |
| Conversion gain Q | at least 20 dB | 26.06 dB | 19.27 dB (missed) | 26.53 dB | rx (extracted core) |
| S11 | at most -7 dB | -13.01 dB | -16.98 dB | -10.70 dB | rx (extracted core) |
| S11 of the core with its IF stages | at most -7 dB | -13.22 dB | -17.76 dB | -10.82 dB | match (extracted core) |
| DSB noise figure, estimate | at most 9 dB | 7.96 dB | | | noise (extracted core) |
| Supply power while receiving | at most 7.5 mW | 7.49 mW | | | rx (extracted core) |
| Enable to ready, after a 40 ns restart inside the bias wait | at most 1000 ns | 757.3 ns | 757.3 ns | 757.3 ns | main (extracted core) |
| Bias current error at ready, both stack currents included | at most 2% | 0.14% | 0.51% | 0.10% | main (extracted core) |
| Residual IF offset, worst of 20 samples, I and Q | at most 5 mV | 1.93 mV | 3.23 mV | 2.55 mV | offset (extracted core, LO held low) |
| Uncalibrated IF offset, worst of 20 samples (reported) | none | 3.15 mV | 3.04 mV | 3.43 mV | offset (extracted core, LO held low) |
| Whole function: gain of I and Q after calibration, tone applied after ready | at least 20 dB | 25.19 dB | 18.37 dB (missed) | 26.16 dB | main (extracted core) |
| Phase margin, worst of every loop | at least 60 deg | 66.8 deg | 66.4 deg | 65.5 deg | cmfb (schematic) |
| Bias start-up, worst supply ramp | at most 500 ns | 181 ns | 341 ns | 70 ns | startup (schematic) |
| LO pulse-width difference, sigma of 20 samples, lo0 - lo180 / lo90 - lo270 (stretch) | none | 0.85 / 0.89 ps | 1.04 / 1.22 ps | 0.74 / 0.77 ps | lo_mismatch (mixer schematic, extracted gate-bus load) |

The three misses at ss_cold are the drawn core's: its LO gate buses carry
49.6 fF of wiring against the 8 fF that the schematic estimated, so the
buffered gates reach vdd for less of each pulse and the upper quad cannot
carry the stack (on the schematic the gains were 21.47 and 21.99 dB and
the function 20.33 dB, clean-clone run of commit d129e2a). They stand on
`signoff/pending`. rx also prints the I/Q balance at 2.44 GHz (at tt 0.74
dB and 93.5 degrees, at ss_cold 0.57 dB and 96.4 degrees, at ff_hot 0.36
dB and 90.9 degrees) and the headroom of the stack; at phase changes rf_n
rises 8.5 mV at tt, 39 mV at ss_cold and 21 mV at ff_hot. The noise
estimate at tt counts 2.97 units of the source's noise on the RF side
(P_CS 1.54) and 2.28 on the IF side, against 6.94 units for 9 dB. Supply
power at ff_hot reaches 10.9 mW; the specification bounds it at tt only.

In main the residual offset after ready, from the stretch with no tone, is
-2.31 and 4.00 mV (I and Q) at tt, 0.55 and 1.47 mV at ss_cold and 2.43
and -1.30 mV at ff_hot. The corner crossings of doc/crossings.rst (an
earlier, schematic state of the design) find two cases that miss (listed
on `signoff/pending`), and a -30 dBm tone present during calibration left
a residual of 4.77 mV at tt in the blocker run on an earlier state of the
design.

The sign-off run's cost is given in section "Simulation cost" below.

![Enable, calibration and reception at tt](doc/main_tt.png)

The plot shows the main bench at tt (`doc/plots/plot_main.py`, from the
main bench's waveform file of the same run): stand-in offsets of +12 mV (I)
and -8 mV (Q) are trimmed away during the search, ready rises three
periods after the mute's release, and the -50 dBm tone appears at 2 MHz
once it is applied at 1000 ns.

## Drawn core

![Layout of the LNA and mixer core](doc/core_layout.png)

`layout/core.tcl` draws the LNA and mixer core in Magic from the kit's
device generators, every wire net by net; `doc/plots/layout_png.py` makes
the picture from its GDS (`make layout-png`). The three 21 pF capacitors
(four 60 um units each, since the kit's deck allows at most 5625 um2 of MIM
in one piece) and the 5.3 pF and 3 pF ones fill the lower part. The two
switch quads stand side by side, each switch split in segments so that
opposite phases share a centroid (the lower quad in three 5-finger
segments a switch, the upper in two 11-finger segments). Each of the four
LO gate buses runs between two vss shields on tracks 1.5 um apart, with a
stub trimmed from the extraction so that all four carry the same load
(their drawn lengths are 256 to 266 um). The rf_p and rf_n straps mirror
each other about the quads' axis; a p+ ring to vss surrounds N_CG and an
n-well ring to vdd surrounds P_CS; every port is labelled on metal in the
top cell. The core covers about 85,900 um2, mostly capacitor.

`layout/pex.tcl` extracts it with capacitance only: Magic's flat
extraction with parallel fingers merged, each merged device written as one
device of ng fingers (so that its mismatch draw covers its whole area), the
devices that benches probe named after their schematic instances, and each
resistor body's capacitors split between the resistor's ends.
signoff/core.toml and signoff/blixer.toml give it as the core's
`extracted` netlist, which signoff matches against the schematic.
signoff's own extraction keeps one device per finger (353 MOS against the
schematic's 60) and ran the match bench at about 3.6 times the CPU. In this
revision's extraction (`make layout`) the wiring adds 1504 fF in all:

| Net | Wiring |
|---|---|
| LO gate buses g0, g90, g180, g270 | 44.51, 44.52, 44.52, 44.52 fF |
| rf_in, rf_p, rf_n | 132.3, 145.1, 202.3 fF |
| mix_ip, mix_in, mix_qp, mix_qn | 40.6, 45.3, 45.8, 45.3 fF |

The gate buses carry between five and six times the 8 fF that the
schematic had estimated when the LO buffers were first sized. Removing
their wiring from the first floorplan's extraction was worth 2.5 dB of
gain at ss_cold, against 0.4 dB for rf_n's and 0.2 dB for rf_p's
(development runs, doc/failures.rst, section 8), so the LO drivers, the
enable NMOS and the lower switches were sized again for the drawn bus. A
second floorplan, with the quads stacked and the bus between them at
31.7 fF, failed calibration at tt and ss_cold for reasons not found; its
attempts are recorded in doc/failures.rst, section 6.

## Simulation cost

The clean-clone run of this revision took 46 minutes of wall time and
about 13,800 CPU seconds (user and system time of `.ci/run`, from bash's
`time`) on this 8-core machine, against the 30 minutes and 12,000 CPU
seconds aimed at (listed on `signoff/pending` as ci-cost). The table gives
each bench's share, from its run folders' times (one ngspice thread a run).

| Bench | Runs | CPU seconds | Longest run |
|---|---|---|---|
| main (1.1 us of the whole circuit with the logic) | 3 | 6,358 | 2,144 s at ff_hot |
| rx (two 80 ns runs a channel) | 9 | 3,196 | 368 s |
| offset (DC trim search a sample) | 60 | 2,131 | 72 s |
| match (core configuration) | 9 | 1,023 | 127 s |
| lo_mismatch | 60 | 494 | 10 s |
| noise | 1 | 478 | 478 s |
| startup | 3 | 96 | 33 s |
| cmfb | 3 | 44 | 20 s |

The two planted faults, DRC, LVS and the layout took under a minute each.

main costs about 1,900 CPU seconds per simulated microsecond, rx about
2,200. On a 2-core machine the run would take about 115 minutes,
just inside CI's 120. The run before this session's
changes took 99 minutes and about 21,800 CPU seconds (clean-clone run of
commit d129e2a), with main at 15,046.

Three changes of step control, each run at tt beside the run it replaces,
on the schematic core with estimated wire loads (development runs of this
session, `signoff sim ... --corner tt`, one ngspice thread each; CPU from
the run folders' times):

| main at tt, 2.44 GHz | 5 ps, charge tolerance 10 fC (clean-clone run of d129e2a) | 5 ps, 100 fC | 7 ps, 100 fC |
|---|---|---|---|
| Function gain, I / Q | 25.60 dB (worst) | 25.68 / 26.28 dB | 25.68 / 26.28 dB |
| Enable to ready | 757.3 ns | 757.28 ns | 757.28 ns |
| Residual offset after ready, I / Q | -0.54 / -2.20 mV | -0.56 / -2.18 mV | -0.58 / -2.20 mV |
| Bias error at ready | 0.17% | 0.172% | 0.175% |
| CPU of the run | 5,380 s | about 2,880 s | about 2,100 s |

The charge tolerance (`.option chgtol=1e-13` in main and blocker) undoes
what the logic's event-driven instances did to ngspice's step control
(doc/failures.rst, section 4); it moved the function's gain by 0.08 dB,
and at ss_cold the 5 ps run at 100 fC gave 20.335 dB against the clean-clone
run's 20.33 dB. The 7 ps ceiling then changed the gain by under 0.002 dB,
ready not at all and the residuals by 0.02 mV.

| rx at tt, 2.44 GHz | 5 ps | 7 ps |
|---|---|---|
| Gain I / Q | 25.816 / 26.245 dB | 25.821 / 26.255 dB |
| S11 | -13.249 dB | -13.252 dB |
| I/Q phase | 90.01 deg | 89.98 deg |
| Supply power | 6.681 mW | 6.685 mW |
| CPU of the run (two transients) | 428 s | 355 s |

| match at tt, 2.44 GHz (drawn core, first merged extraction) | 5 ps | 7 ps |
|---|---|---|
| S11 | -13.307 dB | -13.300 dB |
| CPU of the run | 104 s | 83 s |

## Use

The main job, the whole circuit at typical (enable with a 40 ns restart
pulse inside the bias wait, calibration with the LO running and the RF
muted, the residual offset in a stretch with no tone after ready, then a
-50 dBm tone at 2.440 GHz and its gain):

    make main

The tests, the build and the whole sign-off, as CI runs them:

    make check

`make check` compiles the calibration logic for ngspice's d_cosim, draws
and extracts the core (`make layout`), runs the
measurement code's tests, runs `signoff run` on `signoff/blixer.toml` and,
beside it at a lower priority, on `signoff/core.toml` (the drawn core's own
configuration), and prints `signoff/pending`. It fails unless each verdict is SIGNOFF PASS or SIGNOFF
OPEN.

`make layout` runs `layout/core.tcl` in Magic, which draws the core from
the kit's generators into `build/layout/core.gds`, adds EXTBlock over the
resistors, and runs `layout/pex.tcl`, Magic's flat extraction with parallel
fingers merged, into `build/layout/core_pex.spice`, the netlist that every
bench simulates for the core. `make layout-png` draws `doc/core_layout.png`.

Two recorded runs stay outside CI. `make blocker` runs main at tt with an
in-band tone present from enable at -50 and -30 dBm and prints the residual
offset after ready. `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges (slow and cold at 1.32 V, fast
and hot at 1.08 V, and passives at the opposite corner to the transistors)
and writes `doc/crossings.rst` from its results.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its verdict SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands on `signoff/pending` |
| ngspice 45 with the IHP SG13G2 models (OSDI) | every bench |
| Icarus Verilog 13 | the calibration logic inside ngspice (d_cosim) |
| Magic 8.3 with the kit's device generators | the core's layout (`layout/core.tcl`) and its merged extraction (`layout/pex.tcl`) |
| KLayout 0.30 and its Python module | the kit's DRC deck (through signoff), the resistors' EXTBlock layer, the layout picture |
| Python 3.11 with numpy, scipy, pytest, matplotlib | measurement code, its tests, plots |

`.ci/run` installs the Python packages and checks that the other tools are
on the machine, and that its Python (or `$PYTHON_EXE`) has the klayout
module.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: lna, mixer, core, if_load, stack_balance, bias, trim_dac, comparator, and the analog top blixer_analog |
| rtl/ | cal_sar.sv, the calibration logic |
| layout/ | the core's layout script, its EXTBlock step and its merged extraction |
| benches/ | the sign-off benches (rx, noise, offset, main, cmfb, startup, lo_mismatch, match), the blocker run, the crossings configuration, their shared surroundings, the d_cosim wrapper, and development benches in dev/ |
| blixer/ | measurement code run after the benches |
| tests/ | tests of the measurement code and of the crossing table's generator (inputs in tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | design review, design failures, corner crossings, datasheet plot |
