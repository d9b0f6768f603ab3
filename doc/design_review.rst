===========================================
savant-blixer design review
===========================================

1 Plan review
=============

The plan was reviewed by reading, before any circuit was drawn, against the
requirements alone. Each finding below was shown with a failing case worked
by hand, and the plan was changed for every one of them. The table gives the
case, its severity, the fix taken and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With the LO running each RF node sees about (4/pi^2) R_L through the
       mixer, because CG and CS drive the same loads. Capacitance on rf_p and
       rf_n takes signal current from that node, so gain falls towards
       20 dB and a model of g_m, R_L and C_IF alone reads high.
     - high
     - Each RF node held to about 0.1 pF, switches sized for that, shared
       drains, R_L of 1.2 kohm.
     - rx prints ``rf_p_over_pin_db`` beside the gains at every corner. The
       model bench prints the core's IF current per volt at the pin from
       the RF nodes' two-ports beside the one that the LO-running core
       gives (15.53 against 15.25 mS at tt) and the model's gain beside the
       transistors' (DR-24).
   * - DR-2
     - Neighbouring LO phases cross at vdd/2, below every switch's threshold,
       so for tens of picoseconds no switch conducts, rf_n jumps up and N_CG
       drops into triode four times a period.
     - high
     - LO buffers in the mixer with a low switching threshold turn the next
       switch on before the last one turns off (make before break).
     - rx prints ``rf_p_dip_mv`` and ``rf_n_rise_mv`` over the fit window at
       every corner. At tt rf_p dips 43 mV but rf_n rises 184 mV, over the
       50 mV target (pending ``lo-overlap-rf-n``).
   * - DR-3
     - A tone present during calibration puts a 2 MHz signal on the IF that
       the comparator filter passes, so the trim lands off; the main bench
       judged gain alone and passed with any trim word.
     - high
     - Shunt switch holds the pad at ground from enable until ready. main
       prints the residual offset after ready and gives no gain unless ready
       rose within 1 us and the residual is within 5 mV.
     - make blocker at tt with the tone from enable: -50 dBm left 0.81 mV
       and -30 dBm 2.96 mV on I after ready (run of commit 653657c).
   * - DR-4
     - A range of four sigma read as a span covers only plus and minus two
       sigma, and the step shrinks at the slow, cold corner.
     - high
     - DAC range of plus and minus four sigma of the uncalibrated offset at
       the corner with the smallest step.
     - offset prints the uncalibrated offset in steps and ``codes_at_rail``
       for every sample at every corner.
   * - DR-5
     - DAC levels have no zero and a sign-only search ends within a whole
       step on one side.
     - high
     - Half-step cell on during the search, removed at ready.
     - offset at every corner (residual after the half step is removed);
       the logic bench's case of an offset just under half a step.
   * - DR-6
     - LO-rate ripple of about 100 mV between the IF nodes reaches the
       comparator, and one large RC leaves a DAC change unsettled.
     - medium
     - IF pole at most 5 ns, two RC sections of about 2.5 ns at each
       comparator input.
     - main prints the comparator's filtered input at each strobe (the
       wake bench, which did so first, is folded into main).
   * - DR-7
     - Noise deck weighted IF-side sources like RF-side ones and missed the
       RF-node division, so it read 1 to 2 dB low.
     - medium
     - RF-side sources folded by pi^2/8 from the static phase, IF-side
       sources referred through the conversion gain measured in the same
       deck.
     - noise prints ``nf_rf_side_db``, ``if_side_share`` and
       ``gain_used_db``.
   * - DR-8
     - The bias replica for N_CG had its source grounded, while N_CG sits on
       the pad's DC resistance, so the stack surplus ran past the sinks'
       range and the CMFB worked near its rail untested.
     - medium
     - N_CG replica carries the scaled pad resistance as rppd; P_CS set about
       10% above; sinks sized for a surplus of 0 to 40%.
     - rx prints ``stack_surplus_ua``; cmfb measures each loop with the whole
       surplus and with none.
   * - DR-9
     - Bias on raw enable and logic on a synchronised copy: a short low pulse
       restarts the bias while the logic misses it, and logic cleared only
       through the synchroniser stays unknown after power-up.
     - medium
     - Enable low clears the logic at once, its rise is released through two
       flops, and enable is low at power-up.
     - main with a 40 ns enable low pulse inside the bias wait; the logic
       bench with pulses of 10, 40 and 70 ns at eight clock phases, and its
       case of enable high from power-up, a listed miss.

2 Second review
===============

