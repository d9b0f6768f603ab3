==========================================
savant-blixer receive front end datasheet
==========================================

1 Description
=============

savant-blixer is the 2.4 GHz receive front end of an IEEE 802.15.4 radio
for sensor nodes inside a satellite, on IHP SG13G2 with sg13_lv MOS at
1.2 V. It takes RF at a 50 ohm pin and delivers differential I and Q
voltages at a 2 MHz low IF. One stack current flows from the PMOS
common-source transconductor P_CS through one switch of each 25% NMOS
quad into the mixer nodes and out through the NMOS common-gate
transconductor N_CG, whose source is the RF pad. N_CG matches the input,
P_CS cancels its noise, and both signal currents are commutated into the
same IF nodes, where a transimpedance stage per branch holds them at a
virtual ground. A stack-balance loop holds the four mixer nodes' common
mode at vcm through P_CS's gate.

The radio is duty-cycled. At every wake the bias starts, and a
successive-approximation loop sets each branch's 5-bit trim DAC so that its
StrongARM comparator sees zero, with the LO running and the RF muted by a
switched capacitor at the pad. Ready then rises, within 1 us of enable.

The block diagram below shows the signal path and the calibration loop.

::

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

2 Pins
======

The table lists the pins of the IP.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - rf_in
     - in
     - RF input pad, N_CG's source; DC returns through the board's shunt coil
   * - lo0, lo90, lo180, lo270
     - in
     - four-phase 25% LO, 0 to vdd, 2 MHz below the channel, running
       from enable's rise
   * - clk_cal
     - in
     - 16 MHz calibration clock
   * - enable
     - in
     - high to run; low resets the logic at once and powers the blocks down;
       must be low while vdd ramps
   * - if_ip, if_in, if_qp, if_qn
     - out
     - differential I and Q IF voltages, for 1 pF a side
   * - ready
     - out
     - high once calibration is done and the mute's release has settled
   * - trim_i[4:0], trim_q[4:0]
     - out
     - the trim words found, held until enable falls
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

3 Electrical characteristics
============================

Every figure below comes from the clean-clone sign-off run of commit
2342f71 unless its row names another run. Extracted means that the bench
simulated the drawn core's extraction (capacitance only) with the other
blocks as schematics, schematic that the bench used schematics alone,
model that the figure is the model's from block runs at the same corner.
tt is 1.2 V and 27 C, ss_cold 1.08 V and -40 C with passives at their
worst case, ff_hot 1.32 V and 85 C with passives at their best case.
Receive figures are the worst of 2.400, 2.440 and 2.4835 GHz, read from
40 to 80 ns of rx's runs.

