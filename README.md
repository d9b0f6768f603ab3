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

The table gives the first-cut figures. Every figure is from the schematic
with estimated wire loads (no block is laid out yet), from the sign-off run
`signoff run signoff/blixer.toml` of this revision (the run of `.ci/run` on
a clean clone, report in `build/signoff/blixer/report.json`), and names its
bench and corner: tt is 1.2 V and 27 C, ss_cold 1.08 V and -40 C with
resistors and capacitors at their worst case, ff_hot 1.32 V and 85 C at
their best case. Rows not yet met stand on `signoff/pending` with their
reasons.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain I, worst channel | at least 20 dB | 27.0 dB | -5.6 dB (missed) | 26.2 dB | rx |
| Conversion gain Q, worst channel | at least 20 dB | 25.4 dB | 13.5 dB (missed) | 26.2 dB | rx |
| S11, worst of 2.400, 2.440, 2.4835 GHz | at most -7 dB | -13.4 dB | -11.6 dB | -11.8 dB | rx |
| DSB noise figure, estimate | at most 9 dB | 12.4 dB (missed) | | | noise |
| Supply power while receiving | at most 7.5 mW | 6.91 mW | | | rx |
| Enable to ready | at most 1000 ns | 577 ns | 577 ns | 577 ns | wake |
| Bias current error at ready | at most 2% | 13.4% (missed) | 2.8% (missed) | 15.4% (missed) | wake |
| Residual IF offset, worst of 20 samples, I and Q | at most 5 mV | 2.78 mV | 1.62 mV | 3.65 mV | offset |
| Uncalibrated IF offset, worst of 20 samples (reported) | none | 7.89 mV | 8.05 mV | 7.28 mV | offset |
| Whole function: gain of I and Q after calibration, -50 dBm tone from enable | at least 20 dB | 25.4 dB | 14.1 dB (missed) | 26.3 dB | main |
| Phase margin, worst loop of the transimpedance stage | at least 60 deg | 62.5 deg | 64.1 deg | 62.3 deg | cmfb |
| Bias start-up, worst supply ramp | at most 500 ns | 191 ns | 384 ns | 69 ns | startup |

At ss_cold the stack does not reach its operating point: the upper switch
quad, whose sources sit at the mixer nodes' common mode, cannot carry the
P_CS current with 1.08 V of gate drive at -40 C, so rf_n rises to 1.04 V,
P_CS falls out of saturation and N_CG carries more than P_CS. The gain rows
and the whole function are therefore missed there. The noise estimate is
dominated by the transimpedance stage's own devices, which are not yet
sized for noise. At ready the mute releases the pad, and N_CG's current
steps by 13% at tt. Each is listed on `signoff/pending` with the further
cases that the reviews left open.

The whole-circuit main run at tt costs about 2300 CPU seconds per simulated
microsecond (one ngspice thread, from the run's start and end times in its
run folder). One sign-off run took 61 to 64 minutes on 8 cores (two runs), over the
30 minutes that CI aims at; the three whole-circuit runs (rx, wake, main) at
three corners dominate it.

![Enable, calibration and reception at tt](doc/main_tt.png)

The plot shows the main bench at tt (`doc/plots/plot_main.py`, from the
main bench's waveform file of the same run): stand-in offsets of +12 mV (I)
and -8 mV (Q) are trimmed away during the search, and the -50 dBm tone
appears at 2 MHz once ready rises.

## Use

The main job, the whole circuit at typical (enable with a 40 ns restart
pulse inside the bias wait, calibration with the LO running and the RF
muted, the residual offset in a stretch with no tone after ready, then a
-50 dBm tone at 2.440 GHz and its gain):

    make main

The tests, the build and the whole sign-off, as CI runs them:

    make check

`make check` compiles the calibration logic for ngspice's d_cosim, runs the
measurement code's tests, runs `signoff run` on `signoff/core.toml` (the
drawn core's own configuration) and on `signoff/blixer.toml`, and prints
`signoff/pending`. It fails unless each verdict is SIGNOFF PASS or SIGNOFF
OPEN.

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
| Python 3.11 with numpy, scipy, pytest, matplotlib | measurement code, its tests, plots |

`.ci/run` installs the Python packages and checks that the other tools are
on the machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: lna, mixer, core, if_load, stack_balance, bias, trim_dac, comparator, and the analog top blixer_analog |
| rtl/ | cal_sar.sv, the calibration logic |
| benches/ | the sign-off benches (rx, noise, offset, main, cmfb, startup, lo_mismatch, match), the blocker run, the crossings configuration, their shared surroundings, the d_cosim wrapper, and development benches in dev/ |
| blixer/ | measurement code run after the benches |
| tests/ | tests of the measurement code (inputs in tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | design review, design failures, corner crossings, datasheet plot |