A second reading of the plan against the requirements gave the cases below.
Each was checked against the built design with the shortest run that shows
it, where one exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - R2-1
     - An offset bench that holds two opposite LO phases on joins both IF
       nodes of a branch through the switches, dividing every offset and DAC
       step by about 45, so the offset rows pass whatever the trim does.
     - high
     - The offset bench holds every LO phase low, so no switch joins the IF
       nodes, and injects the stack surplus into the IF pins from bench
       current sources. The run fails if the LSB step is not positive.
       With the LO running one step is 1.90 / 2.14 mV (I / Q) at tt, 1.97
       / 2.08 at ss_cold and 1.82 / 2.10 at ff_hot, against the offset
       bench's mean of 2.15 to 2.19 mV (section 5).
     - offset (``step_i_mv``, ``step_q_mv``, ``uncal_*_steps``);
       ``benches/dev/step_lo_tb.sp`` for the step with the LO running.
   * - R2-2
     - Trim polarity was undefined, so a logic that assumes the wrong sign
       walks every code to a rail while every row still passes.
     - high
     - A 1 on a trim bit raises v(if_p) - v(if_n); half_step = 1 lowers it
       by half a step; a comparator decision of 1 means the positive side is
       higher and clears the bit under trial. main adds stand-in
       offsets of both signs at the IF pins and give no value when the
       residual after ready exceeds 5 mV.
     - main, offset (fails on a negative step).
   * - R2-3
     - LO pulse-width mismatch between opposite phases commutates the stack
       DC into an IF offset (about 12 mV per ps) that the static offset
       bench never sees, and which is not in the DAC range.
     - high
     - Open. Needs a short LO-running transient per mismatch sample.
     - Pending (``offset-lo-timing``).
   * - R2-4
     - LO overlap joins I and Q IF nodes through two switches, a shunt that
       could take typical gain below 20 dB.
     - high
     - Confirmed with the resistive IF loads, where it added to the
       switched RF-node capacitance (section 3). The transimpedance stage
       holds the mixer nodes at a virtual ground, so the overlap shunts
       almost no signal; rx gives 27.3 dB (I) and 26.3 dB (Q) at tt.
     - rx (``gain_i_db``, ``gain_q_db``).
   * - R2-5
     - The mute opens at ready and moves the pad's DC, so both stack currents
       step after ready while only the references were checked.
     - high
     - Confirmed: bias_at_ready includes both stack currents, and N_CG was
       13.4% off its final current at ready at tt. Fixed by revision 2 of
       the plan (section 4, DR-13): the mute shunts RF through capacitors
       alone, falls after the last decision, and ready follows three
       periods later.
     - main (``ib_cg`` and ``ib_cs`` in ``bias_error_pct``).
   * - R2-6
     - A shunt mute attenuates an antenna tone by only about 20 dB, so a
       -30 dBm neighbour can still move the trim.
     - medium
     - Open at -30 dBm. The -50 dBm case is run by main.
     - main; pending (``mute-blocker``).

3 Review of the transimpedance IF stage
=======================================

The first transistor-level cut built the resistive IF loads of the plan and
reached 9.6 to 17 dB of conversion gain at tt over three recorded attempts
(Design failures, section 1). The RF nodes' capacitance, switched through
the four IF nodes every LO period, loads each IF node with about
1/(2 f_LO C_RF), and the high-impedance IF load lets the RF nodes lose
signal current to that capacitance. The plan was changed so that each
branch's IF load is a transimpedance stage: the mixer outputs are held at a
virtual ground by a fully differential OTA with R_F and C_F, and the IF pins
are the OTA outputs. With an ideal OTA in the core bench the gain at tt
rose to 24.3 dB (I) and 24.6 dB (Q). The changed plan was reviewed by
reading, against the requirements alone, before the stage was designed; the
table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - R3-1
     - A single-stage OTA's virtual ground tends to 1/g_m1 (about 500 ohm
       at 2 mS), not R_F/(1+A). With the mixer node's own source resistance
       of 0.8 to 2 kohm the gain falls 7 to 9 dB, below 20 dB.
     - high
     - Two-stage OTA, with the stage's input impedance at 2 to 3 MHz held
       to 50 ohm or less as the requirement.
     - Development bench of the stage: Z_in and Z_T at 2 MHz; rx.
   * - R3-2
     - PMOS input pairs at an input common mode of 0.35 to 0.40 V have 0.04
       to 0.17 V left for their tails at ss, 1.08 V, -40 C.
     - high
     - Low-V_DS tails or body bias on the pairs, margins printed at
       ss_cold.
     - Development bench of the stage at ss_cold; cmfb at every corner.
   * - R3-3
     - A DC offset bench that closes the switch ring (two opposite phases
       on) shorts the OTA inputs, multiplying its offset about 97 times.
     - high
     - The offset bench holds every LO phase low, so no switch is on, and
       noiseless resistors give each mixer node the source resistance that
       the running mixer presents, which sets the OTA's offset gain in
       operation: 107.5 ohm a node, measured by the model bench (DR-21).
     - offset at every corner.
   * - R3-4
     - Two two-stage OTAs and four common-mode loops need about 1.7 mA, not
       0.8 mA, which leaves little under 7.5 mW.
     - medium
     - LO switches and buffers shrunk (30/45 um switches, drive cut by a
       third from the resistive-load cut); stage budget 0.6 mA per branch.
     - rx (``supply_mw``).
   * - R3-5
     - The static-phase .noise run sees the OTA at a noise gain of about 1,
       against 1.6 to 2.5 in operation.
     - medium
     - Open: noiseless source resistors at the mixer nodes in the noise
       deck.
     - Pending (``noise-source-resistance``).
   * - R3-6
     - About 40 mV of LO-rate ripple reaches the OTA input pair and lowers
       its average g_m.
     - medium
     - Floating capacitor between the two inputs of each stage.
     - Development bench of the stage with the LO running.
   * - R3-7
     - LO pulse-width mismatch gives about 12 mV of IF offset per ps, which
       the DC offset bench cannot see (same as R2-3).
     - medium
     - Open.
     - Pending (``offset-lo-timing``).
   * - R3-8
     - A 16-step DAC change settles to only 0.85 step within half a
       calibration period through a slow closed loop.
     - medium
     - R_F C_F of about 2.5 ns and a fast closed loop at every corner.
     - main prints the comparator input at each strobe.
   * - R3-9
     - The mixer's ports shared the IP pins' names, which would short the
       stage by name.
     - low
     - Mixer and core ports renamed mix_ip, mix_in, mix_qp, mix_qn.
     - Netlist of the analog top.
   * - R3-10
     - At 0% surplus the input common-mode sinks carry nothing and the loop
       has no gain.
     - low
     - A small fixed source at each input keeps the sinks on.
     - cmfb with the whole surplus on one branch and none on the other.
   * - R3-11
     - The output clips near -25 dBm at the pin, so a two-tone test at
       -30 dBm a tone is already near clipping.
     - low
     - Noted for the iip3 bench (not built).
     - Pending (``iip3-bench``).