The table gives the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Conversion gain, pin to differential I
     - at least 20 dB
     - 24.81 dB
     - 23.78 dB
     - 25.48 dB
     - extracted (rx)
   * - Conversion gain, pin to differential Q
     - at least 20 dB
     - 25.10 dB
     - 24.68 dB
     - 25.53 dB
     - extracted (rx)
   * - S11, LO running
     - at most -7 dB
     - -14.47 dB
     - -21.28 dB
     - -11.61 dB
     - extracted (rx)
   * - DSB noise figure, estimate
     - at most 9 dB
     - 16.02 dB, missed
     -
     -
     - extracted (noise)
   * - Supply power while receiving
     - at most 7.5 mW
     - 7.45 mW
     -
     -
     - extracted (rx); bounded at tt only
   * - Enable to ready
     - at most 1000 ns
     - 882.3 ns
     - 882.3 ns
     - 882.3 ns
     - extracted (main)
   * - Worst bias current error at ready
     - at most 2%
     - 0.19%
     - 0.034%
     - 0.20%
     - extracted (main)
   * - Residual IF offset, worst of 20 samples
     - at most 5 mV
     - 3.86 mV
     - 3.39 mV
     - 4.15 mV
     - extracted (offset, LO held low, each mixer node tied to vcm
       through the running LO's 95.6 ohm)
   * - Uncalibrated IF offset, worst of 20 samples
     - reported
     - 16.63 mV
     - 18.85 mV
     - 13.55 mV
     - extracted (offset, as above)
   * - Gain after calibration, tone applied after ready
     - at least 20 dB
     - 25.05 dB
     - 24.24 dB
     - 25.53 dB
     - extracted (main)
   * - Model gain against the transistors
     - at most 1 dB
     - 0.45 dB
     - 0.96 dB
     - 0.18 dB
     - model beside extracted (model, ``signoff sim`` on commit 58c991e;
       judged at tt)
   * - IIP3, two tones at -40 dBm
     - at least -12 dBm, stretch
     - -8.28 dBm (I), -8.20 dBm (Q)
     -
     -
     - extracted (iip3)
   * - Strike recovery, 0.96 pC at the CG input
     - at most 50 ns, stretch
     - 19.8 ns
     -
     -
     - extracted (strike)

The next table gives the design's own figures from the same run, and
from the LO-running offset record where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Conversion gain I / Q at 2.44 GHz, settled window (320 to 340 ns)
     - 25.01 / 25.01 dB
     - 24.26 / 24.25 dB
     - 25.46 / 25.47 dB
     - extracted (rx)
   * - I/Q gain balance (I over Q) and phase at 2.44 GHz, settled window
     - -0.004 dB, 89.99 deg
     - +0.007 dB, 90.05 deg
     - -0.010 dB, 90.05 deg
     - extracted (rx)
   * - Worst phase margin of every loop
     - 72.9 deg
     - 72.4 deg
     - 71.1 deg
     - schematic (cmfb)
   * - Bias start-up, worst supply ramp
     - 188.4 ns
     - 381.1 ns
     - 86.4 ns
     - schematic (startup)
   * - Residual offset after ready in the whole circuit, I / Q
     - +0.14 / +0.28 mV
     - +0.03 / +0.40 mV
     - -1.12 / +0.34 mV
     - extracted (main, stand-in offsets)
   * - Worst read strobe against its code's settled value
     - 0.12 step
     - 0.03 step
     - 0.03 step
     - extracted (main, settled values from ``make settled`` on main's runs of the circuit of commit e206b21)
   * - IF offset at code 10000 with the LO running, sigma of 20 samples, I / Q
     - 11.8 / 13.4 mV
     - 9.8 / 10.2 mV
     - 13.1 / 16.5 mV
     - extracted (lo_offset, the LO-running offset record)
   * - Move of that offset at the mute's release, worst of 20 samples
     - 0.85 step
     - 1.07 step
     - 1.07 step
     - extracted (lo_offset)
   * - Residual after ready, worst LO-running sample, shipped logic, I / Q
     - -1.66 / +1.85 mV
     - +0.07 / +0.77 mV
     - -0.00 / +3.01 mV
     - extracted (lo_residual, the make lo-residual run of commit 58c991e)
   * - vcm over the offset bench's samples
     - 0.28 to 0.31 V
     - 0.21 to 0.25 V
     - 0.35 to 0.39 V
     - extracted (offset)
   * - LO pulse-width sigma, lo0 - lo180 / lo90 - lo270
     - 0.86 / 0.91 ps
     - 1.05 / 1.18 ps
     - 0.76 / 0.84 ps
     - schematic with extracted bus load (lo_mismatch)
   * - Mixer-node source resistance with the LO running
     - 95.6 ohm
     -
     -
     - model bench
   * - Trim step with the LO's source resistance
     - 1.75 to 2.07 mV
     - 1.61 to 1.98 mV
     - 1.81 to 2.10 mV
     - extracted (offset)
   * - Calibration logic setup / hold slack, 5% derate
     - 0.201 / 0.125 ns
     -
     -
     - routed logic (flow), slow and fast corners

4 Application circuit
=====================

The RF pin is matched by a shunt coil of 7.5 nH from the package pin to
ground, which also returns N_CG's DC, and the pad sits behind a 1 nH bond
wire. Both are taken with a Q of 10 at 2.44 GHz in every bench, with the
source a 50 ohm port at the package pin. The four LO phases are 25% pulses
from 0 to vdd with 30 ps edges through 100 ohm, neighbouring phases
crossing at vdd/2; the IP's own buffers add make-before-break overlap.
Each IF pin drives 1 pF.

::

     50 ohm port --+-- 1 nH bond wire --- rf_in
                   |
                 7.5 nH
                   |
                  gnd

5 Calibration sequence
======================

Enable low clears the logic and powers the blocks down. Its rise starts
the bias at once and reaches the logic through two flops on the clock's
falling edges. The table gives the sequence that follows, counted in
falling edges of clk_cal after enable's last rise (the first edge lies 0
to 62.5 ns after it).

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Event
   * - 1, 2
     - enable's rise passes the two flops; trim words at 5'b10000, half
       step on, RF muted, comparator clock running
   * - 3 to 5
     - bias and IF settle on the starting code
   * - 6
     - bit 4 decided on the strobe before it; bit 3 set on trial
   * - 8, 10, 12
     - bits 3, 2 and 1 decided, each on a trial held for one and a half
       periods (the strobe between is not read); the next bit set on trial
   * - 14
     - bit 0 decided on a trial held as long; mute released, half step
       off, comparator clock stopped
   * - 15
     - ready rises, 875 to 937.5 ns after enable's last rise

The LO must run from enable's rise until ready. With every LO phase held
low the IF stages can settle with their inputs near vdd, and the search
then ends at a rail code.

A comparator decision of 1 means the positive IF pin is higher and clears
the bit under trial; a 1 on a trim bit raises the positive side. Enable
low at any time restarts the sequence from edge 1.

The RF is muted during calibration by a 21 pF capacitor switched to
ground at the pad, ahead of N_CG and P_CS, which takes 13 to 17 dB off an
in-band tone at the IF at tt (mute development bench, schematic core). With
a tone present from enable through calibration (``make blocker`` at tt,
run of commit 681873f, one phase of the tone against the search), the
residual after ready was -1.16 / -0.34 mV (I / Q) at -60 dBm, +2.77 /
-0.21 mV at -50 dBm and +2.90 / -4.13 mV at -40 dBm, against +0.79 /
-0.25 mV with no tone in main at that commit. The highest in-band level during calibration that
keeps the residual within 5 mV is at least -40 dBm at tt; higher levels,
other phases and the other corners were not run.

6 Typical curves
================

The curves are drawn by ``make plots`` (doc/plots/plot_main.py and
doc/plots/datasheet_plots.py) from the clean-clone sign-off run of commit
2342f71.

Gain and S11 across the band, extracted core:

.. image:: band.png

Wake, calibration and reception at tt, main bench: enable with a 40 ns
restart, the search trimming stand-in offsets of +12 and -8 mV, ready at
882 ns after enable's last rise, then a -50 dBm tone from 1005 ns.

.. image:: main_tt.png

IF offset before and after calibration over the 20 mismatch samples of
the offset bench:

.. image:: offset.png

The five largest noise contributors at tt, all in the I stage, with the
mixer nodes' measured source resistance:

.. image:: noise.png

The drawn LNA and mixer core, and the routed calibration logic:

.. image:: core_layout.png

.. image:: cal_sar_layout.png

7 Rows not yet met
==================

The table gives what the clean-clone run of commit 2342f71 and the
LO-running offset record left open; the pending list (signoff/pending)
holds each with its full reason.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Row or part
     - Reason
   * - DSB noise figure
     - 16.02 dB against 9 dB. The mixer nodes see 95.6 ohm each with the
       LO running, from the LO buffers' make-before-break overlap and the
       commutated RF-node capacitance, so the IF stages' noise gain is
       about 14. Less overlap leaves about 306 ohm and costs gain; twice
       the first stage's current gave 12.8 dB for 8.15 mW (Design
       failures, section 15). Out of reach in this plan.
   * - Planted fault, C_F at a quarter
     - not caught: every loop keeps 61 deg or more, since each crosses
       well below the feedback zero that C_F sets; only the model's IF
       pole moves (65.5 to 252.7 MHz).
   * - The mute's release with the LO running
     - with the kit's mismatch drawn, the release moves the IF offset by
       up to 0.85, 1.07 and 1.07 step at tt, ss_cold and ff_hot, against
       half a step: the pad shunt changes the pad's impedance at the LO's
       frequency, which the core's own mismatch turns into IF current.
       Out of reach in this plan after three attempts (Design failures,
       section 20); the model's residual includes the move.
   * - Trim range with the LO running
     - at ff_hot one of 40 branches lies beyond the search's 15.5 steps
       with the LO running (15.85 steps), and that corner's worst sample
       ends at code 0 with +3.01 mV after ready. The model's combined
       offset sigma (11.0 mV at tt) leaves 2.7 sigma within the range,
       and the offset with the LO running (sigma up to 16.5 mV, Q at
       ff_hot, the make lo-offset run of commit e206b21) under two, where
       four are asked. A part whose offset lies well beyond the range
       ends at a rail code with more than 5 mV after ready, and the model
       puts 97.16% of parts at ff_hot within 5 mV (``signoff sim`` of the
       model bench on commit 58c991e).
   * - Gain window
     - the gain rows read 40 to 80 ns, inside the stack balance's
       settling after the bench's start: at 2.44 GHz I reads up to 0.47
       dB low and Q up to 0.46 dB high against the settled window.
   * - Settling of the search
     - at tt read strobes lie up to 0.32 step from their codes' settled
       values, against a quarter step: the earlier strobes' kickback.
   * - Crossing sample
     - one muted cmfb mismatch sample at ss, 1.08 V, -40 C with
       best-case passives holds a stage at a rail in its operating point
       (the corner crossings record, on the circuit with the mute's
       bridge).
   * - IIP3 slope
     - from -46 to -40 dBm Q's product rose 18.68 dB, 0.68 dB over a
       cubic, with its -46 dBm reading 10 dB above the floor.
   * - Power-up with enable high
     - the logic stays unknown until enable's first low; enable must be
       low while vdd ramps.
   * - Earlier open cases
     - stack settling, the unit current's spread, the mute with a
       blocker, the comparator's settling and kickback, the LO pulse-width
       sigma, the model records' revision and the others on the pending
       list.
