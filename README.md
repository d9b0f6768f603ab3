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

Every figure below is from the schematic with estimated wire loads (no
block is laid out yet) and comes from the clean-clone sign-off run of this
revision, `.ci/run` with `signoff run` on both configurations (reports in
`build/signoff/blixer/report.json` and `build/signoff/core/report.json`),
unless the row names another run. That run was made on commit d129e2a;
the commits after it change documents, the pending list's wording and the
make targets that stay outside CI. Both verdicts were SIGNOFF OPEN. tt is 1.2 V and 27 C, ss_cold 1.08 V and
-40 C with resistors and capacitors at their worst case, ff_hot 1.32 V and
85 C at their best case. The receive rows give the worst of 2.400, 2.440
and 2.4835 GHz. Rows not yet met and parts not yet built stand on
`signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain I | at least 20 dB | 25.81 dB | 21.47 dB | 26.22 dB | rx |
| Conversion gain Q | at least 20 dB | 26.21 dB | 21.99 dB | 26.35 dB | rx |
| S11 | at most -7 dB | -13.24 dB | -16.42 dB | -10.71 dB | rx |
| S11 of the core with its IF stages | at most -7 dB | -12.90 dB | -15.68 dB | -10.56 dB | match (schematic; the row is judged on the extraction, pending) |
| DSB noise figure, estimate | at most 9 dB | 7.47 dB | | | noise |
| Supply power while receiving | at most 7.5 mW | 6.73 mW | | | rx |
| Enable to ready, after a 40 ns restart inside the bias wait | at most 1000 ns | 757.3 ns | 757.3 ns | 757.3 ns | main |
| Bias current error at ready, both stack currents included | at most 2% | 0.17% | 0.66% | 0.08% | main |
| Residual IF offset, worst of 20 samples, I and Q | at most 5 mV | 2.89 mV | 3.94 mV | 3.60 mV | offset |
| Uncalibrated IF offset, worst of 20 samples (reported) | none | 5.04 mV | 4.89 mV | 5.13 mV | offset |
| Whole function: gain of I and Q after calibration, tone applied after ready | at least 20 dB | 25.60 dB | 20.33 dB | 26.20 dB | main |
| Phase margin, worst of every loop | at least 60 deg | 66.8 deg | 66.4 deg | 65.4 deg | cmfb |
| Bias start-up, worst supply ramp | at most 500 ns | 181 ns | 341 ns | 70 ns | startup |
| LO pulse-width difference, sigma of 20 samples, lo0 - lo180 / lo90 - lo270 (stretch) | none | 0.78 / 0.81 ps | 0.95 / 1.07 ps | 0.70 / 0.75 ps | lo_mismatch |

rx also prints the I/Q balance (at tt 0.43 dB and 90.0 degrees at
2.44 GHz, at ss_cold 0.52 dB and 90.9 degrees) and the headroom of the
stack over its 40 to 80 ns window. At ss_cold the mixer common mode is
0.318 V, P_CS is 0.44 V over its V_DSsat, N_CG 0.059 V, and the conducting
upper switch has 0.20 V of gate overdrive; at phase changes rf_n rises 23
mV (14 mV at tt, 32 mV at ff_hot). The noise estimate at tt counts 2.55
units of the source's noise on the RF side (P_CS 1.67) and 2.04 units on
the IF side (the OTA input pair 1.35), against 6.94 units for 9 dB. Supply
power at ff_hot reaches 9.9 mW; the specification bounds it at tt only.

In main the residual offset after ready, from the stretch with no tone, is
-0.54 and -2.20 mV (I and Q) at tt, -0.18 and 0.77 mV at ss_cold and -1.57
and 0.01 mV at ff_hot; the worst bias current at ready is P_CS's in every
corner. The function's gain at ss_cold is 20.33 dB, about 1.2 dB under rx
there: main fits the tone over 80 ns after it is applied, with the offset
from before the tone removed, and its margin at that corner is thin. The
corner crossings of doc/crossings.rst find two cases that miss (listed on
`signoff/pending`), and a -30 dBm tone present during calibration left a
residual of 4.77 mV at tt in the blocker run on an earlier state of the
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
switch quads stand one above the other on one axis, each switch split in
segments so that opposite phases share a centroid (the lower quad in three
5-finger segments a switch, the upper in two 11-finger segments); the four
LO gate buses run between the quads, 128 um each, trimmed to equal load.
The rf_p and rf_n straps mirror each other about the axis; a p+ ring to vss
surrounds N_CG and an n-well ring to vdd surrounds P_CS; every port is
labelled on metal in the top cell. The core covers 87,233 um2 (signoff's
figure `core.area_um2`), mostly capacitor.

`layout/pex.tcl` extracts it with capacitance only: Magic's flat
extraction with parallel fingers merged, each merged device written as one
device of ng fingers (so that its mismatch draw covers its whole area), the
devices that benches probe named after their schematic instances, and each
resistor body's capacitors split between the resistor's ends. signoff/core.toml
and signoff/blixer.toml give it as the core's `extracted` netlist, which
signoff matches against the schematic. signoff's own extraction keeps one
device per finger (353 MOS against the schematic's 60) and ran the match
bench at about 3.6 times the CPU on the first drawn layout. In this
revision's extraction (`make layout`) the wiring adds 1410 fF in all:

| Net | Wiring |
|---|---|
| LO gate buses g0, g90, g180, g270 | 31.6, 31.7, 31.8, 31.7 fF |
| rf_in, rf_p, rf_n | 127.0, 158.1, 206.3 fF |
| mix_ip, mix_in, mix_qp, mix_qn | 44.2, 48.0, 47.6, 44.1 fF |

The gate buses carry four times the 8 fF that the schematic had estimated,
and the receive gain at ss_cold falls below its row (see Results and
`signoff/pending`); the attempts at a shorter bus are in
`doc/failures.rst`, section 6.

## Simulation cost

The clean-clone run of this revision took 99 minutes of wall time and
about 21,800 CPU seconds (user and system time of `.ci/run`, from bash's
`time`) on this 8-core machine, against the 30 minutes and 12,000 CPU
seconds aimed at. The table gives each bench's share, from its run
folders' times (one ngspice thread a run).

| Bench | Runs | CPU seconds | Longest run |
|---|---|---|---|
| main (1.1 us of the whole circuit with the logic) | 3 | 15,046 | 5,380 s at tt |
| rx (two 80 ns runs a channel) | 9 | 3,063 | 386 s |
| offset (DC trim search a sample) | 60 | 2,080 | 69 s |
| match (core configuration) | 9 | 873 | 100 s |
| noise | 1 | 486 | 486 s |
| lo_mismatch | 60 | 371 | 9 s |
| startup, and its planted fault | 6 | 104 | 28 s |
| cmfb | 3 | 31 | 13 s |

The main run costs about 4,500 CPU seconds per simulated microsecond,
about twice the first cut's rate and twice rx's (about 2,100), and sets the
wall time. The step ceiling is still 5 ps. A 2-core machine would need
about three hours for one run, so the main run's cost is the first thing to
cut (listed on `signoff/pending`).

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
measurement code's tests, runs `signoff run` on `signoff/core.toml` (the
drawn core's own configuration) and on `signoff/blixer.toml`, and prints
`signoff/pending`. It fails unless each verdict is SIGNOFF PASS or SIGNOFF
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
and hot at 1.08 V, and passives at the opposite corner to the transistors);
`doc/crossings.rst` gives the results.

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
| tests/ | tests of the measurement code (inputs in tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | design review, design failures, corner crossings, datasheet plot |
