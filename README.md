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
which a copy of N_CG on its share of the pad's resistance sets, and trims
P_CS's gate both ways about a fixed feed, so the stack keeps its headroom
at every corner and crossing without a sink at any mixer node. Make-before-break LO buffers overlap neighbouring phases so that the
stack current always finds a switch, and a 5-bit current-steering DAC per
branch, read by a StrongARM comparator under a successive-approximation
loop, trims the IF offset at every wake with the RF muted by a switched
capacitor at the pad, ahead of the stack, so that nothing joins the mixer's
RF nodes but the stack devices and the switches.

## Block diagram

```
                 vdd
                  |
            +-----+------+                 +-----------+     +----------------+
 rf_in ----| LNA    P_CS |--- rf_n -------|  MIXER    |     | TRANSIMPEDANCE |
 (pad)   | |             |                |  8 NMOS   |=mix=| STAGE I        |== if_ip, if_in
         | |        N_CG |--- rf_p -------|  switches |     | STAGE Q        |== if_qp, if_qn
         +-| source      |                |  LO bufs  |     | (output CM)    |
         | | mute (pad)  |                +-----^-----+     +-------+--------+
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
other blocks are schematics with estimated wire loads, and the model's
figures are marked as such. Every figure comes from the clean-clone
sign-off run of commit 2342f71, `.ci/run` with an empty HOME on a clone
beside the project (reports in `build/signoff/blixer/report.json` and
`build/signoff/core/report.json`), unless the row names another run. In
that run the model bench stopped at tt on a note that ngspice had written
into one of its result lines, which commit 58c991e mends, so the
receiver's verdict was SIGNOFF FAIL; every other failing item stands on
`signoff/pending` (nf_dsb and the planted fault if_cap_quarter), and the
core's verdict was SIGNOFF PASS. The model's row comes from `signoff sim`
of the model bench at the three corners on commit 58c991e. tt is 1.2 V
and 27 C, ss_cold 1.08 V and -40 C with
resistors and capacitors at their worst case, ff_hot 1.32 V and 85 C at
their best case. The receive rows give the worst of 2.400, 2.440 and
2.4835 GHz.

| Row | Limit | tt | ss_cold | ff_hot | Bench (netlist) |
|---|---|---|---|---|---|
| Conversion gain I | at least 20 dB | 24.81 dB | 23.78 dB | 25.48 dB | rx (extracted core) |
| Conversion gain Q | at least 20 dB | 25.10 dB | 24.68 dB | 25.53 dB | rx (extracted core) |
| S11 | at most -7 dB | -14.47 dB | -21.28 dB | -11.61 dB | rx (extracted core) |
| S11 of the core with its IF stages | at most -7 dB | -14.65 dB | -22.96 dB | -11.71 dB | match (extracted core) |
| DSB noise figure, estimate (missed, out of reach in this plan) | at most 9 dB | 16.02 dB | | | noise (extracted core) |
| Supply power while receiving | at most 7.5 mW | 7.45 mW | | | rx (extracted core) |
| Enable to ready, after a 40 ns restart while the bias starts | at most 1000 ns | 882.3 ns | 882.3 ns | 882.3 ns | main (extracted core) |
| Bias current error at ready, both stack currents included | at most 2% | 0.19% | 0.034% | 0.20% | main (extracted core) |
| Residual IF offset, worst of 20 samples, I and Q | at most 5 mV | 3.86 mV | 3.39 mV | 4.15 mV | offset (extracted core, LO held low, each mixer node tied to vcm through the running LO's 95.6 ohm) |
| Uncalibrated IF offset, worst of 20 samples (reported) | none | 16.63 mV | 18.85 mV | 13.55 mV | offset (extracted core, LO held low, each mixer node tied to vcm through the running LO's 95.6 ohm) |
| Whole function: gain of I and Q after calibration, tone applied after ready | at least 20 dB | 25.05 dB | 24.24 dB | 25.53 dB | main (extracted core) |
| Phase margin, worst of every loop | at least 60 deg | 72.9 deg | 72.4 deg | 71.1 deg | cmfb (schematic) |
| Bias start-up, worst supply ramp | at most 500 ns | 188.4 ns | 381.1 ns | 86.4 ns | startup (schematic) |
| Model gain against the transistors | at most 1 dB | 0.45 dB (pending model-rf-op) | | | model (model, extracted core) |
| Logic bench failures | 0 | 0 of 100 cases | | | logic (RTL in Icarus) |
| Outputs unknown after reset | 0 | 0 | | | logic (RTL in Icarus) |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.201 ns | | | flow (routed logic) |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.125 ns | | | flow (routed logic) |
| Violations after detailed routing | 0 | 0 | | | flow (routed logic) |
| IIP3, two tones at -40 dBm (stretch) | at least -12 dBm | -8.28 dBm (I), -8.20 dBm (Q) | | | iip3 (extracted core) |
| Strike recovery within 10 mV, 0.96 pC at the CG input (stretch) | at most 50 ns | 19.8 ns | | | strike (extracted core) |
| LO pulse-width difference, sigma of 20 samples, lo0 - lo180 / lo90 - lo270 (stretch) | none | 0.86 / 0.91 ps | 1.05 / 1.18 ps | 0.76 / 0.84 ps | lo_mismatch (mixer schematic, extracted gate-bus load) |

The offset rows are judged on the offset bench's DC search, with every LO
phase held low and each mixer node tied to vcm through 95.6 ohm, the
source resistance that the model bench measures with the LO running. With
the LO running and the kit's mismatch drawn (the LO-running offset record,
from `make lo-offset` and `make lo-residual`; rows of
`benches/lo_offset.toml`, outside CI), the offset at code 10000 has a
sigma of 11.8 / 13.4, 9.8 / 10.2 and 13.1 / 16.5 mV (I / Q) at tt,
ss_cold and ff_hot over 20 samples, and the mute's release moves it by up
to 0.85, 1.07 and 1.07 DAC steps, beyond the record's half a step in 5, 7
and 11 of 40 branches (the make lo-offset run of commit e206b21). The
move is out of reach in this plan after three attempts: the core's own
mismatch turns the pad's changed impedance into IF current, and the model
adds the move to its residual. At ff_hot one branch lies at 15.85 steps,
beyond the search's 15.5, after the step grew by 7.7% for that reason.
Each corner's worst sample, calibrated by the shipped logic, ends within
the 5 mV of the residual row: -1.66 / +1.85, +0.07 / +0.77 and -0.00 /
+3.01 mV at tt, ss_cold and ff_hot, the last with Q at code 0 (the make
lo-residual run of commit 58c991e; pending lo-mute-shift and
lo-offset-range). A part whose offset with the LO running lies well beyond
the range ends at a rail code with more than 5 mV after ready, and the
model puts 97.16% of parts at ff_hot within 5 mV (`signoff sim` of the
model bench on commit 58c991e). The mute acts at the pad alone, since the
LO commutates the RF nodes and any capacitance switched onto them moves
the offset with the mute's state (Design failures, section 20; design
review, DR-25).

The gain, S11 and power rows read rx's 40 to 80 ns window, inside the
stack balance's settling after the bench's start; at 2.440 GHz, where rx
runs on to 340 ns, the settled window (320 to 340 ns) gives 25.01 / 25.01,
24.26 / 24.25 and 25.46 / 25.47 dB (I / Q) at tt, ss_cold and ff_hot,
so at that channel the rows read I up to 0.47 dB low and Q up to 0.46 dB
high (pending rx-gain-window). The settled window also gives the I/Q
balance: 89.99, 90.05 and 90.06 degrees and at most 0.010 dB, moving by at
most 0.025 degree when the window starts 10 ns earlier (design review,
DR-17).

vcm comes from a copy of N_CG on its share of the pad's resistance,
0.28 to 0.31 V at tt, 0.21 to 0.25 V at ss_cold and 0.35 to 0.39 V at ff_hot over the offset bench's samples, and the stack balance trims P_CS
both ways about its feed (design review, DR-18). That met every row at
the four corner crossings (the corner crossings record, from the make
crossings run of commit d26dcb5, on the circuit with the mute's bridge),
but for one muted cmfb mismatch sample whose operating point holds a stage
at a rail (pending crossing-ss-bcs). The mixer nodes' source resistance
with the LO running is 95.6 ohm a node (model bench), which the noise and
offset benches stand in with: the noise estimate is 16.02 dB (IF side
36.8 units, RF side 2.2). Three attempts at the noise figure, two with
less LO overlap and one with twice the first stage's current, gave at best
12.8 dB for 8.15 mW, over the supply limit (Design failures, section 15),
so the row is out of reach in this plan.

In main the residual offset after ready, from the stretch with no tone,
is +0.14 and +0.28 mV (I and Q) at tt, +0.03 and +0.40 mV at ss_cold and
-1.12 and +0.34 mV at ff_hot. main also prints each read strobe of the
search beside the value its trial code settles to, from the settled
development bench (`make settled`, on main's runs of the circuit of commit
e206b21, kept in `blixer/settled/`): the worst strobe reads 0.12, 0.03 and
0.03 step from its settled value at tt, ss_cold and ff_hot. At tt the
largest follow the earlier strobes' kickback at the comparator input (pending
slow-if-mode). Bit 0's trial is held one and a half periods like those of
bits 3 to 1, and ready follows the mute's release by one period, at the
15th falling edge (design review, LR-1). With an in-band tone present from
enable through calibration (`make blocker` at tt, run of commit 681873f,
one phase of the tone), -60, -50 and -40 dBm left residuals of -1.16 /
-0.34, +2.77 / -0.21 and +2.90 / -4.13 mV after ready, within 5 mV; the
mute takes 13 to 17 dB off the tone at the IF (mute development bench,
tt), and higher levels and the other corners were not run.

![Enable, calibration and reception at tt](doc/main_tt.png)

The plot shows the main bench at tt (`make plots`, from the main bench's
waveform file of the clean-clone run): stand-in offsets of +12 mV (I) and
-8 mV (Q) are trimmed away during the search, ready rises one period
after the mute's release, and the -50 dBm tone appears at 2 MHz once it
is applied at 1005 ns.

## Model, logic and stretch benches

The model (`blixer/model.py`) builds the front end's figures from block
runs that the model bench makes at the same corner (`blixer/model_bench.py`
and the decks in `benches/model/`): the LNA's and the switches'
small-signal parameters in one held LO phase, the IF stage's feedback,
gain, noise and DC transfer, the DAC's unit, the core with the LO running
and its mixer nodes held (its IF current and source impedance, and both
again muted), and mismatch draws of the LO buffers, the comparator and the
core muted and unmuted. At tt it gives the figures below beside one
transistor rx run at 2.440 GHz, read from rx's settled window (`signoff
sim` of the model bench on commit 58c991e; the transistor figures from the
clean-clone run).

| Figure | Model | Transistors or bench |
|---|---|---|
| Conversion gain I / Q | 24.61 / 24.57 dB | 25.01 / 25.01 dB (rx, 320 to 340 ns) |
| Core's IF current per volt at the pin | 15.25 mS from the RF nodes' two-ports | 17.05 / 16.87 mS with the LO running (I / Q) |
| Mixer-node source impedance, LO running | 95.6 ohm a node at DC, 128.1 ohm for the wanted sideband | |
| IF pole, R_F C_F | 65.4 MHz | |
| DSB noise figure | 15.8 dB | 16.02 dB (noise) |
| Trim step | 1.93 mV | 1.75 to 2.07 mV (offset, tt) |
| Uncalibrated offset sigma, DC terms and LO term | 11.0 mV | 11.8 / 13.4 mV with the LO running (the LO-running offset record, I / Q) |
| Move of the offset at the mute's release, sigma, I / Q | 0.71 / 0.68 mV | 0.64 / 0.54 mV (the LO-running offset record) |
| Comparator offset sigma | 1.21 mV | |
| Parts within 5 mV after calibration and the mute's release, 10,000 modelled | 99.7% | |
| IIP3, IF stage's limit only | -10.3 dBm | -8.28 dBm (iip3) |
| Strike recovery through the IF pole | 9.4 ns | 19.8 ns (strike) |

The model meets model_gain with 0.45 dB (Q): its core from the RF nodes'
two-ports gives 15.3 mS where the core with the LO running gives 17.0 mS,
because its held-phase run now lands on an operating point with less
stack current (pending model-rf-op). The search trims the muted offset, so
the model adds the move at the mute's release to every part's residual:
the DC current that the release moves into each branch with the core's
own draws, times the stage's transimpedance, and the stage's own offset
times the change of its offset gain, 1 + R_F / Z_s, as the mute changes
the source resistance Z_s (95.6 to 90.7 ohm a node at tt).
`make model-records` runs the model bench at every corner and writes the
model records, the records too long for CI: gain and IIP3 against input
level, offset and residual over 10,000 modelled parts at each corner, and
strike recovery against charge. The records and the model's kept
parameters (`blixer/parameters/`, which the logic bench's package is
generated from) come from the make model-records run of commit 56ec761,
before vcm and the calibration timing changed and before the model had the
mute's release, whose parameters the kept files lack (pending
model-records).

The logic bench (`blixer/logic_bench.py`, `benches/logic/`) runs
cal_sar in Icarus around a model of the front end whose numbers come from
the model's tt parameters through a generated package: 100 cases of
offsets across the range and beyond its rails, an offset just under half
a step, the mute's release and ready, enable low pulses of 10, 40 and
70 ns at eight clock phases, and enable high from power-up, which stays a
listed miss (the chip must hold enable low at power-up). The reset test
checks that every output is known after enable low. `make flow` takes the
logic through the kit's stock OpenROAD flow on sg13g2_stdcell at the slow
and fast corners with a 5% derate.

![Routed calibration logic](doc/cal_sar_layout.png)

The strike bench runs the whole analog top beside an unstruck twin; the
Q output recovered last, after a 41.2 mV excursion. The two-tone bench
runs eight transients of 140 ns at -40 dBm a tone, turning tone 1 forward
and tone 2 back by 45 degrees a run, so that every product even in either
tone cancels beside 2 f1 - f2, and fits 70 to 140 ns. With tone 2 off the
floor lies 43 / 34 dB (I / Q) below the product, and from -46 to -40 dBm
the product rose 18.15 dB on I and 18.68 dB on Q against a cubic's 18 dB
(development runs of commit cbf9e76 on the circuit before the vcm change;
pending iip3-slope).

## Drawn core

![Layout of the LNA and mixer core](doc/core_layout.png)

`layout/core.tcl` draws the LNA and mixer core in Magic from the kit's
device generators, every wire net by net; `doc/plots/layout_png.py` makes
the picture from its GDS (`make layout-png`). The mute's 21 pF capacitor at
the pad (four 60 um units, since the kit's deck allows at most 5625 um2 of
MIM in one piece) and the 5.3 pF and 3 pF ones fill the lower left; the
place below the quads is empty (pending layout-rf-in). The two
switch quads stand side by side, each switch split in segments so that
opposite phases share a centroid (the lower quad in three 5-finger
segments a switch, the upper in two 11-finger segments). Each of the four
LO gate buses runs between two vss shields on tracks 1.5 um apart, with a
stub trimmed from the extraction so that all four carry the same load
(their drawn lengths are 256 to 266 um). The rf_p and rf_n straps mirror
each other about the quads' axis; a p+ ring to vss surrounds N_CG and an
n-well ring to vdd surrounds P_CS; every port is labelled on metal in the
top cell. The core's bounding box covers 78,001 um2 (signoff's figure
`core.area_um2` in the clean-clone run of commit 681873f), mostly
capacitor.

`layout/pex.tcl` extracts it with capacitance only: Magic's flat
extraction with parallel fingers merged, each merged device written as one
device of ng fingers (so that its mismatch draw covers its whole area), the
devices that benches probe named after their schematic instances, and each
resistor body's capacitors split between the resistor's ends.
signoff/core.toml and signoff/blixer.toml give it as the core's
`extracted` netlist, which signoff matches against the schematic.
signoff's own extraction keeps one device per finger (353 MOS against the
schematic's 60) and ran the match bench at about 3.6 times the CPU. In this
revision's extraction (`make layout`) the wiring adds 1043 fF in all:

| Net | Wiring |
|---|---|
| LO gate buses g0, g90, g180, g270 | 44.51, 44.52, 44.52, 44.52 fF |
| rf_in, rf_p, rf_n | 132.3, 74.5, 131.8 fF |
| mix_ip, mix_in, mix_qp, mix_qn | 40.6, 45.3, 45.8, 45.3 fF |

The gate buses carry between five and six times the 8 fF that the
schematic had estimated when the LO buffers were first sized. Removing
their wiring from the first floorplan's extraction was worth 2.5 dB of
gain at ss_cold, against 0.4 dB for rf_n's and 0.2 dB for rf_p's
(development runs, Design failures, section 8), so the LO drivers, the
enable NMOS and the lower switches were sized again for the drawn bus. A
second floorplan, with the quads stacked and the bus between them at
31.7 fF, failed calibration at tt and ss_cold for reasons not found; its
attempts are recorded in Design failures, section 6.

## Simulation cost

The clean-clone run of commit 959b962 took 28.8 minutes of wall time and
about 8,150 CPU seconds (user and system time of `.ci/run`, from
`/usr/bin/time`) on this 8-core machine, within the 30 minutes and 12,000
CPU seconds aimed at. The clean-clone run of commit 2342f71 ran beside the
LO-running offset record's runs, so its 34.4 minutes say nothing of the
budget; it took 8,384 CPU seconds. The table gives each bench's runs in the clean-clone
run of commit d0d7b4f, on the circuit with the mute's bridge, from the
times of their run folders' files (wall time of each run with one ngspice thread,
two in the model bench, including waits for a core), and when the bench
ended after the receiver's first run started.

| Bench | Runs | Seconds | Longest run | Ended at |
|---|---|---|---|---|
| main (1.125 us of the whole circuit with the logic) | 3 | 1,782 | 599 s | 599 s |
| rx (two 80 ns runs a channel, 340 ns at 2.440 GHz) | 9 | 2,430 | 570 s | 746 s |
| offset (DC trim search a sample) | 60 | 912 | 17 s | 660 s |
| iip3 (eight 140 ns runs, then one after another) | 1 | 845 | 845 s | 1,503 s |
| model (block runs beside a 340 ns transistor rx run) | 1 | 524 | 524 s | 1,174 s |
| lo_mismatch | 60 | 201 | 5 s | 734 s |
| noise | 1 | 176 | 176 s | 176 s |
| strike (95 ns, two copies) | 1 | 166 | 166 s | 825 s |
| flow (OpenROAD on two cores) | 1 | 78 | 78 s | 734 s |
| startup, cmfb, logic | 7 | 62 | 16 s | 667 s |

signoff starts the runs in the order of the rows of the locked limits, so
main's three runs start first and the stretch benches last. The two-tone
bench's eight transients then ran one after another in one deck and
started 11 minutes in, so they set the wall time. They now run side by
side, each an ngspice process of its own (`blixer/iip3.py`): at tt, in a
`signoff sim` beside other runs, the bench took 4.4 minutes of wall time
and 1,009 CPU seconds, against 15.4 minutes and 923 CPU seconds one after
another, with the same tables. The clean-clone run of commit e1cbf73 then
took 30.1 minutes and 10,899 CPU seconds: the model bench started 15
minutes in and ended last, its transistor rx run taking 13.6 minutes
beside the stretch benches. That run's two polarities now run side by
side as well; the model bench alone took 5.8 minutes at tt with the same
figures (`signoff sim` on the sources of the commit that made the change). On a 2-core machine the run would
take about 68 minutes (the CPU seconds over two cores). The core's
configuration (drc, lvs and nine match runs at nice 10) ran beside the
receiver's.

Before the step-control changes below, a run took 46 minutes and about 13,800
CPU seconds (clean-clone run of commit ff641f3), with main at 6,358. Three
changes cut main: ngspice's trtol is kept at 7 with the logic present
(`set xtrtol=7`), which lets the step sit at its ceiling (in 15 ns at
tt, at 10 and 14 ps with no point rejected); the ceiling is 11 ps; and the run is 1000 ns long, with the
restart pulse 62.5 ns sooner and the tone 35 ns after ready.

The ceiling of main's step was chosen from runs of one revision (commit
1b3fc94, the drawn core's first floorplan, the earlier timing with the
restart at 110 to 150 ns and the tone at 1000 ns), each measured with the
present measurement code, whose gain fit starts 50 ns after the tone (so
over the last 50 ns of those runs). The 5 ps run keeps ngspice's trtol of
1, the 7 ps one is the clean-clone run of ff641f3, and the others set
xtrtol to 7. CPU is from the run folders' times, with the machine shared
by other runs, so it compares roughly.

| main at tt, 2.44 GHz | 5 ps | 7 ps | 10 ps | 11 ps | 12 ps | 14 ps | 20 ps |
|---|---|---|---|---|---|---|---|
| Function gain, I / Q (dB) | 25.460 / 25.764 | 25.444 / 25.732 | 25.463 / 25.748 | 25.402 / 25.676 | 25.390 / 25.662 | 25.361 / 25.612 | 25.465 / 25.537 |
| Enable to ready (ns) | 757.281 | 757.281 | 757.284 | 757.289 | 757.283 | 757.292 | 757.299 |
| Residual offset after ready, I / Q (mV) | -2.329 / 4.007 | -2.313 / 3.996 | -2.261 / 3.972 | -2.313 / 3.967 | -2.311 / 3.961 | -2.328 / 3.906 | -2.056 / 3.785 |
| Bias error at ready | 0.140% | 0.140% | 0.157% | 0.132% | 0.134% | 0.126% | 0.111% |
| CPU of the run | 2,933 s | 2,130 s | 1,458 s | 1,114 s | 1,328 s | 998 s | 798 s |

Against the 5 ps run, 11 ps moves the gain by 0.058 and 0.088 dB, ready by
0.008 ns and the residuals by 0.016 and 0.040 mV, inside the 0.1 dB, 1 ns
and 0.2 mV allowed; 12 ps moves Q's gain by 0.102 dB. Beside the 7 ps
runs at the other corners, 12 ps moved the gain from 18.861 / 18.919 to
18.959 / 18.730 dB at ss_cold and from 26.210 / 26.421 to 26.234 /
26.660 dB at ff_hot. A 10 ps ceiling stopped with "timestep too small" at
62.5 ns in 150 ns runs at ff_hot (and at ss_cold on another revision): a
run of equal 10 ps steps from a clock breakpoint met the next one within
rounding. The 11 ps ceiling ran through 150 ns at every corner before
the clean-clone run.

Earlier changes of step control, each run at tt beside the run it
replaced, on the schematic core with estimated wire loads or on the first
drawn core (earlier development runs, `signoff sim ...
--corner tt`, one ngspice thread each; CPU from the run folders' times):

| main at tt, 2.44 GHz | 5 ps, charge tolerance 10 fC (clean-clone run of d129e2a) | 5 ps, 100 fC | 7 ps, 100 fC |
|---|---|---|---|
| Function gain, I / Q | 25.60 dB (worst) | 25.68 / 26.28 dB | 25.68 / 26.28 dB |
| Enable to ready | 757.3 ns | 757.28 ns | 757.28 ns |
| Residual offset after ready, I / Q | -0.54 / -2.20 mV | -0.56 / -2.18 mV | -0.58 / -2.20 mV |
| Bias error at ready | 0.17% | 0.172% | 0.175% |
| CPU of the run | 5,380 s | about 2,880 s | about 2,100 s |

The charge tolerance (`.option chgtol=1e-13` in main and blocker) undoes
what the logic's event-driven instances did to ngspice's step control
(Design failures, section 4); it moved the function's gain by 0.08 dB,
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
and extracts the core (`make layout`), runs the measurement code's tests,
runs `signoff run` on `signoff/blixer.toml` and, beside it at a lower
priority, on `signoff/core.toml` (the drawn core's own configuration), and
prints `signoff/pending`. It fails unless each verdict is SIGNOFF PASS or
SIGNOFF OPEN. The receiver's configuration runs the model bench, the
logic bench and the logic's OpenROAD flow among its benches.

| Target | What it does |
|---|---|
| `make layout` | `layout/core.tcl` in Magic draws the core from the kit's generators into `build/layout/core.gds`, adds EXTBlock over the resistors, and `layout/pex.tcl` extracts it with parallel fingers merged into `build/layout/core_pex.spice`, the netlist that every bench simulates for the core |
| `make layout-png` | `doc/core_layout.png` |
| `make logic` | the logic bench and reset test in Icarus (bench `logic`) |
| `make logic-package` | `benches/logic/frontend_pkg.sv` from the model's parameters at tt |
| `make flow` | `rtl/cal_sar.sv` through the kit's stock OpenROAD flow on sg13g2_stdcell, slow and fast corners with a 5% derate, into `build/flow`, then its slack and routing figures |
| `make flow-png` | `doc/cal_sar_layout.png` from the last `make flow` |
| `make stretch` | the iip3 and strike benches at tt |
| `make model-parameters` | `blixer/parameters/tt.json` from the model bench of the last sign-off run |
| `make plots` | the datasheet's curves from the last sign-off run |
| `make settled` | the settled development bench at tt, ss_cold and ff_hot on the main runs of a sign-off run of the same sources (`MAIN_RUN`, by default the last one), kept in `blixer/settled/` for main's post script |

Four recorded runs stay outside CI. `make blocker` runs main at tt with an
in-band tone present from enable (by default at -50 and -30 dBm,
`BLOCKER_LEVELS`) and prints the residual offset after ready. `make
lo-offset` runs the lo_offset bench (`benches/lo_offset.toml`): the whole
analog top with the kit's mismatch drawn and the LO running, twenty
samples at each sign-off corner, reading the IF offset at code 10000 muted
and unmuted and the DAC step, 60 transients of 8 to 20 minutes each on a
shared machine; it writes the LO-running offset record (`doc/lo_offset.rst`).
`make lo-residual` then runs main's deck with the shipped logic on the
worst of those samples at each corner, with main's stand-in offsets
removed, and adds the residual after ready to that record. `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges (slow and cold at 1.32 V, fast
and hot at 1.08 V, and passives at the opposite corner to the transistors)
and writes the corner crossings record from its results.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its verdict SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands on `signoff/pending` |
| ngspice 45 with the IHP SG13G2 models (OSDI) | every bench |
| Icarus Verilog 13 | the calibration logic inside ngspice (d_cosim), its bench and reset test |
| OpenROAD-flow-scripts with OpenROAD and Yosys | the calibration logic's flow on sg13g2_stdcell (`make flow`) |
| Magic 8.3 with the kit's device generators | the core's layout (`layout/core.tcl`) and its merged extraction (`layout/pex.tcl`) |
| KLayout 0.30 and its Python module | the kit's DRC deck (through signoff), the resistors' EXTBlock layer, the layout pictures |
| Python 3.11 with numpy, scipy, pytest, matplotlib | the model, measurement code, its tests, plots |

`.ci/run` installs the Python packages and checks that the other tools are
on the machine, that `FLOW_HOME` holds the ihp-sg13g2 platform, and that its
Python (or `$PYTHON_EXE`) has the klayout module.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: lna, mixer, core, if_load, stack_balance, bias, trim_dac, comparator, and the analog top blixer_analog |
| rtl/ | cal_sar.sv, the calibration logic |
| flow/ | the logic's flow configuration and constraints |
| layout/ | the core's layout script, its EXTBlock step and its merged extraction |
| benches/ | the sign-off benches (rx, noise, offset, main, cmfb, startup, lo_mismatch, match, iip3, strike), the model's block decks (model/), the logic bench and its generated package (logic/), the blocker run, the crossings configuration, the LO-running offset bench and its configuration (lo_offset), their shared surroundings, and development benches in dev/ |
| blixer/ | the model (model.py) and its parameters at tt, the model bench, measurement code run after the benches, the LO-running offset's figures and the worst sample's calibration (lo_offset.py, residual.py), the logic bench's command and package generator, the flow's report reader |
| tests/ | tests of the model and the measurement code (inputs in tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, corner crossings, the LO-running offset record, plots and their scripts |