4 Review of revision 2
======================

Revision 2 of the plan changes how the stack's DC is held (a mixer common
mode from a replica of N_CG and a lower switch, and one stack-balance loop
through P_CS in place of the per-node sinks and the input-CM loops), mutes
the RF through capacitors only, counts noise as in operation and sets the
simulation budget. It was reviewed by reading before the design work, and
DR-15 was found by reading the first cut's rx waveforms. The table gives
each finding with the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - DR-10
     - Separate wake and main runs of about 1 us at three corners, three
       rx channels of 260 ns and the other benches need 18,000 to 20,000
       CPU seconds, about 150 minutes on two cores against CI's 120.
     - high
     - One main run per corner carries the wake-up rows and the whole
       function; the wake bench is gone. rx runs one channel a run at
       ``{frf}``, as two transients of 80 ns. The bench LO starts with
       every switch on, so the LO-running runs settle within 40 ns. The
       logic's event-driven instances had made ngspice lower trtol to 1
       and cut the step at every LO edge in main; main sets a charge
       tolerance of 100 fC and keeps trtol at 7 (xtrtol), and runs at an
       11 ps ceiling, rx and match at 7 ps, each shown beside its 5 ps
       run at tt. main's restart pulse comes 62.5 ns sooner and its run
       ends 155 ns after ready. The core is simulated as its merged
       extraction, with no more devices than its schematic.
     - The sign-off run's total CPU seconds and wall time, in the README.
   * - DR-11
     - The first cut's noise deck saw the OTA at a noise gain of about 1,
       referred the IF side to one sideband, and kept the sinks and the
       input-CM loop, so the estimate was both high in reference and low
       in noise gain.
     - high
     - The IF-side run holds every LO phase low, with noiseless bench
       sources for the stack's DC share and noiseless resistors for the
       mixer nodes' measured source resistance; the reference counts both
       sidebands; the sinks and the input-CM loop are gone; the OTA is
       sized for noise.
     - noise at tt prints ``rf_side_units``, ``if_side_units``,
       ``gain_used_db`` and the five largest contributors; measurement
       tests with a noiseless receiver (0 dB) and a 1.2 kohm resistor at
       a gain of 20 dB (0.48 units).
   * - DR-12
     - A capacitive shunt at the pad gives only about 13 dB on the CG path
       behind the bond wire, so a -50 dBm tone at wake still moves the
       trim by about 3 mV.
     - medium
     - A switched capacitor across rf_p and rf_n adds attenuation at a
       high-impedance point that carries no DC.
     - ``make blocker``: main at tt with the tone from enable at -50 and
       -30 dBm, printing the residual offset (0.81 and 2.96 mV on I, run of
       commit 653657c).
   * - DR-13
     - A mute switch injects charge when it opens, and the stack-balance
       loop needs several time constants to remove it, so a release one
       period before ready leaves 2 to 3.5% at ready.
     - medium
     - rf_mute falls after the last decision and ready rises one period
       later (three before DR-23, two before DR-16's fix); bias_at_ready is judged against the
       mean of the last 20 ns of a run that ends 155 ns after ready. That tail is short of
       five time constants of the stack-balance loop (about 285 ns at
       ss_cold), which stays open on the pending list.
     - main at every corner (``bias_error_pct`` with both stack currents).
   * - DR-14
     - LO pulse-width mismatch between opposite phases, about 12 mV of IF
       offset per ps, may not fit the 5-bit range with the DC offset.
     - medium
     - Edge-setting stages of the LO buffers sized for matching; the
       arithmetic is in section 5.
     - lo_mismatch (20 samples at every corner, stretch rows); the
       development bench of IF offset per picosecond.
   * - DR-15
     - The rx gain was fitted over 0.4 of an IF period while the IF still
       settled, with a drift term that moved I by 1.5 dB and the I/Q
       phase by 8 degrees between windows.
     - high
     - rx fits the difference of two runs with the tone's sign reversed,
       in which settling, offset and LO ripple cancel; main takes the
       residual offset from a stretch with no tone and fits the tone with
       that offset removed.
     - Measurement tests on a tone riding on a settling, drifting,
       rippled baseline; rx prints ``iq_gain_balance_db`` and
       ``iq_phase_deg``.

5 LO pulse-width matching against the trim range
================================================

DR-14 asks whether plus and minus four sigma of the combined IF offset, the
DC terms and the LO pulse-width term together, fits the 5-bit range. The
pulse-width sigmas below come from the clean-clone sign-off run before the
DAC reference was changed (lo_mismatch, 20 samples at each corner), the
IF offset per picosecond from the development bench
(benches/dev/lo_offset_tb.sp, LO running, at tt, on a sizing of the LO
buffers close to the present one), and the DC offset and the step from
development runs of the offset bench on the present DAC reference
(``signoff sim signoff/blixer.toml offset --corner CORNER --samples 20``,
drawn core extracted, on commit 75fcf2b at tt and ss_cold and c242f70 at
ff_hot, which adds only wire loads).

The DAC reference is now V/R. R is an rppd like R_F, so the step, I_unit
times R_F, follows V alone. V is the source-gate voltage of a PMOS at the
constant-gm current density with its gate at vss: the overdrive that the
constant-gm loop sets rises with temperature about as fast as the
threshold falls, so V reads 0.595, 0.601 and 0.584 V at tt, ss_cold and
ff_hot, and it moves by 5 mV (0.9%) between 1.08 and 1.32 V at tt
(block bench benches/dev/dac_step_tb.sp). An amplifier with a PMOS pass
device holds V across R, and a copy at twice the pass current feeds the
DAC's 8-finger reference mirror.

The table gives the measured terms.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Sigma of the pulse-width difference, lo0 - lo180 / lo90 - lo270
     - 0.78 / 0.81 ps
     - 0.95 / 1.07 ps
     - 0.70 / 0.75 ps
   * - IF offset per ps of its own pair's difference, I / Q
     - 6.85 / 6.44 mV
     - not run
     - not run
   * - IF offset per ps of the other pair's difference, I / Q
     - 3.41 / -3.62 mV
     - not run
     - not run
   * - Sigma of the uncalibrated DC offset, I / Q
     - 1.40 / 2.17 mV
     - 1.50 / 2.27 mV
     - 1.28 / 1.97 mV
   * - Mean trim step (LSB), I / Q
     - 2.19 / 2.17 mV
     - 2.18 / 2.16 mV
     - 2.16 / 2.15 mV

The LO term of a branch is sqrt((own s_own)^2 + (other s_other)^2), with
tt's offset per picosecond at every corner. The next table gives it with
the combined sigma of the worse branch and the range that plus and minus
15.5 mean steps cover.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - LO term, I / Q
     - 6.0 / 5.9 mV
     - 7.5 / 7.7 mV
     - 5.4 / 5.5 mV
   * - Combined sigma, I / Q
     - 6.2 / 6.3 mV
     - 7.6 / 8.0 mV
     - 5.6 / 5.8 mV
   * - Plus and minus four sigma, worse branch
     - 25.3 mV (Q)
     - 32.1 mV (Q)
     - 23.2 mV (Q)
   * - Plus and minus 15.5 steps, that branch
     - 33.6 mV
     - 33.4 mV
     - 33.2 mV

Plus and minus 15.5 steps now hold four sigma of the combined offset at
every corner. The margin is thin at ss_cold, where the step needed is 2.07
mV against the 2.16 mV mean (4%); at tt and ff_hot it is about 30%. No
sample ended at a code rail (codes 13 to 18), the worst residual after the
search is 3.90, 1.96 and 4.10 mV at tt, ss_cold and ff_hot against 5 mV,
and the worst uncalibrated offset is 5.34, 5.68 and 4.83 mV. The whole
circuit at ss_cold (main, development run on commit 75fcf2b) left residuals of 1.94 and 0.59
mV after ready, with ready at 757.3 ns.

The arithmetic above counts sigmas alone, as DR-14 does. With the LO
running one step is smaller than in the DC bench: the development bench
of one step with the LO running (``benches/dev/step_lo_tb.sp``, no tone,
the trim at midscale and one LSB above, nominal devices, run after the DAC
change) gives 1.90 / 2.14 mV (I / Q) at tt, 1.97 / 2.08 mV at ss_cold and
1.82 / 2.10 mV at ff_hot, and the IF at midscale reads +0.50 / +1.32,
+0.67 / +4.51 and +0.04 / +0.39 mV. Plus and minus 15.5 of those steps is
29.5, 30.5 and 28.2 mV on I and 33.2, 32.2 and 32.6 mV on Q, against four
combined sigma of 24.7, 30.4 and 22.3 mV on I (by the method above, with
the I pair's sigmas) and 25.3, 32.1 and 23.2 mV on Q. Q at ss_cold thus
holds four sigma with no margin, and less once its +4.5 mV at midscale is
counted. An earlier reading of about -15 mV on I with the LO running was
not an offset: rx took it from one run's mean over a fraction of an IF
period, which carries the tone's own mean, and now takes it from the mean
of its two runs of opposite tone sign.

The step was set from ss_cold, where the combined sigma is largest, and
it now spreads by under 2% over the three corners, where it had ranged
from 1.00 to 1.87 mV. The uncalibrated offsets have a mean of 1 to 2 mV,
most of it the DAC's own 0.75 step at midscale with the half-step cell
off, which the search starts from, so the range is taken about zero as
before. The half step is now 1.1 mV against the plan's 1.0 mV, which
takes the plan's residual from 3.8 to 3.9 mV, and the residual's margin
rests on the comparator: in the samples with the worst residuals (3.90 mV
at tt, 4.10 mV at ff_hot) the comparator decided positive with 2.8 and
2.9 mV of negative input. The pulse-width sigma is still 0.8 ps at tt
against the plan's 0.5 ps, because the kit's per-device length draw moves
the weak pull-up's slow edge. The offset per picosecond has been run at tt
only. The case stays on the pending list (``offset-lo-timing``).

6 Findings of the model and the logic bench
===========================================

The model, the logic bench and the logic's flow were built after
revision 2 of the plan. Their first runs found the cases below, each shown
by a run named in its row. DR-23 changed the calibration logic's timing
within the 1 us, as DR-16 proposed, and no other finding changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-21
     - The LO buffers' make-before-break overlap (about 74 ps at each of
       the four crossings at tt) joins neighbouring mixer nodes through two
       switches for most of each period. The model bench's LO-running core
       runs give 215 ohm between the I nodes, for a step and for the wanted
       sideband alike, where the noise and offset benches stood in with
       1382 ohm from an earlier drawing. The IF stages' noise and offset
       gain 1 + R_F/Z_s rises from 2.7 to 12: the noise bench gives 15.3 dB
       at tt with the measured value, against at most 9 dB; the trim step
       with the LO running (1.89 mV) is the model's figure for it.
     - high
     - None taken. The benches stand in with the measured value, 84.4 ohm
       a node since vcm comes from the N_CG copy (DR-18; noise 16.9 dB in
       the clean-clone run of commit d0d7b4f), so nf_dsb is listed as
       missed. Three attempts (Design failures,
       section 15) show less overlap does not help: without it the
       commutated RF-node capacitance, about 1.3 pF, still gives only
       306 ohm, the wanted sideband loses 1.9 dB and ss_cold loses the
       stack; twice the first stage's current gives 12.8 dB for 8.15 mW.
       The row stays out of reach in this plan.
     - model (``source_impedance_dc_ohm``, ``nf_dsb_db``); noise; offset
       with the measured value at every corner.
   * - DR-22
     - The planted fault with C_F at a quarter of its value fails no row:
       the loops keep 64.9, 66.7 and 61.0 deg at tt, ss_cold and ff_hot
       (cmfb on a patched copy), because each crosses below the feedback
       zero that C_F sets. Only the model's IF pole shows it: its IF block
       run on a patched copy gives C_F 0.53 pF and a pole of 252.7 MHz
       against 65.5 MHz, with the model's gain moved by 0.03 dB.
     - medium
     - None: the fault stays planted and is listed as not caught. A row on
       the IF bandwidth would need a requirement that the specification
       does not give. cmfb's differential stand-in for the running mixer
       (1.64 kohm a stage) is older than the measured 215 ohm; with 215 ohm
       (cmfb at tt on a development copy of commit 7f51e33) the loops give
       66.6 deg with C_F as drawn and 67.6 deg with it at a quarter, the
       differential loop crossing at 7.8 MHz, where C_F's 10 kohm lies far
       above R_F, so the fault stays uncaught whichever stand-in is used.
     - The sign-off run's faults check; the model's ``if_pole_mhz``.
   * - DR-23
     - The logic bench's model of the front end, with the IF settling at
       the model's time constant, showed the search deciding bits 3 and 2
       on an IF 14% short of its settled value, as DR-16 found in main: 99
       of 100 cases failed.
     - high
     - The trials of bits 3 to 1 are held one period longer and the strobe
       between is not read, and ready follows the mute's release by two
       periods instead of three. Ready rises 882 ns after enable's last
       rise in main at tt and ss_cold.
     - logic bench (``logic_bench``); main at every corner.
   * - DR-24
     - The model's gain is 1.11 dB under the transistors' Q gain at tt:
       the transistors give Q 0.63 dB above I, where the core's block runs
       show the branches within 0.13 dB.
     - medium
     - Answered: the transistors' figure came from rx's 40 to 80 ns
       window, inside the stack balance's settling (DR-17). From the
       settled window the transistors give I and Q within 0.02 dB, and
       the model meets model_gain with 0.86 dB (clean-clone run of commit
       d0d7b4f; Design failures, section 13).
     - model (``gain_error_db``).

7 Review of the calibration timing
==================================

The timing of DR-23 (trials of bits 3 to 1 held for one and a half
periods, ready two periods after the mute's release) was reviewed by one
more reader who got only the specification and a description of the
changed plan, and worked by hand. The review came after the change was
built and run, so its cases were checked against the runs that exist. The
table gives each finding, its severity, the answer and the test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - LR-1
     - Bit 0's one-step trial has 31.25 ns to settle within a quarter step,
       which needs a time constant of at most 22.5 ns; the model's 21.5 ns
       leaves 0.23 step. The comparator's two RC sections add their own
       delay, and 2 ns each would take it to 0.28 step.
     - medium
     - Found on transistors (DR-16, section 8): main's bit-0 strobe read
       0.33 and 0.36 step below its code's settled value at tt and
       ff_hot. Bit 0's trial is now held one period longer too, paid for
       by one period less from the mute's release to ready, so ready
       stays at the 15th falling edge; the same strobes then read within
       0.06 step (main runs of commit cd59448 at tt and ff_hot).
     - logic bench; main beside the settled bench (``strobe_settling_steps``).
   * - LR-2
     - A slow mode near 90 ns (DR-16) would leave 2.8 steps of bit 3's
       trial at its strobe and 0.71 step of bit 0's.
     - high
     - Open, as DR-16: the mode must be found with the LO running and
       removed; main at tt and ss_cold now leaves 0.81 and 2.44 mV on I
       after ready where it left 2.94 and 4.62 mV.
     - main at every corner; pending ``slow-if-mode``.
   * - LR-3
     - Two periods from the mute's release to ready leave 2.5% at ready if
       the release kicks the stack by 20% at ss_cold.
     - medium
     - Holds in the runs: with two periods every bias current was within
       0.063, 0.093 and 0.016% of final at ready at tt, ss_cold and ff_hot
       (main, clean-clone run of commit 653657c); with the one period of
       DR-16's fix, within 0.21, 0.33 and 0.32% (main runs of commit cd59448).
       The final values come from a 155 ns tail, short of five time
       constants (pending ``bias-final-tail``).
     - main (``bias_at_ready``) at every corner.
   * - LR-4
     - main's enable rises 7.3 ns before a falling edge, near the best
       phase, so ready's worst case (937.5 ns) is never run on
       transistors, nor the shortest bias time at the best phase.
     - low
     - Open on transistors; the logic bench runs enable's rise at eight
       clock phases in the RTL.
     - logic bench; pending ``ready-phase``.
   * - LR-5
     - The plan's text leaves the starting code, the comparator clock in
       sleep and ready's source open.
     - low
     - Holds in the RTL: enable low presets the trim words to 5'b10000,
       the comparator clock enable is low while enable is low, and ready
       comes from its own flop.
     - reset test (every output known after enable low); logic bench.

8 Findings of the sign-off run's waveforms
==========================================

DR-16 to DR-18 were found by reading the waveforms of the clean-clone run
of commit 8cd0a4b. The table gives each with the runs that answer it.
``make settled`` holds each of main's read trial codes on the whole
receiver for five clock periods (the settled development bench), and main
prints each read strobe beside its code's settled value.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - DR-16
     - main at tt read the I comparator input at the search strobes as
       +9.16, -0.73, -0.70, +3.91 and +4.04 mV, where the IF took about
       90 ns to follow a trim change; the third decision kept a bit that
       should have been cleared.
     - high
     - The held trials of DR-23 answered most of it. Against the settled
       bench (runs of commit 94893b5's circuit), main's strobes of bits 4
       to 1 read within 0.12 step of their codes' settled values at tt
       and ff_hot; bit 0's, read half a period after its trial, 0.33 and
       0.36 step low. Bit 0's trial is now held too (LR-1), and every
       strobe reads within 0.12 step at tt and ff_hot. At ss_cold the
       first strobe reads 1.07 step above the settled value and the next
       three 0.65, 0.49 and 0.40 step: the IF's response to the offset
       still moves by about 0.3 step a period until about 500 ns after
       enable, with the stack's settling (pending ``stack-settling``).
     - main at every corner (``strobe_settling_steps``), from the kept
       settled values; settled bench (``make settled``); pending
       ``slow-if-mode``.
   * - DR-17
     - rx's I/Q phase moved 2.5 to 5.3 degrees for each 10 ns of window
       start.
     - medium
     - The stack balance settles again once the LO starts running, with
       a time constant of 49, 62 and 39 ns at tt, ss_cold and ff_hot. rx's
       middle channel now runs to 340 ns and takes the I/Q balance from
       320 ns: 90.10, 90.06 and 90.00 degrees, moving 0.005, 0.017 and
       0.036 degree for a window 10 ns earlier (Design failures, section
       16). The same settling put model_gain's transistor figure 0.5 dB
       high on Q; the model bench now reads the transistors from the same
       settled window. The gain rows still read 40 to 80 ns (pending
       ``rx-gain-window``).
     - rx (``iq_phase_deg``, ``iq_phase_shift_deg``) at every corner;
       model (``gain_error_db``).
   * - DR-18
     - At ss, 1.08 V, -40 C with best-case passives the gain was 9.3 dB
       (I) and 9.9 dB (Q), a stage rested at a rail in a mismatch sample,
       and at ff, 1.08 V, 85 C the gain was 19.84 dB; the stack balance
       could only sink, and vcm's replica devices were small.
     - high
     - With best-case resistors the bias unit current rises as 1/R^2, so
       N_CG drew 1.59 mA at that crossing against 1.18 mA at ss_cold; the
       0.6 um lower-switch copy in the vcm replica then dropped 0.21 V,
       vcm rose to 0.47 V and the upper switches kept 0.17 V of drive.
       vcm now comes from the N_CG copy's drain alone, held by a wider
       follower (sigma 15 mV over samples, from 103 mV), and the stack
       balance sources into vb_p as well as sinking, about a 3.5-unit
       feed. The make crossings run of commit d26dcb5 meets every row at
       all four crossings (gain at least 22.87 dB), but for one muted
       cmfb mismatch sample at that crossing, whose operating point holds
       a stage at a rail (pending ``crossing-ss-bcs``). The offset bench
       held the mixer nets' common point at 0.35 V instead of vcm, which
       is fixed and printed for each sample. The comparator was run at
       the crossing: sigma 0.99 mV, every decision within 9.1 ns.
     - make crossings (the corner crossings record); offset (``vcm_v``
       for each sample); cmfb at every corner and crossing; comparator
       development bench at ss_cold_bcs.

9 Review of the changed vcm, stack balance and timing
====================================================

DR-16 and DR-18 changed three parts of the plan: vcm now comes from a copy
of N_CG on its pad share alone, the stack balance trims P_CS's gate both
ways about a 3.5-unit feed, and every trial after bit 4's is held one
period longer with ready one period after the mute's release. One more
reader got only the specification, the plan and a description of those
changes, and worked by hand. The review came after the changes were built
and run, as section 7's did, which the project's process puts before the
design work; its cases were checked against the runs that exist. The
table gives each finding, its severity, the answer and its test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - CR-1
     - The four sense devices run in weak inversion, so the stack balance
       follows the lowest mixer node rather than the mean; a branch whose
       nodes rise cuts off its devices and its IF stage's input pair, and
       no loop brings it back. An enable pulse, the wake boost's end
       point, a strike or the supply ramp could put a part there.
     - high
     - Seen once, as a DC solution of cmfb in one muted mismatch sample
       at ss, 1.08 V, -40 C with best-case passives (pending
       ``crossing-ss-bcs``). The transient wakes tried reached the normal
       state; enable pulses, the strike and the ramp on that draw are not
       run.
     - Open: pending ``crossing-ss-bcs``; main's 40 ns enable pulse and
       strike at the sign-off corners only.
   * - CR-2
     - With the LO running the IF stages' offset gain is about 15, and
       the LO pulse-width term adds 10 to 14 mV sigma, so four sigma of
       the combined offset exceeds plus and minus 15.5 steps of 1.5 to
       2.0 mV, while the residual limit caps the step near 2 mV.
     - high
     - Known as trim-range (DR-19): the model's range holds 2.4 sigma at
       tt. The offset bench runs with the LO held low and cannot see the
       LO term.
     - Open: pending ``trim-range`` and ``offset-lo-timing``; model
       (``range_sigmas``).
   * - CR-3
     - At ss_cold bits 4 and 3 are decided while the IF still drifts by
       about 0.3 step a period, so an offset near a threshold is misread.
     - high
     - Confirmed: main's first four read strobes at ss_cold read 1.07,
       0.65, 0.49 and 0.40 step above their codes' settled values
       (section 8, DR-16).
     - Open: pending ``slow-if-mode`` and ``stack-settling``; main beside
       the settled bench (``strobe_settling_steps``).
   * - CR-4
     - vcm is about a scaled overdrive, not a replica of N_CG's edge; four
       sigma (60 mV) at ss, 1.08 V, -40 C with best-case passives could
       leave the upper switches 0.15 V of drive, and minus four sigma at
       ss_cold could put N_CG deep in triode.
     - medium
     - The crossings run of commit d26dcb5 printed vcm at 0.235 to 0.256 V
       at that crossing over its two samples and the nominal run, gain
       22.87 dB (I); ff, 1.08 V, 85 C gave 23.53 dB. Forced vcm at that
       crossing gave 20.1 dB at 0.31 V. Twenty samples at the crossings
       are not run.
     - Open: pending ``vcm-crossing-spread``; make crossings (offset prints
       vcm for each sample).
   * - CR-5
     - The bias core's unit current varies 11 to 16% over samples, which
       moves the trim step, N_CG's g_m and vcm together.
     - medium
     - Known (pending ``unit-current-spread``).
     - Open: offset printing each sample's step (``step_i_mv``).
   * - CR-6
     - The new vcm generator and the stack balance's source could take
       supply power at tt over 7.5 mW.
     - medium
     - rx at tt of the changed circuit gave 7.45 mW (rx of commit d26dcb5);
       the clean-clone run's figure is in the README.
     - rx (``supply_mw``) at tt.
   * - CR-7
     - At ss_cold node x cannot rise far above 0.58 V without the sense
       devices leaving saturation, so the degenerated sink may reach only
       about 10 uA above its balance, and the loop's gain falls there.
     - low
     - Not run: cmfb gives 71 deg or more at the nominal operating point
       of each sign-off corner, and the crossings met their rows, but the
       sink's reach is not printed.
     - Open: pending ``stack-balance-range``.
   * - CR-8
     - The noise row is recorded as out of reach; the overlap, the same
       lever as CR-2, is said not to have been tried, and the commutated
       RF-node capacitance alone is put at 1 to 2 kohm.
     - low
     - Tried: Design failures, section 15, attempts 1 and 2 cut the
       overlap (with the pull-ups at 20 and 40 um, none above 0.75 V
       beyond 1.7 ps) and measured 304 and 306 ohm between the I nodes
       at tt, with the wanted sideband's gain falling 1.9 dB and ss_cold
       losing the stack. The commutated capacitance of about 1.3 pF over
       both RF nodes gives about 315 ohm, not 1 to 2 kohm.
     - noise (``nf_dsb_db``) at tt; Design failures, section 15.


10 The mute and the offset with the LO running
==============================================

DR-25 records a fault found on the whole circuit with the kit's mismatch
drawn; its story is in Design failures, section 20.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-25
     - The 21 pF mute bridge across the commutated RF nodes moved the IF
       offset up to 17 mV at release, so the search trimmed an offset
       absent in receive.
     - high
     - Bridge removed; pad shunt alone. Its smaller move stays, out of
       reach in this plan.
     - lo_offset, lo_residual.

Removing the bridge changed the plan's mute. Before the circuit was
changed, one more reader got only the specification and the changed part
of the plan (the mute as the pad shunt alone, its reasons, the bench
proposed) and worked by reading. The table gives each finding, its
severity, the answer and its test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - MR-1
     - The pad switch's charge at release reaches N_CG's source and P_CS's
       gate, inside the stack-balance loop, and ready comes one period
       later: a bias current could be more than 2% off at ready.
     - high
     - The pad shunt, its switch and the release timing are those that
       main signed off before; the bridge's own charge is gone. The mute
       development bench at tt put P_CS 0.20% off one period after the
       release without the bridge (0.18% with it).
     - main (``bias_error_pct``) at every corner.
   * - MR-2
     - The specification's offset row is judged on a DC bench, which cannot
       see an offset that comes with the running LO; the LO-running rows
       run outside CI and calibrate one sample a corner, where the worst
       residual needs the shift, the comparator's offset and the
       quantisation together.
     - high
     - Answered in part. The 60 LO-running transients cost more than CI's
       budget, so they are a recorded make target. lo_residual calibrates
       the sample whose receive offset a search misses most, with its own
       comparator and quantisation; the model adds the shift to its
       residual (pending ``lo-mute-shift``).
     - make lo-offset, make lo-residual; the LO-running offset record.
   * - MR-3
     - "The RF nodes' admittance hardly changes" is unsupported: N_CG at
       gm Rs near 1 is a weak cascode, and shunting the pad halves rf_p's
       output resistance at the LO's harmonics, so the shift stays, more
       so in a worst sample than in four.
     - medium
     - Confirmed: without the bridge the shift is a fraction of a step
       but above half a step in some samples (the LO-running offset
       record; pending ``lo-mute-shift``). The plan's claim is not
       repeated in the project's documents.
     - lo_offset (``shift_i_steps``, ``shift_q_steps``) at every corner.
   * - MR-4
     - With the switch off, its junction and the capacitor's bottom plate
       load the pad and may move S11 and the gain.
     - medium
     - The pad shunt is unchanged and is part of the drawn core, so every
       S11 and gain row already sees it; the bridge's off-state load on
       the RF nodes is gone.
     - rx and match (``s11_db``) at every corner.
   * - MR-5
     - The shunt's ground return is not modelled: about 0.2 nH cancels
       the 21 pF at 2.44 GHz, and the stated depth and blocker level would
       be optimistic.
     - medium
     - Open: the application circuit's ground is ideal, as in every bench;
       the depth (13 to 17 dB at tt) and the blocker level are stated for
       it (pending ``mute-blocker``).
     - make blocker; a ground-return model is not run.
   * - MR-6
     - A pad swing of about 0.4 V below ground turns the off switch on and
       forward-biases its junction, which adds distortion.
     - low
     - The pad swings about 10 mV at the two-tone bench's -40 dBm; the
       switch and its gate are unchanged.
     - iip3 at tt.
