=============================
savant-blixer design failures
=============================

Each entry is a failure met while the first cut was built, with its cause
and the fix taken. Entries that are still open say so.

1 RF core
=========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Switch gates high for about 75% of each LO period, gain 5.8 dB.
     - The first LO buffer NAND had a 0.5 um pull-up, which left very slow
       edges into the driver.
     - NAND and driver rebalanced. The make-before-break skew is sensitive:
       the overlap at vdd/2 moved from 31 ps to none for a small change of
       the NAND's NMOS width.
   * - The upper quad cannot carry the stack current. P_CS sits in triode
       with rf_n near 1.06 V, and gain is 9.6 dB at tt.
     - The upper switches' sources sit at the IF common mode (0.40 V) with
       body effect, so a 10 um switch passes 0.5 mA with 0.15 V across it
       at tt and 0.085 mA at ss, 1.08 V, -40 C.
     - Upper switches widened to 60 um and lower to 40 um, LO buffers three
       times stronger, IF common mode lowered to 0.35 V. Gain rose to
       12.8 dB (I) and 15.0 dB (Q) at tt in the core bench, still short.
   * - Gain stays 5 to 10 dB below the plan's budget whatever the switch,
       buffer and P_CS sizes (three recorded attempts, section 3).
     - The RF nodes' capacitance is switched through all four IF nodes
       every LO period, which loads each IF node with about
       1/(2 f_LO C_RF), about 2 kohm for 0.1 pF, in parallel with R_L. With
       1.2 to 2.4 kohm loads this halves the gain, and the LO overlap adds
       its own I-to-Q shunt. The plan's gain budget (DR-1) counted only the
       current division at the RF node.
     - Open. A transimpedance IF stage, which holds the mixer outputs at a
       virtual ground, is under review as a change of the plan
       (design review, section 3). Until then the gain rows stand on the
       pending list.
   * - The stack collapses at ss, 1.08 V, -40 C: rf_n rises to 1.04 V, P_CS
       leaves saturation, N_CG carries more than P_CS, and the gain falls
       to -5.6 dB (I) and 13.5 dB (Q) in rx.
     - The upper quad's sources sit at the mixer common mode (0.35 to 0.40
       V), so its 45 um switches get too little gate drive at the slow,
       cold corner to carry the P_CS current, as the first cut had shown
       for 10 um switches. With the first cut's LO buffers the switch
       gates also peaked at only 0.93 V of 1.08 V.
     - The mixer common mode now comes from a replica of N_CG and a
       lower switch (0.326 V at ss_cold, 0.350 V at tt, 0.397 V at
       ff_hot) and the stack balance holds the nodes there. With the
       buffers sized for matching the gates reach vdd at ss_cold, but a
       45 um upper switch held at vdd passes only 1.13 mA at 0.33 V
       (switch bench at ss_cold), so the time each gate spends at vdd
       sets the quad's capacity. The LO buffer's enable NMOS, in series
       with the LO input, was doubled to 16 um: the gates spend 85 ps of
       each pulse within 50 mV of vdd against 66 ps, and the upper quad
       passes 1.12 mA against 0.79 mA (swing bench, ss_cold, vcm 0.33 V,
       rf_n 0.65 V). rx at 2.44 GHz then gives 21.6 dB (I) and 22.1 dB
       (Q) at ss_cold with P_CS 0.44 V and N_CG 0.059 V over V_DSsat,
       against 20.5 and 20.9 dB with the 8 um footer; 25.8 and 26.2 dB
       at tt, 26.2 and 26.4 dB at ff_hot. rf_n rises 23 mV at a phase
       change at ss_cold, 14 mV at tt and 32 mV at ff_hot. Supply power
       at tt is 6.68 mW at 2.44 GHz and 6.73 mW at 2.4835 GHz. Only
       2.44 GHz was run at ss_cold and ff_hot. The pulse-width sigma
       between opposite phases stays 0.78 / 0.81 ps at tt and is 0.95 /
       1.07 ps at ss_cold (lo_mismatch, 20 samples); the buffers take
       2.86 mW at tt on that bench. N_CG's margin at ss_cold is still
       thin.
   * - Wider upper switches lowered the upper quad's capacity at ss_cold:
       0.72 mA at 60 um and 0.60 mA at 75 um against 0.79 mA at 45 um.
     - The LO drivers no longer reach vdd within the 25% pulse (gate peak
       1.07 and 1.04 V), and the quad's current at the slow, cold corner
       comes almost all from the time the gate spends at vdd.
     - Switch widths kept; the gates are brought to vdd sooner instead
       (enable footer, above).
   * - A stronger NAND pull-up in the LO buffer (20 to 30 um) swallowed the
       pulse at ss_cold: gate peak 0.65 to 1.04 V, no overlap.
     - The NAND's output falls slowly through its series NMOS at the slow
       corner; the weak pull-up is what keeps the pulse open until the
       driver has switched.
     - Pull-up kept weak; the series NMOS made faster (enable footer).
   * - A four-stage tapered LO buffer (small NAND, skew inverter with a
       weak long NMOS, predriver, driver) gave a gate peak of only 0.78 V
       at ss_cold, or a full swing only with 73 ps of overlap.
     - Each stage's PMOS edge took 50 to 70 ps at ss_cold at a fanout of
       2 to 3, so the chain's rise-fall differences narrow the 102 ps
       pulse before it reaches the driver.
     - Not taken; the two-stage buffer is kept.
   * - The mixer common mode replica held vcm at 0.77 V at ss_cold.
     - Its lower-switch replica was 0.3 um wide at 20 uA; narrow-width
       and body effect left it in saturation with 0.5 V across it.
     - Replica switch 0.6 um wide; vcm 0.326 V at ss_cold.
   * - With the LO held, the operating point puts the Q stage's mixer
       nets and outputs at the supply (1.18 V at tt).
     - Without the input-CM loop nothing holds a stage's mixer nets when
       no stack current reaches them: with the nets high the PMOS input
       pair is off, the first stage's loads pull its outputs low and the
       second stage drives the outputs, and through R_F the nets, high.
       A .nodeset does not move ngspice off this state.
     - Open. With the LO running every net receives stack current and the
       stack balance holds their mean at vcm; rx starts from this state
       at t = 0 and reaches 24.7 and 25.8 dB at tt. Any bench that holds
       the LO (the noise bench's static phase) must be checked for it.
   * - Both stack currents stepped by 13 to 15% when the mute opened at
       ready, and a -50 dBm tone moved the comparator input by several mV
       during the search.
     - The mute was an NMOS switch from the pad to ground: it moved N_CG's
       source, so the stack ran at another operating point while muted,
       and behind the 1 nH bond wire it took only about 14 dB off the
       signal (13.7 dB in a static AC run with lo0 held, core bench with
       the bias voltages fixed).
     - The mute now shunts RF through capacitors only: 21 pF from the pad
       to a 200 um switch, and a stack bridge of two 21 pF capacitors
       across rf_p and rf_n with a 120 um switch between them, whose inner
       nodes rppd holds at ground. The mute bench at tt (LO running, tone
       of both signs) gives 36.0 dB (I) and 36.8 dB (Q) and 0.24 mV at the
       comparator inputs from a -50 dBm tone; the stack currents differ by
       0.3 to 0.4% between muted and unmuted and are within 0.2% of final
       one period after the release.
   * - The IF offset is not quite the same muted as unmuted.
     - Shunting the pad and bridging the RF nodes changes what the LO
       leaks to the pad and the RF nodes' ripple, which mix to DC. In the
       mute bench at tt the IF pins move by 1.1 mV (I) and 0.6 mV (Q) at
       the release, of which the half step, which falls at the same edge,
       is about 0.4 mV by calculation (0.32 uA through 1.2 kohm).
     - Open. The shift adds to the residual offset. main at tt with the
       whole sequence gives a residual of -0.58 mV (I) and -0.75 mV (Q),
       bias error at ready 0.09% and ready at 757 ns; the other corners
       are not run yet.
   * - With a -30 dBm blocker during calibration the Q residual is
       4.77 mV at tt, against 5 mV.
     - The mute's 36 dB leaves about 2.4 mV of the blocker's 2 MHz beat
       at the comparator (the mute bench's 0.24 mV at -50 dBm, scaled),
       and the decisions follow it (blocker bench at tt).
     - Open: -30 dBm is at the edge of the residual limit at tt; -50 dBm
       and the other corners are not run yet.
   * - The operating point starts with one LO phase on, so the IF nodes begin
       far apart.
     - The LO sources start at their first phase.
     - They settle within about 20 ns; every fit starts after 60 ns. The
       LO now starts with every phase high instead (see the note on the
       reversed-tone rx fit below).

2 Bias, IF load and transimpedance stage
========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Core current moved 2% for 60 mV of supply.
     - The beta multiplier's resistor sat on the NMOS side, whose Early
       voltage is only 3 to 5 V.
     - Resistor and K device moved to the PMOS side; NMOS mirror cascoded.
   * - Bias stuck at nanoamps for over 400 ns.
     - The start-up leg sensed the NMOS gate and let go while the cascode
       bias was still at 0.
     - The leg senses a PMOS mirror of the core current and kicks the PMOS
       gate.
   * - Wake of 470 ns, then 150 ns.
     - Mirrors 2 to 4 um long put about 3 pF on the gate nodes; then the
       start-up kick let go at about 3 uA.
     - Mirrors at L = 1 um, cascodes at 0.5 um; start-up sense mirror cut to
       1/8, giving 91 ns at tt.
   * - vcm spread from 0.30 to 0.62 V over corners.
     - vcm was plain I*R from the constant-gm current.
     - Diode plus resistor stack, whose threshold and I*R drifts cancel.
   * - Stack surplus of 49%, past the sinks' range.
     - The replicas run at Vds = Vgs while the real N_CG and P_CS drains sit
       near 0.37 and 0.43 V.
     - Replica feeds set to 94 and 50 uA, giving 2.0 and 2.2 mA at tt.
   * - CMFB tail in triode at ss, 1.08 V, -40 C.
     - Too little headroom under the PMOS pair.
     - Pair bulk tied to the tail, wider pair and unit device.
   * - CMFB phase margin about 61 degrees and wake up to 380 ns.
     - A series RC at the amplifier output made a pole with the sink gates,
       and the 8 pF slewed.
     - Half of the IF capacitance moved from vss to the sink gates, where it
       is a proportional path for the common mode.
   * - Phase margin read 65 degrees against a true 86, and 445 degrees at
       ss_cold.
     - Grounding the amplifier output to open the loop also grounded the
       sink-gate capacitors; the phase unwrap started a turn off.
     - A 200 ohm sink-gate resistor gives the loop a node of its own, where
       two current injections are solved for the loop gain; the margin is
       taken into (-180, 180].
   * - Development bench woke unrealistically, IF nodes at -0.3 and 1.9 V.
     - Ideal surplus and DAC sources drove the disabled IF nodes.
     - Transistor stand-ins for the stack halves and DAC mirrors.
   * - Transimpedance stage: differential phase margin 42 to 48 degrees.
     - 2 pF grounded and 4 pF floating at the inputs put the feedback
       factor's pole near 27 MHz, below the R_F C_F zero.
     - Input capacitance cut to 1 pF grounded and 2 pF floating, nulling
       resistor raised from 0.5 to 4 kohm.
   * - Transimpedance stage: DC loop gain only about 34 dB.
     - The lv NMOS first-stage loads have a low Early voltage.
     - Loads cascoded (about 9 dB more).
   * - Output common-mode loop saturated, first at tt (outputs at 0.22 V),
       then at ss_cold (outputs 45 mV under vcm, input loop dead).
     - The fixed load mirror lost current at its low drain voltage, leaving
       the controlled part no range; at ss_cold the cascode gate was too
       low and the loads went into triode.
     - Wider fixed load, the controlled part doubled with a short channel
       so that its gate stays fast, and a longer cascode-bias diode that
       raises the cascode gate.
   * - Output common-mode loop at 55 degrees after the controlled load was
       doubled.
     - The doubled gate capacitance halved the pole at the loop
       amplifier's output; halving that amplifier's current made it worse.
     - Same current, controlled load at half the channel length (a quarter
       of the gate area).
   * - Differential phase margin 58 degrees at ff_hot.
     - Compensation slightly short at the fast corner.
     - Miller capacitor from 0.45 to 0.55 pF.
   * - Input common-mode loop margin 50 degrees with the whole surplus, and
       no loop gain with none.
     - The sinks' g_m follows their current about ten to one.
     - 2 pF on the sink gates; fixed 30 uA sources at each input keep the
       sinks on.

   * - Stack-balance loop: 27 to 40 degrees of phase margin.
     - P_CS's gate resistor (4.8 kohm) and the replica diode's 1/g_m
       (2.3 kohm at ss_cold) with the 5.5 pF of coupling and gate
       capacitance put a pole near 5 MHz inside a loop that crossed at
       5.6 to 8 MHz.
     - Gate resistor cut to 1.5 kohm, a 3 pF dominant-pole capacitor at
       the amplifier's first stage, and 12 kohm of degeneration under its
       output device; 65 to 83 degrees at 2.8 to 3.8 MHz over corners,
       muted and unmuted.
   * - Stack balance at its rail at ff_hot, mixer nets 15 mV above vcm.
     - The output CM loops leave the outputs 50 to 95 mV above vcm, which
       pushes 40 to 80 uA a net through R_F into the mixer nets, so P_CS
       had to carry less than the replica's feed alone gave it.
     - Replica feed cut from 3.8 to 3 units; the amplifier sinks the rest
       (0 to 40 uA).
   * - Output CM loop latched at ss_cold, outputs at 0.03 V.
     - Cutting the first stage's fixed loads to centre the output CM loop
       left too little controlled load at the slow corner.
     - Fixed loads restored; the outputs' offset above vcm stays and is
       carried as above.
   * - Stack current settles to 2% 230 ns (tt) and 311 ns (ss_cold) after
       enable, against the 187 ns bias wait.
     - The bias wakes slowly (N_CG itself reaches 2% only after 203 and
       261 ns in the same bench), and while the mixer nets are still low
       the stack-balance amplifier winds its 3 pF node up, so P_CS
       overshoots by about 10% before the loop pulls it back.
     - Open.
   * - The noise estimate read 5.45 dB at tt, met, with the IF side at
       0.18 units.
     - In the IF-side run (every LO phase low) nothing holds the mixer
       nodes' common mode since the stack balance replaced the per-node
       sinks, and the source-resistance network's common point floats on
       1 uF. The operating point found has the mixer nodes and outputs at
       vdd and the input pair off, so the stage's own noise is missing.
     - Open in the sign-off noise deck. The development bench noise_if_tb
       holds the common point at vcm through a noiseless bench source and
       gives 9.78 dB for the unchanged stage (RF side 2.33, IF side 6.18
       units, at the deck's tt gain of 24.7 dB).
   * - Noise estimate 9.78 dB: the first stage makes most of the IF side
       (input pair 3.6, loads 1.6, CM-control devices 0.6 of 6.2 units).
     - Input pair g_m only 0.71 mS at 38 uA a side, and the loads at the
       pair's own g_m/I_D (about 18), so they added over half its noise.
     - Pair at 80 uA a side in weak inversion (1.65 mS), loads dense at
       g_m/I_D about 9, cascode removed, Miller capacitor 0.55 to 1.45 pF
       and nulling resistor 4 to 1.8 kohm for the higher g_m: 7.74 dB in
       noise_if_tb at tt (IF side 2.61 units).
   * - Output CM loop at its end after the resize, outputs 106 mV above
       vcm at tt.
     - Fixed loads of 70 uA left only 12 uA to the controlled device,
       its least with the amplifier's diode at 3 uA.
     - Fixed loads cut to 50 uA and the controlled device sized to sit
       near the amplifier's balance: outputs 44 to 48 mV above vcm at tt,
       ss_cold and ff_hot.
   * - Controlled loads at the edge of triode at ff_hot (V_DS 0.319 V
       against V_DSsat 0.32 V).
     - The first-stage outputs sit at the second stage's V_GS, only
       0.32 V at the fast, hot corner.
     - Second-stage NMOS halved in width, which raises the first-stage
       outputs by about 45 mV.
   * - Stack balance loses its loop muted at ff_hot after the resize (DC
       loop gain -1.6 dB, the phase-margin measure finds no crossing).
     - The outputs now sit 44 mV above vcm at ff_hot instead of 94 mV, so
       R_F carries less of the stack's DC and the stack-balance amplifier
       must sink 24 uA, where its first stage leaves saturation.
     - Open. The P_CS replica feed in the bias block raised from 3 to 3.5
       units recentres it: in a scratch copy of the cmfb runs every loop
       kept over 65 degrees and the stack balance 17.5 to 23 dB of loop
       gain at tt, ss_cold and ff_hot, muted and unmuted.

3 Trim DAC and comparator
=========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - DAC bit 4 was 0.26 LSB low at ss_cold.
     - All steering switches were 0.5 um, so bit 4's 10 uA dropped more
       across its switch and its sink lost current.
     - Switch widths scaled with the bit current; DNL 0.014 LSB.
   * - The half-step cell drifted from 0.47 to 0.61 LSB over corners.
     - Narrow-width effect at W/2, then length effect at 2 L.
     - A full-width finger at 2.3 L: 0.48 to 0.55 LSB.
   * - Comparator offset sigma 1.2 to 1.6 mV.
     - The small cross-coupled pairs' mismatch reached the input almost
       undivided.
     - A current-limiting tail lets the input pair integrate longer; sigma
       0.90 mV over 20 samples at tt, resolve time up to 7.8 ns. Still over
       the 0.8 mV budget (pending).
   * - Development bench decisions were wrong.
     - In ngspice's control language > redirects to a file.
     - gt for the comparison.
   * - A first ripple reading of 0.4 mV.
     - Start-up drift of the ripple source.
     - Measured from 72 ns.

4 Benches and logic
===================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first static AC run of the whole analog top found the bias
       block off (the stack at 0.2 to 0.4 mA).
     - ngspice's operating point settles in the beta multiplier's zero
       state when nothing starts it.
     - Mute sizing on the core with the bias voltages fixed and an ideal
       transimpedance stand-in, as in the core bench; the result checked
       with the LO running in the mute bench at tt.
   * - A dev bench stopped at its first MOS device.
     - The kit's PSP models are OSDI modules, which signoff loads through
       its own .spiceinit; a deck run by hand has none.
     - Dev runs start in a folder holding a .spiceinit with the kit's osdi
       lines.
   * - The calibration logic never left reset in ngspice.
     - d_cosim passes only changes of its inputs, so an enable that is low
       from time zero never reached the logic as an edge.
     - The d_cosim wrapper's copy of enable falls from unknown to low 1 ps
       into the run, as the flops' clear inputs see it on the chip.
   * - The whole circuit took 4.7 CPU seconds per simulated ns.
     - Trapezoidal LO pulses put 16 breakpoints in each LO period, and a
       10 ps step limit forced more points.
     - The bench LO has tanh edges (30 ps from 10 to 90%) with no corners,
       and no step limit; reltol 1e-3 in the LO-running benches.
   * - The trim search read nothing after its first operating point.
     - In ngspice's control language a let after an analysis writes into
       that analysis's plot, so the search's bookkeeping vanished.
     - Every bookkeeping vector is made in the const plot first and written
       as const.name.
   * - The rx deck's second run was never of the reversed tone, and the
       deck stopped before writing either run.
     - ``if $polarity eq neg`` compares two vector names that do not
       exist, so it is false for both words; v(vdd) was not saved, so
       the supply power could not be formed.
     - The deck compares the word with strcmp and saves v(vdd).
   * - The noise estimate stops at tt: the stack balance's devices belong
       to no group of the estimate.
     - The measurement code's RF-side pattern names the core and the bias
       only, and the new block is instantiated as xbal beside them.
     - The RF-side pattern names xbal too: in the static phase the loop's
       noise reaches the IF through P_CS. In the IF-side run every device
       of the receiver counts, since no switch joins an RF node there.
   * - The reversed-tone rx fit still moved with its window at tt: 26.7 dB
       (I) and 116 degrees of I/Q phase over 30 to 60 ns, 24.7 dB and 99
       degrees over 50 to 110 ns, 24.8 dB and 93 degrees over 80 to
       110 ns.
     - The operating point was taken with phase lo0 on alone, so all of
       the stack's DC went through two mixer nodes; the stack balance and
       the stages then took about 80 ns to reach the LO-running state,
       and the gain changed with them.
     - The bench LO starts with every phase high (every switch on, the
       stack's DC shared by the four nodes) and blends into the running
       LO over 1 ns. The same deck then gives 25.38 to 25.39 dB (I),
       25.36 to 25.37 dB (Q) and 89.7 to 90.0 degrees over windows from
       40 to 80 ns to 80 to 110 ns, so rx and noise run pairs of 80 ns
       and fit from 40 ns.
   * - One offset sample took about 130 CPU seconds, and its decisions
       differed from a run whose operating points converged.
     - The mixer nodes' common point was driven from vcm by a controlled
       source; every operating point then failed gmin and source
       stepping and fell back on a transient one, which can leave the
       comparator's latch anywhere.
     - The common point is a source set to vcm after a first operating
       point, and every later one converges by gmin stepping. With a 50 ps
       step ceiling on each 12 ns strobe the codes and residuals of four
       samples at tt are those of the 20 ps run, at 37 CPU seconds a
       sample. A 6 ns strobe run ended before the latch had settled and
       walked the codes to the rails, so the strobe run stays 12 ns.
   * - The noise bench's IF-side operating point failed gmin and source
       stepping and came from ngspice's transient fallback, which signoff
       flags (clean-clone run of commit d129e2a).
     - Its stand-ins' common point was driven from vcm by a controlled
       source, as the offset bench's had been.
     - The common point is a source set to vcm after a first operating
       point. The noise run at tt converges by gmin stepping and gives
       the same 7.47 dB (run noise_op of this session at tt).
   * - The main run cost about 4,500 CPU seconds per simulated
       microsecond, twice rx's rate, and set the sign-off run's wall time.
     - Any event-driven instance (the logic's d_cosim and its bridges,
       even one bridge pair joined to nothing) changes ngspice's step
       control: at the default charge tolerance the run took steps of
       about 3.6 ps at every LO edge and rejected a point in five. 100 ns
       of main at tt took 33,719 points and 7,808 rejections where rx's
       100 ns take 20,008 points at the 5 ps ceiling and none; 20 ns of an
       rx-like deck with one bridge pair joined to nothing took 5,574
       points and 855 rejections against 4,017 and none without it
       (development decks of main and rx cut short, not committed). trtol
       and itl4 changed nothing; the charge tolerance did.
     - main and blocker set chgtol to 100 fC (1e-13 C): 20,067 points
       and no rejection in the same 100 ns, 215 against 287 seconds of
       analysis. 30 fC still rejected 162 points in 20 ns. The figures
       beside the 5 ps run of the clean-clone revision are in the
       README, section "Simulation cost".
   * - With the restart pulse moved 62.5 ns sooner (enable high from 10
       to 47.5 ns, low to 87.5 ns) to shorten main, calibration failed at
       tt and ss_cold (clean-clone run of commit 89a541b).
     - Not the restart: with it back at 110 to 150 ns the same drawn core
       failed the same way (clean-clone run of commit 413c9ad). The drawn
       core's floorplan adds a systematic IF offset with the LO running
       (section 6).
     - The restart is back at 110 to 150 ns all the same, since the
       shorter run was never shown beside the longer one on a core that
       calibrates.
   * - With the restart 62.5 ns sooner and main's timing otherwise
       alike, main's function gain at tt moved from 25.19 / 25.77 dB to
       26.18 / 24.80 dB (I / Q), while rx gave 25.34 / 26.08 dB
       (development run of the 12 ps step).
     - The tone's IF phase at the start of the fit window changed with the
       start time. A term decaying over 10 to 20 ns follows the tone's
       start, a few mV 20 ns after it, and its size depends on that phase;
       the fit began 20 ns after the tone and took it for tone.
     - The fit starts 50 ns after the tone, which the tone now meets 35 ns
       after ready, so the window is 107 ns long. Refitted with a 50 ns
       start, the two runs give 25.45 / 25.73 and 25.53 / 25.61 dB. A
       measurement test adds a 5 mV start term of 12 ns and fails with
       the 20 ns start.
   * - At ss_cold the offset search read a decision of 1 for trials of
       -1.43 and -0.42 mV (sample 18 of the clean-clone run of ff641f3,
       residual 3.23 mV).
     - The search read each decision 10 ns after the strobe. A trial
       within about 1.5 mV of zero took over 10 ns to resolve there, so
       the latch still held its previous state. The logic reads the
       decision 31 ns after the strobe.
     - The search reads it 31 ns after the strobe, at a 200 ps step
       ceiling, for less CPU than before; the same sample then ends at
       codes 16 and 17 with residuals of -0.66 and 1.73 mV. A development
       bench of the comparator with the IF stage as its source found
       the short read (section 9).
   * - rx's offset items read -14.8 / +0.6 mV (I / Q) at tt with the trim
       at midscale on the first drawn layout (clean-clone run of
       ff641f3), and sections 6, 8 and 10 compared layouts and sizings by
       such figures.
     - rx took each offset from one run's mean over its 40 ns window, a
       fraction of an IF period, so it carried the tone's own mean, which
       follows the IF phase.
     - The offsets are the mean of the two runs, where the tone cancels:
       the same run gives -0.37 / +0.28 mV at tt and -2.29 / +1.58 mV at
       ss_cold. The figures compared in sections 6, 8 and 10 are
       therefore not offsets. The second floorplan's failed calibration
       in section 6 stands on main's own decisions, and its cause is
       still unknown.
   * - main at a 10 ps ceiling stopped with "timestep too small" at
       62.5 ns in 150 ns runs at ff_hot (and at ss_cold in a whole run
       on the revision before the DAC change); 11 and 12 ps ran through.
     - With trtol at 7 the step sits at its ceiling, so a run of equal
       10 ps steps from one clock breakpoint met the next one (62.5 ns is
       a whole number of them) within rounding, and the next step was
       1e-23 s.
     - main and blocker run at 11 ps, which no breakpoint of the clock
       or enable divides and which stays within the 0.1 dB, 1 ns and
       0.2 mV of the 5 ps run at tt (README, section "Simulation cost").
   * - The offset search at a 200 ps ceiling failed one sample of the
       clean-clone run of commit 1cb7266 (tt sample 6): a trial stopped
       with "timestep too small" at 6.8 ns, its decision was the latch's
       old state, and the search ended with -9.4 mV. The bench reported
       the ngspice failure, and the row gave no value.
     - Not traced further: ngspice named the board network's node pin,
       and the same trial ran through at 50, 100 and 150 ps.
     - The search runs at a 100 ps ceiling: that sample then gives
       -0.65 / +0.58 mV, as at 50 and 150 ps, and every sample of the
       three corners runs through (development run of 20 samples a
       corner).

5 Corner crossings
==================

The crossings of the specification's ranges were run once with
``make crossings`` (the corner crossings record). The failures it found are below;
section 19 gives the causes found later and the fixes taken.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ss, 1.32 V, -40 C the stack-balance loop has no gain (-86 dB at
       DC) and the cmfb bench finds no crossing; the mixer common mode
       sits 21 mV above vcm.
     - The P_CS replica's feed alone gives P_CS more than N_CG and the
       DACs need there, and the stack-balance amplifier can only sink
       from vb_p (0 to 40 uA), so it rests at the end of its range.
       ff_hot had shown the opposite end with the feed at 3 units.
     - Open. The amplifier needs a range of both signs about a centred
       feed (a source and a sink at vb_p), so that the loop holds at every
       crossing rather than at the three sign-off corners alone. The
       crossings run's mismatch samples of cmfb at ff, 1.08 V, 85 C and at
       ss, 1.08 V, -40 C with best-case passives found no crossing either.
   * - At ss, 1.08 V, -40 C with the passives at their best case the
       receive gain falls to 12.8 dB (I) and 7.8 dB (Q) at 2.44 GHz.
     - The mixer common mode sits at 0.347 V there, against 0.318 V at
       ss_cold, so the upper switches get 0.18 V of gate overdrive; the
       upper quad drops 0.65 V and P_CS leaves saturation, as at ss_cold
       before the LO drive was strengthened.
     - Open. The vcm replica must track the switch's threshold over the
       passives as well, or the upper quad needs more capacity.
   * - At ss, 1.08 V, -40 C with the passives at their best case the
       offset search walks to code 31 in both branches of a sample
       (residual 19.95 mV): the comparator decides 0 with 19 mV at its
       input.
     - Not found yet. The PMOS StrongARM's deliberately weak tail leaves
       little source voltage for the input pair at 1.08 V and -40 C, and
       the IF common mode (vcm plus the output CM loop's offset) moves
       with the passives; the decision never resolves within the strobe.
     - Open. The comparator's input common mode and tail need a check at
       this crossing; listed on the pending list.

6 Layout of the core
====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 120 um square MIM capacitor cannot be drawn: the kit's deck
       refuses any MIM over 5625 um2 in one piece (MIM.g), and Magic's
       generator clamps cap_cmim at 30 um unless its limits are lifted.
     - The schematic's three 21 pF capacitors (mute pad shunt and stack
       bridge) were sized as single 14,400 um2 plates.
     - Each is four 60 um units in parallel, m=4 in the schematic, the
       same area; LVS merges the units only when their w and l agree, so
       the schematic names the unit. The perimeter adds 0.4%.
   * - LVS: the mute pad shunt's net and the vss port each lacked a
       source/drain.
     - The layout script gave the mute shunt switch mute_p as its source
       instead of vss.
     - Source set to vss; the layout matched.
   * - DRC TV1.d, 30 markers: TopMetal1 enclosure of TopVia1 under 0.42 um
       at each capacitor's top-plate exit.
     - A 1.8 um TopVia1 area in a 2 um TopMetal1 strap: Magic fills the
       area with cuts up to its edge.
     - TopVia1 area cut to 1 um inside the 2 um strap; the deck is clean.
   * - The upper quad's 45 um in 22 fingers is 2.045 um a finger, which
       Magic rounds to its grid as 2.05 um (45.1 um in all).
     - The schematic's width does not divide into fingers on the 5 nm
       grid.
     - Left as drawn: 0.2% over, within LVS's 1%; the extracted netlist
       simulates 2.05 um fingers.
   * - The merged extraction of the core (Magic's own, parallel devices
       merged) held no rppd: the five resistors were missing.
     - EXTBlock was added to the GDS in the top cell only. Magic reads
       each GDS cell's layers apart, so the resistor cells came back as
       plain poly.
     - EXTBlock is inserted in each resistor's own cell; the merged
       netlist holds all five and matches the schematic.
   * - DRC, 13 devices with Act.c, Act.e, Gat.f, Cnt.b, Cnt.e, Cnt.f,
       Act.b, M1.b, M1.d and M2.c1 markers, and LVS with mix_ip, mix_in,
       mix_qp and mix_qn shorted, in the first hand floorplan.
     - Magic's generator names a cell by a short hash of its parameters
       and draws into a cell of that name if one exists. An NMOS of
       w 1.0 nf 1 and one of w 2.0 nf 5 share the name, so the enable
       inverter's device was drawn on top of the lower quad's segments.
     - The layout script predicts the name before each generator call and,
       where other parameters already hold it, writes w with more
       decimals, which changes the hash and not the device.
   * - DRC Slt.c.M5 and Slt.c.TM1 (plate metal wider than 30 um without a
       slit), and LVS with 2 of the 5 capacitors: 12 of the 14 MIM units
       were missing.
     - The generator drops each new cell at the box, then at (0, 0),
       where the pad-side capacitor's first unit already lay. Magic
       refuses a copy on top of itself; the call failed and the next
       delete removed the unit placed before it.
     - The box is moved far from every placed cell before each generator
       call; the deck is clean and LVS matches.
   * - Gate bus: 49.4 to 49.8 fF of wiring a phase in the merged
       extraction (8 fF estimated in the schematic); 235 um a bus.
     - Each track ran between two vss shields 0.6 um away, over both
       quads side by side (124 um), plus 5 to 16 um of length-matching
       stub; the buffers' PMOS drivers faced away from the bus, so each
       output crossed the buffer in a 22 um riser.
     - Four attempts, below. The shields went, the drivers became one
       device of interleaved fingers each with the gate net facing the
       bus, and the quads now sit one above the other with the bus in the
       channel between them: 31.6 to 31.8 fF. Still above the 20 fF
       target; see the floor below.
   * - DRC M3.b, 10 markers, on the gate bus after the drivers were
       redrawn.
     - A via3 pad and a via2 pad of one net 0.14 um apart leave a Metal3
       notch under 0.21 um.
     - Where a driver's drop lands within 0.9 um of a gate tap on its
       own track, one Metal3 pad covers both.
   * - The layout script's spacing check stopped on 4 clashes when the
       upper quad was first flipped over the channel.
     - Taps from the lower quad (Metal2, upward) and the upper quad
       (Metal2, downward) met at the same x; no shift of the upper quad
       clears all of them.
     - The upper quad's taps run in Metal4, the lower quad's in Metal2.
   * - Then one Metal4 clash: an upper-quad tap 0.59 um from the g270
       driver's drop.
     - The drivers' drops cross the upper quad's row.
     - The upper quad moved 0.2 um left; its taps are at least 0.76 um
       from every driver drop.
   * - LVS: the rf_n bridge capacitor's top plate open.
     - With the quads stacked, rf_n's strap over P_CS no longer spanned
       the capacitor's riser, which the old strap under the upper quad
       had crossed.
     - The strap spans the riser; LVS matches.
   * - After stacking, g0 had 29.4 fF against 31.8 fF on g180 (8%).
     - Equal lengths but unequal neighbours: g0, the bottom track, has one
       gate neighbour, and the crossings of the taps differ by track.
     - Trim stubs on the three lighter buses (32, 7 and 9.5 um), sized
       from the extraction: 31.60 to 31.78 fF, within 0.6%.
   * - A narrower gap between quad segments (0.6 um in place of 1.2 um)
       failed DRC and gained 0.07 fF a bus.
     - The markers were not examined.
     - Not taken.
   * - With the drawn core, every operating point of rx, main and match
       failed gmin and source stepping and came from ngspice's transient
       fallback (singular matrix at a node named after a position).
     - Magic gives each rppd body a node of its own that only capacitors
       reach (the five bodies carry 0.1 to 5.3 fF), so the node floats at
       DC.
     - layout/pex.tcl splits each capacitor on a body into halves, one to
       each end of its resistor, and stops if any such node is left.
       match at tt then converges by gmin stepping (-13.29 dB).
   * - Whole receiver on the drawn core: gain at ss_cold 18.79 dB (I),
       19.36 dB (Q) at 2.44 GHz, and 7.43 mW at tt against at most 7.5 mW
       (rx, first drawn layout, run in this session).
     - The extracted gate buses carry 49.6 fF a phase against the 8 fF
       that the schematic estimated, which slows the buffered LO edges.
     - The gate bus was shortened (attempts below) to 31.7 fF: 19.53 dB
       (I) and 20.02 dB (Q) at ss_cold, 7.20 mW at tt and 2.4835 GHz, but
       that floorplan failed calibration (next row) and was given up. On
       the first floorplan the gains at ss_cold are 18.69 / 19.27 dB
       (clean-clone run of commit ff641f3), listed; the drivers and the
       switch widths must be sized again for the real bus.
   * - With the stacked quads (the second floorplan) calibration fails
       at tt and ss_cold: main's first decision sees 33.2 / 20.2 mV (tt)
       and 71.8 / 29.3 mV (ss_cold), beyond the trim range, and the
       residual after ready is 5.83 / -10.55 mV and 34.49 / 1.52 mV
       (clean-clone run of commit 413c9ad). ff_hot calibrates.
     - The drawn core adds a systematic IF offset with the LO running: rx
       at 2.44 GHz with the trim at midscale gives +1.38 / +9.59 mV at tt
       and +26.34 / +23.91 mV at ss_cold, against -14.92 / +0.44 mV and
       -9.69 / +3.42 mV on the first drawn layout (side by side quads,
       shielded 235 um buses), whose main calibrated at tt and ss_cold
       (development runs of this session). Which coupling of the stacked
       quads does it (gate bus to IF tracks, segment order, or the trim
       stubs) was not found.
     - The core went back to the first floorplan, which calibrates at
       every corner in the clean-clone run of commit ff641f3 (residual
       after ready within 4.0 mV, offset bench within 3.23 mV). The next
       floorplan must keep its offsets with the second floorplan's
       shorter bus.

Gate bus and RF nets: attempts
------------------------------

Wiring is the sum of the capacitors on each net in
build/layout/core_pex.spice (merged extraction, ``make layout``), in fF.
Receive figures are from ``signoff sim signoff/blixer.toml rx --corner
ss_cold --at frf=2.44e9 -j 1`` and ``--corner tt --at frf=2.4835e9``, each
on a copy of the worktree at the named commit.

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 8 8 8 8

   * - Commit
     - Change
     - LO buses
     - rf_p
     - rf_n
     - rf_in
     - rx run
   * - 7c47d5d
     - Before: shielded tracks over the quads side by side
     - 49.4 to 49.8
     - 157.8
     - 202.3
     - 132.3
     - ss_cold: gain 18.79 / 19.36 dB; tt at 2.44 GHz: 7.43 mW, 25.34 /
       26.08 dB
   * - dad340a
     - Shields removed; tracks at 1.5 um next to the gates, IF tracks
       above; NMOS drivers' drains joined under the buffer
     - 37.5 to 38.6
     - 157.8
     - 202.3
     - 132.3
     - not run
   * - 86d62ea
     - Each driver one device of interleaved fingers; the PMOS driver's
       gate-net fingers face the middle channel (no 22 um riser)
     - 34.2 to 35.3
     - 157.8
     - 202.3
     - 132.3
     - ss_cold: gain 19.44 / 19.86 dB; tt: 7.25 mW, 25.59 / 26.14 dB
   * - fea2fda
     - Gate tracks at 2 um (1.5 um left g0 3% light); rf_in 2.3 um clear
       of g_cg
     - 33.6 to 34.0
     - 157.8
     - 202.3
     - 127.0
     - not run
   * - e595f18
     - Quads stacked on the axis, bus between them (128 um a bus, no
       length stub); trim stubs for equal load
     - 31.6 to 31.8
     - 158.2
     - 206.3
     - 127.0
     - ss_cold: gain 19.53 / 20.02 dB; tt: 7.20 mW, 25.53 / 26.23 dB

At e595f18 (run on a copy of the worktree at 733eb06, the same drawing)
the rx bench gives, at ss_cold and 2.44 GHz, 19.53 dB (I) and 20.02 dB (Q)
against at least 20 dB, P_CS 0.40 V over saturation, N_CG 0.051 V, upper
overdrive 0.19 V, rf_n rising 22.6 mV; at tt and 2.4835 GHz, 7.20 mW
against at most 7.5 mW and 25.53 / 26.23 dB. The match bench of the core
(``signoff sim signoff/core.toml match --corner ff_hot --at frf=2.44e9
-j 1``) gives s11 -10.82 dB against at most -7 dB. The I gain at ss_cold
is still 0.47 dB short: the gate bus's 15 fF from 49.6 to 34.7 fF a phase
gained 0.65 dB (I), the next 3 fF 0.09 dB.

The floor of the gate bus. Extractions of partial drawings (not
committed) put a phase's own device wiring at about 9.4 fF in its five
quad segments (1.3 fF a lower segment, 2.7 fF an upper one) and 6.1 fF in
the PMOS driver's fingers alone (to vdd); the driver with its drops came
to 13.2 fF. What the bus itself adds is now about 9 fF, so 20 fF is out of
reach without smaller devices or a driver beside each quad.

rf_p and rf_n. 50.9 fF of each is top plate to bottom plate outside the
bridge capacitor's MIM units, in parallel with its 21 pF; rf_n carries
55.7 fF to vdd and rf_p 31.7 fF to rf_in, both mostly between the
interleaved fingers of P_CS (160 um) and N_CG (96 um), and 40 to 60 fF to
the IF nets inside the quads. The straps are a small part, so rf_n stays
about 30% above rf_p, against the 10% asked.

7 Stack balance at the crossings
================================

Figures marked "signoff" come from ``signoff sim`` runs of the named bench
and corner (``signoff/blixer.toml`` for cmfb and startup,
``benches/dev/dev.toml`` for settle, ``benches/crossings.toml`` for the
crossings). Figures marked "development" come from the same decks with
the same corner lines run straight in ngspice on scratch copies of the
blocks, while sizing. settle is the time from enable until P_CS stays
within 2% of its value at the end of the run; "at the wait" is P_CS's
error 187 ns after enable, when the first decision is taken.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ss, 1.32 V, -40 C the stack-balance loop had no gain (-86 dB)
       and cmfb found no crossing; mixer common mode 21.4 mV above vcm
       (signoff, before this section's changes).
     - With the P_CS replica fed 3.5 units P_CS needed 2.4 uA less than
       the feed alone gave it there, and the amplifier can only sink. The
       sink that each corner needs beside a 3.5-unit feed, from a DC sweep
       with the amplifier's output opened (development): tt 3.9, ss_cold
       2.3, ff_hot 6.6, ss_cold_high -2.4, ff_hot_low 16.4, ss_cold_bcs
       11.4, ff_hot_wcs 3.5 uA.
     - Feed cut to 3 units, so that the amplifier sinks about 3 to 21 uA
       over all seven corners, inside its 0 to 40 uA range. Stack-balance
       loop 65.7 to 83.1 degrees and 11.2 to 25.1 dB at DC over the seven
       corners, muted and unmuted; at tt, ss_cold and ff_hot 66.6, 65.6
       and 68.3 degrees at 3.2, 2.7 and 3.9 MHz; worst loop of every
       corner and crossing 62.5 degrees, at ss_cold_bcs (signoff, nominal
       runs without mismatch samples).
   * - P_CS settled 245 ns (tt) and 342 ns (ss_cold) after enable, 10.1%
       and 9.5% off at the wait (signoff, before this section's changes).
     - P_CS's gate holds 5.6 pF behind 1.5 kohm, which the feed and the
       amplifier's sink (together about 70 uA) brought down from vdd in
       about 100 ns after the bias woke; meanwhile the mixer nets stayed
       under vcm and the amplifier's 3 pF node wound up, so P_CS
       overshot by 18% at tt.
     - Wake boost in the bias block: a quarter replica finger at vb_p
       against a 5 uA sink keeps a pull-down on vb_p until P_CS nears
       half its current. P_CS 178, 467 and 132 ns at tt, ss_cold and
       ff_hot, 1.08%, 5.0% and 1.04% off at the wait (signoff). The 150 ns
       aimed at is met at ff_hot only.
   * - First attempt: output sink as a 1.5 times copy of a degenerated
       load mirror (8 kohm), feed 2.5 units, compensation capacitor from
       the amplifier's output to the mirror's diode so that the output
       starts at its balance. Loop 66 to 78 degrees at all seven corners,
       but P_CS settled 235, 504 and 152 ns at tt, ss_cold and ff_hot
       (development).
     - At ss_cold the mixer nets stay under vcm for over 100 ns while
       vcm itself overshoots to 0.84 V (the bias core's start-up kick
       overshoots and its loop relaxes over about 150 ns, and the lower
       switch replica is near saturation at 20 uA), so the output still
       winds up; the stronger output then drives P_CS 20% over and
       the IF outputs to 0.8 V, from where the output CM loop slews for
       about 150 ns.
     - Kept the first-cut amplifier, whose weaker output overshoots
       less; the compensation capacitor back to vss (the same sizes with
       it at vss gave 337 and 543 ns at tt and ss_cold).
   * - Second attempt: the first attempt with the wake boost gave 188, 476
       and 202 ns; a third, with the output a plain copy of the
       degenerated load (8 kohm, feed 3 units, capacitor at vss, boost),
       174, 473 and 136 ns, but 56.9 degrees at ss, 1.08 V, -40 C with
       best-case passives (development).
     - More loop gain (26 to 30 dB) moved the stack balance's crossing to
       4.7 MHz at that crossing, against its 9 MHz gate pole.
     - The first-cut amplifier with the 3-unit feed and the boost: 62.5
       degrees at that crossing, the worst loop of the seven corners
       (development); this is what is built.
   * - P_CS still reaches 2% only 178 ns (tt) and 467 ns (ss_cold) after
       enable, against 150 ns.
     - At ss_cold P_CS holds within about 2.5% from 260 ns and drifts
       through the 2% line for 200 ns more. Three slow parts remain
       outside the loop: the bias core's relaxation after its start-up
       kick (pg within 1 mV only after 200 ns at ss_cold), which moves vcm
       and N_CG; the mixer nets rising from below 0 V at about 5 mV/ns;
       and the LNA's mute holds (21 pF bridge capacitors on 20 kohm, 420
       ns), through which P_CS still carried 1.1% more than the mixer nets
       took 280 ns after enable at tt (development).
     - Open (pending row stack-settling).

8 Gain at ss_cold on the drawn core
===================================

On the first floorplan's extraction the receive gain at ss_cold was
18.69 dB (I) and 19.27 dB (Q) at 2.4835 GHz against at least 20 dB, with
the upper quad dropping 0.365 V. Every figure below is from a development
run of this work (folders under build/dev, not committed):
``signoff sim signoff/blixer.toml rx --corner ss_cold --at frf=2.4835e9
-j 1`` and ``signoff sim signoff/blixer.toml rx --corner tt --at
frf=2.4835e9 -j 1``, each on the extraction of its attempt (``make
layout``). Bus wiring is the sum of the capacitors on each gate bus in
build/layout/core_pex.spice. The LO drive figures (time within 50 mV of
vdd, overlap at vdd/2) come from the development bench
benches/dev/bus_tb.sh, the mixer schematic with each gate bus loaded by
a lumped capacitor of the extraction's size.

Attribution
-----------

The rx run at ss_cold and 2.4835 GHz was copied (run.sp, cells.spice),
every capacitor on the named nets removed from the copy's cells.spice,
ngspice rerun as the run's run.log.cmd does, and the copy measured with
``python3 -m blixer.measure rx``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Wiring removed
     - Removed
     - Gain I / Q
     - Change
   * - None (the extraction as drawn)
     - 
     - 18.69 / 19.27 dB
     - 
   * - The four LO gate buses (every capacitor touching one)
     - 195.9 fF
     - 21.21 / 21.70 dB
     - +2.52 / +2.43 dB
   * - rf_n
     - 202.3 fF
     - 19.09 / 19.68 dB
     - +0.40 / +0.41 dB
   * - rf_p
     - 157.8 fF
     - 18.85 / 19.53 dB
     - +0.17 / +0.26 dB

The gate buses cost five times what rf_n costs. With 50 fF on each bus
the drivers, sized for 8 fF, held each gate within 50 mV of vdd for 46
ps of a pulse at ss_cold, against 85 ps on the schematic; the fix is in
the LO chain, and rf_n's strap was left alone.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the PMOS driver at 24 um (four 6 um fingers) and the enable
       NMOS at 24 um, the gain at ss_cold reached 20.23 / 20.95 dB, but
       the supply at tt rose to 7.79 mW against at most 7.5 mW, and the
       I/Q phase at tt to 95.3 degrees (attempt A).
     - A driver's own gate and drain capacitance, both across its
       switching edge, cost about 0.05 mW at tt per micron of PMOS
       driver on the bus bench, three times what a micron of lower
       switch costs.
     - The lower quad went from 30 to 21 um (its sources sit near 0.2 V,
       with about twice the upper quad's overdrive), and the gate tracks
       and their shields were spaced at 1.5 um in place of 0.9 um: 44.5
       fF a bus in place of 52. The PMOS driver settled at 22 um.
   * - With the LO input NMOS at 18 um in three fingers (attempt C1) the
       IF offset with the LO running was -26.3 / +15.6 mV at tt and
       -22.9 / +14.4 mV at ss_cold, against -14.8 / +0.6 and -9.8 /
       +3.5 mV before; the ss_cold trim range is 15.5 mV.
     - Not found. Equalising the four buses to 0.02% (C2) and the lower
       quad back at 30 um (C3) left it within 1.2 mV; with the LO input
       NMOS back at 12 um in two fingers (C4) it went back to -14.8 /
       +1.3 mV.
     - The LO input NMOS stays at 12 um. The enable NMOS in series with
       it (static gate) took its part: 36 um in six fingers.
   * - The I/Q phase at tt follows the lower quad's width: 95.5 degrees
       at 30 um against 94.0 at 21 um, everything else equal (C3, C2).
     - Not analysed; the lower quad's drains and overlaps are rf_p's
       own load.
     - Kept at 21 um; 18 um (attempt F2) gave 93.7 degrees but cost the
       ss_cold gain 0.3 to 0.45 dB (lower quad drop 0.131 V, N_CG 0.030 V
       over saturation).
   * - With the tracks at 1.5 um and equal lengths, g0 carried 1.9% less
       wiring than g270 (42.92 against 43.73 fF).
     - Each track's neighbours and crossings differ with its height.
     - A trim on each stub, from the extraction (0.08 fF a micron):
       44.51 to 44.52 fF.
   * - LO pulse-width difference at tt, sigma of 20 samples, 0.87 ps
       (lo0 - lo180) and 0.91 ps (lo90 - lo270) for F1, against 0.85 /
       0.89 ps before and 0.85 ps asked (``signoff sim
       signoff/blixer.toml lo_mismatch --corner tt --samples 20 -j 2``).
     - Not analysed. The bench still loads each bus with 50 fF.
     - Open. The weak pull-up at 14 / 0.36 um (twice the area, the same
       W/L) gave 0.76 / 0.78 ps, but the buffers took 0.11 mW more on
       that bench (3.61 against 3.49 mW), which the supply row at tt
       cannot carry; not taken.
   * - DRC M3.b, 8 markers, with the LO input NMOS in three fingers.
     - The NAND node's riser (via3 pad) stood 0.15 um from the source
       drop's via2 pad, a Metal3 notch.
     - The riser stands on the source pin.
   * - The layout script's spacing check stopped on 4 clashes with the
       LO input NMOS in four fingers.
     - The enable NMOS's gate drop moved to 0.56 um of the pull-up's LO
       gate drop above it.
     - Not taken; the four-finger device was dropped.

Attempts
--------

Sizes are a phase's PMOS driver (four fingers), NMOS driver (two
fingers), enable NMOS, LO input NMOS and one lower switch; the first
floorplan's bus at 0.9 um or 1.5 um pitch.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 14 40

   * - Attempt
     - Sizes (um), bus
     - Bus wiring
     - ss_cold gain I / Q
     - tt: supply, gain I / Q, I/Q phase, IF offset I / Q
   * - Before
     - 18, 9, 16, 12, 30; 0.9 um
     - 49.4 to 49.8 fF
     - 18.69 / 19.27 dB
     - 7.49 mW, 25.32 / 26.06 dB, 93.6 deg, -14.8 / +0.6 mV (clean-clone
       run of commit ff641f3)
   * - A
     - 24, 9, 24, 12, 30; 0.9 um
     - 51.7 to 52.2 fF
     - 20.23 / 20.95 dB
     - 7.79 mW, 25.20 / 25.94 dB, 95.3 deg, -14.4 / +1.5 mV
   * - C1
     - 20, 9, 24, 18, 21; 1.5 um
     - 42.9 to 43.7 fF
     - 21.09 / 21.75 dB
     - 7.45 mW, 24.92 / 25.50 dB, 94.0 deg, -26.3 / +15.6 mV
   * - C2
     - C1 with trimmed stubs
     - 43.72 to 43.73 fF
     - not run
     - 7.46 mW, 24.92 / 25.51 dB, 94.0 deg, -26.2 / +14.3 mV
   * - C3
     - C2, lower switch 30
     - 43.90 to 43.93 fF
     - not run
     - 7.64 mW, 25.03 / 25.73 dB, 95.5 deg, -25.7 / +15.2 mV
   * - C4
     - 20, 9, 24, 12, 21; 1.5 um, trimmed
     - 43.72 to 43.74 fF
     - 19.60 / 19.98 dB
     - 7.34 mW, 25.24 / 25.93 dB, 93.6 deg, -14.8 / +1.3 mV
   * - C5
     - 22, 9, 24, 12, 21; 0.9 um
     - 50.8 to 51.2 fF
     - not run
     - 7.52 mW, 25.16 / 25.86 dB, 93.6 deg, -14.7 / +0.6 mV
   * - F1 (kept)
     - 22, 9, 36, 12, 21; 1.5 um, trimmed
     - 44.51 to 44.52 fF
     - 20.51 / 20.94 dB
     - 7.44 mW, 25.12 / 25.76 dB, 94.3 deg, -14.4 / +1.2 mV
   * - F2
     - 22, 10, 36, 12, 18; 1.5 um, trimmed
     - 44.85 to 44.86 fF
     - 20.18 / 20.49 dB
     - 7.42 mW, 25.06 / 25.68 dB, 93.7 deg, -14.5 / +0.7 mV

F1 is kept: its ss_cold gain clears the row by 0.5 dB, which main, 0.3 dB
below rx at ss_cold on the first floorplan, needs. Its I/Q phase at tt
is 0.7 degrees further from 90 than before; F2 holds the phase but
leaves 0.18 dB of gain margin. At ss_cold F1 gives the upper quad 0.123
V of drop (0.365 before), 0.208 V of overdrive, N_CG 0.045 V and P_CS
0.48 V over saturation, and rf_n rises 6.3 mV at a phase change. At
ss_cold and 2.400 and 2.440 GHz (``--at frf=2.4e9`` and ``--at
frf=2.44e9``) F1 gives 20.70 / 21.14 and 20.61 / 21.05 dB, so 2.4835 GHz
stays the worst channel. Only 2.4835 GHz was run at tt, and ff_hot was
not run; nor was main. With F1 drawn,
``signoff run signoff/core.toml -j 2`` gave SIGNOFF PASS: drc, lvs and
pex clean, the core's S11 from -18.17 to -11.27 dB over the nine corner
and channel runs (worst ff_hot, 2.4835 GHz, against at most -7 dB), the
planted fault lo_swap_layout caught by lvs, and 85,869 um2 of core.

9 Comparator settling and offset
================================

The development benches are ``benches/dev/comparator_tb.sp`` (offset and
resolve time over 20 mismatch samples, by bisection),
``comparator_dyn_tb.sp`` (settling after a 32 mV change with the pins
stepped ideally 5 ns after the falling edge, shift of gp-gn at the strobe,
kick at the pins behind the stage's measured output impedance, LO ripple)
and ``comparator_load_tb.sp`` (the transimpedance stage of one branch
driving the comparator, a 16-step current change at its mixer nodes on
the falling edge), each run as ``benches/dev/comparator_run.sh BENCH
CORNER build/dev/NAME``. The first cut's comparator in the same benches
(``FILE NAME`` arguments of the script) gave, in the load bench, gp-gn
0.10, 0.74 and 0.12 mV from final at the strobe after the change (tt,
ss_cold, ff_hot), and in the first dynamic bench (1.2 kohm pin stand-in)
a shift of gp-gn at the strobe of plus or minus 0.13 mV with the last
decision.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cut's gp-gn followed the last decision by 0.13 mV at
       the strobe, and sat below the pins while the clock ran.
     - The input gates' decision-dependent kick charge and tunnel current
       flow through 25 kohm of filter.
     - Filter resistance cut to 5 kohm in all: plus or minus 15 to 19 uV.
   * - Two sections of 1 kohm with 2 pF and 2 kohm with 0.5 pF left
       1.0 mV of a 32 mV change at the strobe (tt, first dynamic bench).
     - The inverted input pair adds several tenths of a pF at gp, and the
       1.2 kohm stand-in for the pins added its own lag; one pole near 7
       ns remained.
     - Three sections of about 0.5 ns each, which take the ripple down
       as the cube of frequency; the stand-in replaced by the stage's
       measured output impedance and an ideal step for settling.
   * - Three sections of 500 ohm / 1 pF, 700 ohm / 0.5 pF, 1 kohm /
       0.3 pF gave 0.13 mV of LO ripple at gp-gn (tt, clock stopped).
     - In reset the input pair is off and adds little capacitance at gp.
     - Larger capacitors: 600 ohm / 1 pF, 1 kohm / 0.6 pF, 1.2 kohm /
       0.5 pF, ripple 0.038 mV.
   * - That filter left gp-gn 0.51 mV from final at the strobe with the
       transimpedance stage driving it (load bench, tt), against 0.10 mV
       for the first cut.
     - 2.1 pF behind 600 ohm on a pin whose output impedance rises to
       about 450 ohm near 50 MHz: the stage overshoots and settles late.
     - A 2.5 kohm first resistor isolates the stage: 2.5 kohm / 0.4 pF,
       1.5 kohm / 0.3 pF, 1 kohm / 0.3 pF. Tried at tt: 2 kohm first
       0.27 mV, 1.5 kohm first 0.34 mV, 3 kohm first 0.19 mV with more
       filter resistance; chosen 0.23 mV at tt, 0.09 at ss_cold.
   * - Offset sigma 1.23 mV at ff_hot (0.64 at tt, 0.46 at ss_cold) with
       the input pair at 20/2 um and the cross pairs doubled.
     - At ff_hot the tail runs strongest and the pair sits in moderate
       inversion, and |Vtp| is lowest, so the pair gains little before
       the cross pairs switch and their mismatch reaches the input.
     - Tried at ff_hot: cross pairs at twice the length 1.10 mV; tail at
       1.5 um 0.72 mV but no decision within the half period near the
       threshold; tail at 1 um 0.92 mV; pair 40/1 um 0.73 mV, with a 1 um
       tail 0.61 mV (0.46 tt, 0.39 ss_cold).
   * - The offset search (signoff sim offset, tt) missed by far: residual
       3.8 to 21.4 mV, a +6 mV trial decided 0.
     - The 40/1 um pair on a 1 um tail with doubled cross pairs took 12
       to 14 ns to resolve; the search reads the decision 10 ns after the
       strobe, so it read the latch's state from the operating point.
     - First cut's cross pairs and 0.5 um tail with the 40/1 um pair:
       7.7 ns at 0.2 mV and ss_cold (first cut 7.4 ns), sigma 0.81 mV at
       ff_hot and 0.58 mV at tt.
   * - With the 40/1 um pair, first cut's cross pairs and 0.5 um tail,
       the offset search missed at ss_cold: 8.66 mV in sample 18 (19 of
       20 within 5 mV); tt gave 2.39 mV worst against the first cut's
       1.93.
     - The transimpedance stage holds the pins 45 to 60 mV above vcm, at
       0.537 V in that sample at ss_cold, so the PMOS pair has about 0.46
       V of gate drive at 1.08 V and -40 C and integrates slowly: 11.3 ns
       at 0.2 mV, nominal, past the search's 10 ns. The development
       benches had the input common mode at 0.40 V.
     - The first cut's StrongARM behind the new filter (it takes 12.8 ns
       in the same case); the benches take the pins' common mode of each
       corner (0.415, 0.537 and 0.46 V at tt, ss_cold, ff_hot).
   * - The first cut's StrongARM behind the new filter still missed the
       first cut's figures: offset search worst 2.73 mV at tt and 4.69 mV
       at ss_cold (first cut 1.93 and 3.23); sigma 1.08 mV at tt in the
       development bench once resistors and capacitors carry their
       mismatch too.
     - At each strobe the input pair's channel draws some 100 fC from
       each gate; behind low-impedance sections whose resistors and
       capacitors are mismatched, that common-mode kick reaches gp-gn
       unequally while the pair integrates. The development benches had
       drawn mismatch for the MOS devices alone, which hid it; the I
       branch of the search decided alike with both StrongARMs behind
       the filter. The first cut itself gives 1.26 mV at tt in the
       corrected bench (0.90 in the first one), so its own pending sigma
       is understated.
     - Open. spice/comparator.sp is back at the first cut; the filter
       redesign stays in the history of this section's commits. A next
       attempt must size the filter's matching (or isolate the gates
       from the kick, for example with a preamplifier) and be judged by
       the offset search, not by the block bench alone.
   * - The first offset bench took a minute a sample at 0.2 mV steps.
     - A 41-period staircase per sample.
     - Bisection, one strobe from a fresh operating point per trial, ten
       trials to 12 uV: 7 s a sample.

10 Trim step against the combined offset
========================================

The DAC reference became V/R (spice/bias.sp, section "DAC reference
voltage"), so that plus and minus 15.5 steps hold four sigma of the
combined IF offset at every corner (design review, section 5). Figures
marked "block" come from ``signoff sim benches/dev/dac.toml dac_step``
(the bias, one IF stage and its DAC, with the offset search's 691 ohm
stand-ins) or ``dac_loop`` (the reference loop alone, broken at the
amplifier's gate), each with ``--schematic`` at the named corner. Figures
marked "offset" come from ``signoff sim signoff/blixer.toml offset
--samples 20`` at the named corner, on commit 75fcf2b at tt and ss_cold
and c242f70 at ff_hot unless the entry says otherwise. The wake time is the time from enable
until the IF difference at code 31 stays within 0.1 step of its end value
in the block bench; the constant-gm reference gave 200 ns at tt and 217 ns
at ss_cold there.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The step followed 1/(mu R): 1.48, 1.04 and 1.94 mV at tt, ss_cold
       and ff_hot (block), so plus and minus 15.5 steps held neither tt nor
       ss_cold.
     - The DAC reference was a copy of the constant-gm current, whose
       product with R_F goes as 1/(mu R_S) times R_F/R_S.
     - Reference current V/R with R an rppd like R_F, and V the
       source-gate voltage of a PMOS at the constant-gm density turned to
       face vss: 0.595, 0.601 and 0.584 V at tt, ss_cold and ff_hot, 5 mV
       between 1.08 and 1.32 V at tt (block). The NMOS gate-source
       voltage at the same current (0.361, 0.409 and 0.323 V) spread
       1.27 to 1.
   * - First sizing woke slowly: 606 ns at tt and 796 ns at ss_cold
       (block).
     - The amplifier's 1 uA tail slewed a 0.5 pF Miller capacitor down
       from vdd, and V itself sat on 0.5 pF fed by 2.5 uA.
     - A 2 uA tail, 0.2 pF, no capacitor on V: 198, 233 and 189 ns
       (block).
   * - That loop had 45, 41 and 49 degrees of phase margin at tt, ss_cold
       and ff_hot (block), and V overshot 40 to 65 mV at wake.
     - The Miller capacitor's right half-plane zero, gm of the pass device
       over 0.2 pF, lay near the 14 to 17 MHz crossover.
     - 31 kohm in series with the capacitor: 71, 76 and 68 degrees,
       overshoot 3 to 16 mV, wake 212, 238 and 176 ns (block). With wire
       loads on V, the pass device's drain and its gate (20, 20 and 10
       fF): 67, 71 and 65 degrees, overshoot 6 to 21 mV, wake 216, 243 and
       185 ns (block). The cmfb bench does not include this loop.
   * - First step setting (R of 580 um, no series resistor) gave a mean
       step of 2.29 and 2.31 mV (I and Q) at tt (offset), at the 2.3 mV
       ceiling, single samples up to 2.45 mV.
     - The ratio of the offset search's step to the block bench's had been
       taken from the constant-gm reference (0.966); with V/R the two
       agree within 1%.
     - R of 612 um (154 kohm): 2.19 and 2.17 mV at tt, 2.18 and 2.16 mV
       at ss_cold, 2.16 and 2.15 mV at ff_hot (offset).
   * - At ss_cold one sample of 20 walked to code 0 in both branches with
       a step of -1.08 mV and gave no figures (offset, sample 18, before
       the series resistor was added).
     - vcm sat at 0.72 V against about 0.33 V: the lower switch replica of
       the mixer common mode (XMVS, 0.6 um by 0.13 um) had a threshold of
       0.58 V in that draw and left the linear region at 17 uA with 0.45
       V across it, so the IF stages could not hold the mixer nodes at
       vcm. The DAC reference does not touch that circuit; adding devices
       reorders the kit's mismatch draws, and this draw had not come up
       before.
     - Open. With the series resistors added the draws moved again and
       all 20 samples at ss_cold gave figures (offset), so the failure
       rests on one draw of that device. The switch replica needs more
       width or less current to stay linear at ss_cold over its mismatch;
       it is not part of the DAC reference.
   * - The residual reaches 3.90 mV at tt and 4.10 mV at ff_hot (offset),
       against 1.93 and 2.55 mV with the 1.4 mV step.
     - In those samples the comparator decided positive with -2.8 and
       -2.9 mV at its input, so its offset there is at least that, and the
       half step is now 1.1 mV against the plan's 1.0 mV.
     - Open, within 5 mV. The comparator's offset (pending row
       comparator-settling) sets the residual's margin.
   * - The DAC draws more supply current. At tt the references take 10.8
       uA more (block) and the sinks about 20 uA more at code 16, about 37
       uW in all, where receive power had stood at 7.49 mW against 7.5 mW.
     - The step is I_unit x R_F, so a 1.5 times larger step takes 1.5
       times the sinks' current.
     - The references were cut to 8 unit fingers and a pass device at half
       the copy's current. rx at tt and 2.44 GHz on commit c242f70 gives
       7.458 mW (``signoff sim signoff/blixer.toml rx --corner tt --at
       frf=2.44e9``); the other channels were not run.

11 Calibration logic
====================

The logic bench (``signoff sim signoff/blixer.toml logic --corner tt``)
runs cal_sar in Icarus around a model of the two branches. The runs in
the table used figures typed in from earlier runs before the model bench
existed: steps of 1.90 and 2.14 mV, a comparator offset sigma of 1.26 mV,
0.29 mV rms of comparator noise and a settling time constant of 16 ns.
The package now holds the model's own tt figures (a step of 1.89 mV, a
comparator sigma of 1.21 mV, a time constant of 21.5 ns), with which every
case still passes. The table gives the failures found, with the commit
of each run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every calibration read the decision on bit 3 with its input 2.16 mV
       (I) and 2.43 mV (Q) short of the settled value, and 99 of the 100
       cases failed (commit 6f31c43). Judged without the unsettled part,
       the residual exceeded half a step plus the comparator's offset and
       noise by up to 1.40 mV (+13.47 mV on I left -2.68 mV against
       1.28 mV) in 11 branches.
     - Each trial code was applied on a falling edge and strobed on the
       next rising one, 31.25 ns or about two time constants later, which
       leaves 14% of the eight-step change of bit 3's trial and 14% of the
       four-step change of bit 2's.
     - The trials of bits 3 to 1 are held one period longer (93.75 ns,
       0.3% left) and the strobe in between is not read; bit 0's one-step
       trial is still read after half a period. Ready now follows the
       mute's release by two periods, where it was three, so that it
       stays within 1 us: it rises on the fifteenth falling edge after
       enable's rise, 875 to 937.5 ns after it, where it was 750 to 812.5
       ns (at first the bias wait was cut to two periods instead; main at
       tt then ran with three wait periods and two settle periods, see the
       README). The largest unsettled part
       at a decision is 0.27 / 0.30 mV, and every case passes (commit
       d3dac99).
   * - With enable high from power-up the logic never calibrates: ready
       and both trim words stay unknown in Icarus.
     - Enable is the logic's only reset, so with enable high its flops
       keep whatever they powered up with.
     - None in the logic. The chip must hold enable low at power-up
       (design review, DR-9), and the first enable low afterwards gives a
       whole calibration. The case stays in the bench as a listed miss.
   * - The first reset test counted every output unknown after enable low
       while the outputs were known.
     - Icarus 13's ``$isunknown`` returns 1 for a bit of an unpacked array
       element and for a concatenation of ports.
     - The benches test for unknown bits with the reduction XOR
       (``(^value) === 1'bx``).

12 Logic flow
=============

Figures come from ``make flow`` (the kit's stock OpenROAD flow on the
ihp-sg13g2 platform, NUM_CORES of 2, timed with ``/usr/bin/time``) in two
development runs before commit 722869f, with the same logic and
constraints.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first run took 169 CPU seconds and 2.0 minutes for about a
       hundred cells, 64 s of its 77 s of stage time in global and
       detailed routing (42 CPU seconds in pin access alone).
     - The platform's routing tracks do not lie on the cells' grid
       (0.48 um sites, 3.78 um rows), so pin access searches off-grid
       and the detailed router needs more iterations.
     - Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and
       30% of each layer kept from global routing (flow/tracks.tcl,
       flow/fastroute.tcl): 97 CPU seconds and 78 s, routing 22 s, pin
       access 13 CPU seconds, three router iterations against four;
       worst setup slack 0.24 ns against 0.23 ns, hold 0.13 ns in both.

13 Model against the transistors
================================

The model bench (``signoff sim signoff/blixer.toml model --corner tt``)
builds the conversion gain from block runs and compares it with one
transistor rx run at 2.440 GHz, which gave 25.10 dB (I) and 25.73 dB (Q).
The table gives each attempt at the gain, all on the revision of the
merge of the logic flow (commit 0bb332d, the model decks as committed after
it) at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause
   * - 1. Core from its small-signal parameters in one held LO phase (the
       two-port between each RF node and its mixer node, g_m of N_CG and
       P_CS, the pad's and P_CS gate's division), stage with the mixer
       nodes' source impedance taken as the switched RF-node capacitance,
       1 / (f_LO (C_p + C_n)), and the amplifier's gain magnitude.
     - 24.34 dB, 0.76 dB under I and 1.39 dB under Q.
     - The core part holds: it gives 15.53 mS of IF current per volt at the
       pin, against 15.25 mS (I) and 15.11 mS (Q) with the LO running and
       the mixer nodes held. The stage part does not: the switched
       capacitance alone gives 322 ohm a node, and the amplifier's phase
       was dropped.
   * - 2. The same core, stage loaded by the source resistance that a
       differential step across the held I nodes gives with the LO running
       (215 ohm between the nodes), gain magnitude only.
     - 23.4 dB, 1.7 and 2.3 dB under.
     - The step holds both sidebands; with the amplifier's 126 degrees at
       2 MHz the loss is in quadrature with the signal and mostly cancels,
       which the magnitude alone cannot show.
   * - 3. The same core, stage loaded by the wanted sideband's source
       impedance (the current that 100 ohm at each held node takes off the
       LO-running core: 165 - j121 ohm between the I nodes), complex
       amplifier gain and feedback.
     - 24.69 dB (I) and 24.62 dB (Q), 0.41 dB under I and 1.11 dB under Q.
     - The transistors give Q 0.63 dB above I; the held and loaded core
       runs give I 0.08 and 0.13 dB above Q, so the imbalance comes from
       the branches' coupling through the mixer at the stages' own,
       inductive input impedance (about 21 + j25 ohm a node at 2 MHz).
       A run with that impedance as a bench inductor and resistor at each
       node was tried and gave nothing: in a 40 ns run the inductors' 100
       ns time constant had not settled.

The third attempt's figure stood as a miss, and the imbalance was put down
to the branches' coupling because rx's I/Q gains moved by under 0.1 dB
when its fit window started from 30 to 60 ns. That test was too short:
the whole window lay inside the stack balance's settling after the LO
starts (time constants of 39 to 62 ns, Design failures, section 16). From
rx's settled window, 320 to 340 ns, the transistors give 25.20 dB (I) and
25.21 dB (Q) at tt, and the third attempt's model is 0.52 and 0.59 dB
under them, within the 1 dB of model_gain (model bench at tt on commit
3a49d28, whose transistor rx run reads that window; figures recomputed
from that run's files after a rounding fix of its length check). The Q
imbalance of the runs above was the window's, not the mixer's.

The model bench's LO-running core runs also showed the mixer nodes' source
resistance to be 107.5 ohm a node where the noise and offset benches stood
in with 691 ohm, the figure of an earlier drawing. Both benches now use
the measured value. The offset bench at tt then gave a worst residual of
2.81 mV and uncalibrated offsets up to 16.0 mV with no code at a rail
(``signoff sim signoff/blixer.toml offset --corner tt --samples 20``), and
the noise bench 15.3 dB (design review, DR-21).

14 Stretch benches
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first two-tone bench (tones 20 and 40 MHz above the channel,
       two runs with the tones' signs reversed, a 50 ns fit) read the
       product on the channel anywhere from 4.5 mV to 38 uV as the window
       moved from 20 to 100 ns, and the tones' gains were 20.5 and
       14.8 dB (development run at tt).
     - The IF response has fallen by about 5 and 11 dB at 22 and 42 MHz,
       and the tones' start excites the IF pole (about 17 ns), whose
       decay a 2 MHz line cannot be told from in 50 ns.
     - Tones 2 and 4 MHz above the channel, inside the IF band, and five
       runs with tone 1's phase stepped by 72 degrees, so that the product
       is taken by its order in tone 1 and the fundamentals' transients
       cancel.
   * - With five runs, a 10 ns reading of the product wandered from 5 to
       97 uV at -40 dBm (development run at tt).
     - 2 f1 + f2 and 3 f1, which the LO's third harmonic brings to 14 and
       -12 MHz, and 2 f1 through its second harmonic at 8 MHz, have the
       same order in tone 1 and are as large as the product.
     - Those lines are fitted beside the product over 40 to 100 ns.
   * - The product did not rise 3 dB per dB: 10.7 / 6.9 uV (I / Q) at
       -46 dBm, 15.4 / 5.1 uV at -40 dBm, 258 / 454 uV at -34 dBm, and
       with tone 2 off the fit still read 38 / 43 uV at 2 MHz (development
       runs at tt, window 40 to 100 ns).
     - Content of order 2 in tone 1 that the fitted lines do not take up
       lies above the product; how much of it is numerical was not
       separated.
     - Open. A second set of five runs with tone 2's sign reversed would
       cancel every term even in tone 2, at twice the CPU (about
       1,250 s); it was not run. The printed IIP3 is not yet a valid
       intercept.
   * - Five more runs at -40 dBm with tone 2's sign reversed read the
       product, odd in tone 2, at 37.7 / 31.9 uV (I / Q) and the part of
       the five-run reading even in tone 2 at 44.3 / 36.1 uV at 2 MHz
       (development runs at tt of the deck at commit 7f51e33, window 40 to
       100 ns). The five-run figure of 15.4 / 5.1 uV was their sum.
     - The second-order content of tone 1 (2 f1 through the LO's second
       harmonic and its slow transients near DC) has the product's order
       in tone 1 and none in tone 2, and over a short window it cannot be
       told from a 2 MHz line.
     - Eight runs, tone 1 turned by k 45 degrees and tone 2 back by as
       much. A product then turns by its order in tone 1 less its order
       in tone 2, which is odd only for odd orders, so no even-order
       product is left beside 2 f1 - f2. With tone 2 off the same fit
       reads 0.25 / 0.65 uV at -40 dBm, 43 / 34 dB below the product
       (development runs at tt of the circuit at commit 7f51e33, window 70
       to 140 ns).
   * - The fit from 40 ns still saw the receiver settle. In the runs at
       -40 dBm the I fundamental rose from 28.7 mV (10 to 20 ns) to
       47.2 mV at 60 ns, and the product's envelope went from 25 uV
       through 65 uV to its steady 33 to 35 uV only from about 70 ns
       (development runs at tt of the circuit at commit 7f51e33, 150 ns
       long).
     - The LO starts with every phase high. The stack balance and the I/Q
       phase settle for about 60 ns after it, and the fundamentals' gain
       with them.
     - Fit from 70 to 140 ns. At -40 dBm the product moves by up to
       0.6 dB (I) and 0.1 dB (Q) among windows that start at 60 to 90 ns
       and end at 130 to 150 ns.
   * - At -34 dBm a tone the product read 381 / 361 uV (I / Q), 20.9 /
       20.5 dB above its -40 dBm reading for 6 dB of tone level, and moved
       by up to 1 dB with the window (development runs at tt of the
       circuit at commit 7f51e33, eight runs, 70 to 140 ns). Seven runs with tone 2 turned back by k / 7 of a
       turn read the same within 0.5 dB.
     - Terms above the third order already add to the product. The gain
       had fallen only 0.05 dB, so the fundamental alone does not show it.
     - Tones at -40 dBm. The product reads 4.25 / 3.97 uV at -46 dBm,
       11.63 / 11.61 uV at -43 dBm, 34.34 / 34.09 uV at -40 dBm and
       107.6 / 106.2 uV at -37 dBm. Over 6 dB it rises 18.15 / 18.68 dB
       from -46 to -40 dBm and 19.32 / 19.23 dB from -43 to -37 dBm
       (development runs at tt of the circuit at commit 7f51e33, eight
       runs, 70 to 140 ns). The bench at commit cbf9e76 prints 34.34 /
       34.09 uV and an IIP3 of -8.60 / -8.58 dBm. Open in part: Q's rise
       from -46 dBm is 0.68 dB over the cubic's, and the floor with tone 2
       off does not fall with the tone (0.46 / 1.22 uV at -46 dBm, only
       10 dB below Q's product there), so the pair at -46 and -40 dBm
       cannot settle the slope to 0.5 dB on Q, while from -43 dBm up the
       higher-order terms already add about 0.4 dB to the rise up to
       -40 dBm and 0.9 dB to the rise from there to -37 dBm.
   * - With reltol 1e-4 (development only; the project runs 1e-3) the
       product at -40 dBm read 29.2 / 41.3 uV (I / Q) and moved by up to
       2 dB with the window (eight development runs at tt of the circuit
       at commit 7f51e33, about 2,280 s of CPU).
     - At 1e-4 the time step follows the truncation error (median
       3.3 ps), so each run has its own time points (43,126 to 43,195) and
       the runs' numerical errors no longer cancel. At 1e-3 every run
       steps at the 7 ps ceiling on the same time points, and their
       errors cancel as the circuit's own content does.
     - Sized at 1e-3 with a 5 ps ceiling instead, again on the same time
       points in every run: 35.84 / 35.06 uV, an IIP3 0.18 / 0.12 dB lower
       than at 7 ps (development runs at tt of the circuit at commit
       7f51e33, 70 to 140 ns). The bench keeps the 7 ps ceiling.

15 Noise figure with the LO running
===================================

With the mixer nodes' source resistance that the model bench measures with
the LO running (107.5 ohm a node, design review DR-21) the noise bench
gives 15.3 dB at tt against at most 9 dB: 3.02 units of the source's noise
on the RF side and 29.87 on the IF side, of which the I stage's input pair
gives 22.6. Nine dB needs the IF side at 4.9 units, a sixth of what it is.
The IF side is the first stage's input noise voltage times the noise gain
1 + R_F / Z_s (about 12 with R_F 1.2 kohm a side), over the conversion
gain, so the attempts go at Z_s and at the first stage. Attempts 1 and 2
are development runs of the core with the LO running and its mixer nodes
held at vcm (the model bench's LO-running core deck, on the extracted core
of commit 7f51e33 with the NAND pull-ups' width edited in the extracted
netlist), read through the model's gain and noise with the tt parameters of
``blixer/parameters/tt.json`` and the run's core figures; the same runs of
the present buffers give 215 ohm between the I nodes, 15.25 mS of IF
current per volt at the pin and a model noise figure of 17.4 dB. Attempt 3
is the noise, rx and cmfb benches at tt on a copy of commit 7f51e33 with
the IF stage changed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause
   * - 1. Less make-before-break overlap: the LO buffers' NAND pull-ups at
       20 um instead of 10 um, so each gate pulse ends earlier.
     - At tt the gates cross at 0.48 V instead of 1.14 V and both
       neighbouring gates stand above 0.85 V for 14 ps a crossing instead
       of 61 ps; the resistance between the I nodes rises from 215 to
       304 ohm. The wanted sideband's source impedance falls from 205 to
       146 ohm (magnitude, differential), so the model's gain falls from
       24.68 to 22.78 dB and its noise figure rises from 17.4 to 22.0 dB.
       At ss_cold the core's conversion current falls from 9.75 to
       6.75 mS, since P_CS leaves saturation (rf_n's mean rises from 0.40
       to 0.60 V).
     - The overlap was only part of the low resistance, and without it the
       RF nodes' capacitance, commutated from I to Q at every edge, takes
       more of the wanted sideband's current; at ss_cold the upper quad
       needs the long pulses to carry the stack current.
   * - 2. No overlap above the switches' threshold: pull-ups at 40 um.
     - Gates cross at 0.38 V at tt and no two neighbouring gates stand
       above 0.75 V together for more than 1.7 ps; the resistance between
       the I nodes is still only 306 ohm. Model gain 22.32 dB, noise
       figure 22.5 dB; at ss_cold 5.93 mS, rf_n's mean at 0.89 V.
     - The commutated RF-node capacitance sets the source resistance once
       the overlap is gone: about 1.3 pF over rf_p and rf_n (P_CS's and
       N_CG's drains, eight switches and the drawn straps) gives
       1 / (f_LO x 1.3 pF), about 315 ohm. Halving it would need smaller
       switches and LNA devices, which the ss_cold headroom does not allow.
   * - 3. The first stage at twice the current: tail 320 uA, input pair
       480 um, loads and CM devices doubled, Miller capacitors doubled to
       keep the crossover.
     - Noise bench at tt: 12.77 dB (IF side 14.90 units, RF side 3.02),
       gain used 25.36 dB. rx at tt: supply 8.15 mW against at most
       7.5 mW. cmfb at tt: every loop at 68.4 deg or more.
     - The input pair's noise halves with twice its g_m, as expected; nine
       dB would need about six times the first stage's g_m, some 1.9 mW
       more, where the supply is already at 7.47 mW of 7.5.

None of the three is taken: the first two lose gain and the slow, cold
corner and do not lower the noise, and the third misses the supply limit
and still leaves 12.8 dB. With the present topology and supply budget the
noise figure stays out of reach; the noise bench's 15.3 dB is the best
figure of a design that meets every other row. What would reach it is a
change of plan rather than of sizes: RF nodes of far less capacitance,
which needs another way to give the upper quad its headroom at ss_cold.

16 I/Q balance window
=====================

rx took the I/Q phase from the reversed pair's 40 to 80 ns window, and a
refit of the same files moved it by 2.5 to 5.3 degrees for each 10 ns of
window start (design review, DR-17). A development deck runs rx's circuit
at 2.440 GHz for 400 ns a polarity, one reversed pair, and saves the nodes
of the candidate slow modes (``benches/dev/iq_window_tb.sp``, run by
``signoff sim benches/dev/dev.toml iq_window --corner CORNER``, 590 to
750 s of wall time a corner on one thread). Its script
``benches/dev/iq_window.py`` refits the pair over 40 ns windows, as long as
rx's, from every 10 ns of start, and fits the slow modes. The runs used the
deck as committed in f10220b, on the circuit of commit 83d60ec, which that
commit does not change, and the figures come from the script as committed
in 921b99d. The table gives the phase of Q against I and the gain
balance of I over Q.

======  ========  =======  ========  =======  ========  =======
Start   tt phase  tt bal.  ss phase  ss bal.  ff phase  ff bal.
(ns)    (deg)     (dB)     (deg)     (dB)     (deg)     (dB)
======  ========  =======  ========  =======  ========  =======
10      116.19    +7.759   128.76    +9.086   101.92    +6.356
20      113.11    +1.401   119.31    +2.091   103.19    +1.135
30      101.59    -0.409   105.31    -0.064   95.63     -0.148
40      94.20     -0.634   96.29     -0.461   91.47     -0.275
50      90.82     -0.450   91.83     -0.341   89.96     -0.165
60      89.67     -0.248   90.00     -0.148   89.67     -0.070
70      89.47     -0.117   89.47     -0.002   89.79     -0.020
80      89.53     -0.043   89.52     +0.087   89.94     -0.008
90      89.66     -0.004   89.76     +0.126   90.05     -0.011
100     89.80     +0.006   90.04     +0.133   90.09     -0.016
110     89.93     -0.003   90.28     +0.119   90.11     -0.016
120     89.97     -0.011   90.44     +0.095   90.07     -0.009
130     89.99     -0.011   90.49     +0.070   90.04     -0.003
140     90.00     -0.010   90.47     +0.049   90.00     -0.001
150     90.02     -0.010   90.43     +0.029   89.96     -0.004
160     90.02     -0.010   90.36     +0.008   89.94     -0.003
170     90.02     -0.008   90.27     -0.007   89.94     +0.001
180     90.01     -0.010   90.19     -0.012   89.96     +0.003
190     89.99     -0.012   90.12     -0.013   89.97     -0.003
200     89.98     -0.012   90.08     -0.011   89.99     -0.005
210     90.04     -0.003   90.05     -0.006   90.03     -0.002
220     90.12     -0.001   90.04     -0.002   90.05     +0.001
230     90.11     -0.006   90.02     -0.003   90.01     -0.003
240     90.03     -0.009   89.99     -0.006   89.96     -0.005
250     89.99     -0.004   89.99     -0.009   89.98     -0.004
260     90.03     -0.003   90.03     -0.009   90.02     -0.003
270     90.03     -0.005   90.07     -0.003   90.03     -0.006
280     90.02     -0.004   90.11     +0.007   90.03     -0.009
290     90.05     -0.006   90.12     +0.011   90.04     -0.010
300     90.09     -0.007   90.10     +0.008   90.04     -0.010
310     90.10     -0.005   90.06     +0.006   90.04     -0.007
320     90.08     +0.000   90.04     +0.007   90.04     -0.001
330     90.04     +0.003   90.03     +0.007   90.07     -0.001
340     90.02     +0.003   90.03     +0.007   90.06     -0.004
350     90.02     -0.001   90.03     +0.007   90.07     -0.004
360     90.03     -0.007   90.04     +0.011   90.10     -0.001
======  ========  =======  ========  =======  ========  =======

The phase settles to 90.0 to 90.1 degrees and the balance to within
0.01 dB at every corner, after a swing of 4 to 6 degrees at 40 ns. From
about 200 ns on, the 40 ns windows scatter by 0.1 degree about the
settled phase, with no further trend.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The I/Q phase from 40 to 80 ns reads 94.2, 96.3 and 91.5 degrees at
       tt, ss_cold and ff_hot, and the balance -0.63, -0.46 and -0.28 dB,
       where the settled figures are 90.0 to 90.1 degrees and under
       0.01 dB.
     - The bench starts from a DC operating point with all four LO phases
       high, so once the LO runs the mixer nets' mean is off its running
       value (by 10, -1.5 and 14 mV at tt, ss_cold and ff_hot, 10 ns
       after the start), and the stack balance settles again. Its closed-loop pair is the slowest mode: 48.9 ns at tt
       (ringing at 3.9 MHz), 62.5 ns at ss_cold (1.3 to 2.2 MHz) and
       39.2 ns at ff_hot (4.9 MHz), from a matrix pencil of its
       integrator node over 20 to 330 ns. While it settles, vb_p moves by
       1 to 3 mV, which changes the conversion gain and phase. That change
       multiplies the tone, so it reverses with the tone's sign and does
       not cancel in the pair. From 80 to 250 ns the integrator's settling
       times the tone explains 76 and 79% of the I and Q tail at tt, 84
       and 24% at ss_cold (vb_p's, 95 and 53%) and 72 and 17% at ff_hot.
       The DAC tail nodes explain under 1%, and the loop's own part that
       reverses with the tone is 6 uV at most, so the tone does not drive
       the loop. The rest of the tail, the tone's own start through the
       IF stages, decays with 9 to 13 ns (fits from 20 to 120 ns).
     - rx's run at the middle channel goes on to 340 ns, and its post
       fits the I/Q phase and gain balance over 320 to 340 ns, 5.1 time
       constants at ss_cold. It prints the movement from a window that
       starts 10 ns earlier (``iq_phase_shift_deg``,
       ``iq_balance_shift_db``), the gains of the same window and the
       stack balance's time constant from its integrator in the same run
       (``stack_tau_ns``, ``iq_start_taus``). The other channels still
       run 80 ns, and every channel's gain, match and power figures keep
       the 40 to 80 ns window.
   * - The gain rows read the same unsettled window. At 2.440 GHz the 40
       to 80 ns window gives Q 0.52, 0.35 and 0.28 dB above its settled
       value at tt, ss_cold and ff_hot, I 0.10 and 0.12 dB below at tt
       and ss_cold and 0.02 dB above at ff_hot, and S11 0.02 to 0.11 dB
       low (table below).
     - The same settling of the stack balance.
     - Open. The lower of I and Q in the gain window lies under both
       settled gains at tt and ss_cold and 0.02 dB above them at ff_hot,
       so the rows' worst case at this channel is within 0.02 dB or on
       the safe side. The channels at 2.400 and
       2.4835 GHz were not run long. A start closer to the running
       operating point would settle every channel within the gain window
       at no cost in run time, but it changes the bench surroundings that
       main and noise share, and was not tried.

The model's gain against the transistors (section 13) was compared with
the gain window's 25.10 and 25.73 dB at tt. The settled gains of the same
circuit are 25.20 and 25.21 dB, so the model's 24.69 and 24.62 dB are 0.51
and 0.59 dB under, and the 0.63 dB of Q above I that section 13 puts down
to the mixer's coupling of the branches is the window's. Section 13's
check, a window start moved from 30 to 60 ns, stayed inside the settling.
The model bench's own transistor run still stops at 80 ns and reads the
gain window.

The next table compares the gain window with the settled window of the
development runs.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gain I, 40-80 ns
     - Gain I, 320-340 ns
     - Gain Q, 40-80 ns
     - Gain Q, 320-340 ns
     - S11, 40-80 ns
     - S11, 320-340 ns
   * - tt
     - 25.10 dB
     - 25.20 dB
     - 25.73 dB
     - 25.21 dB
     - -13.80 dB
     - -13.69 dB
   * - ss_cold
     - 20.76 dB
     - 20.87 dB
     - 21.22 dB
     - 20.87 dB
     - -17.25 dB
     - -17.23 dB
   * - ff_hot
     - 25.61 dB
     - 25.60 dB
     - 25.89 dB
     - 25.61 dB
     - -11.27 dB
     - -11.24 dB

The rx bench with the longer middle channel (``signoff sim
signoff/blixer.toml rx --corner CORNER --at frf=2.44e9``, commit 921b99d)
printed the figures in the next table. Each run took about 510 to 545 s
of CPU, where an 80 ns channel took 120 s at the same time, and its gain,
S11 and supply figures are those of the gain window, as before.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - I/Q phase, 320 to 340 ns (``iq_phase_deg``)
     - 90.10 deg
     - 90.06 deg
     - 90.00 deg
   * - Gain balance, I over Q (``iq_gain_balance_db``)
     - -0.006 dB
     - +0.005 dB
     - -0.007 dB
   * - Phase movement, window from 310 ns (``iq_phase_shift_deg``)
     - 0.005 deg
     - 0.017 deg
     - 0.036 deg
   * - Balance movement (``iq_balance_shift_db``)
     - 0.004 dB
     - 0.002 dB
     - 0.003 dB
   * - Gain I and Q, 320 to 340 ns
     - 25.20 / 25.21 dB
     - 20.87 / 20.87 dB
     - 25.60 / 25.60 dB
   * - Stack balance time constant (``stack_tau_ns``)
     - 48.9 ns
     - 62.3 ns
     - 39.2 ns
   * - Window start in time constants (``iq_start_taus``)
     - 6.5
     - 5.1
     - 8.2

The movement is a check on the window and not a proof on its own: a ring
can pass through a turning point, and the 40 ns windows from 70 and 80 ns
at tt moved by 0.06 degree while both were 0.5 degree off. The window's
start in time constants is therefore printed beside it.

17 Settling of the search
=========================

The settled development bench (``make settled``) holds each of main's
read trial codes on the whole receiver for five clock periods, as main
holds them during the search (mute on, half step on, comparator clocked,
main's stand-in offsets), and reads the comparator input at each
segment's last strobe. Its runs used main's runs at tt, ss_cold and ff_hot
of commit 94893b5 and that commit's circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first settled runs stopped on their own check: the IF pins'
       10 ns mean before the last strobe of a segment differed from the
       one a period earlier by 0.52 mV at tt and 0.79 mV at ff_hot.
     - Each strobe's kickback reaches the IF pins, and its size follows
       the decision, which flips from strobe to strobe when the input
       is near zero; a 10 ns window holds part of that ripple.
     - The bench reads the IF pins' mean over whole clock periods, each
       holding one strobe and its recovery; between the last two periods
       of a segment they then move by 0.06 step at tt and 0.09 step at
       ff_hot.
   * - main's bit-0 strobe read 0.33 step (tt) and 0.36 step (ff_hot)
       below its code's settled value, where the strobes of bits 4 to 1
       read within 0.12 step.
     - Bit 0's trial was read half a period after it was applied; the
       comparator input follows the IF pins through its two RC sections
       and still carries the last strobe's kickback (design review,
       LR-1).
     - Bit 0's trial is held one period longer, like those of bits 3 to
       1, and ready comes one period after the mute's release instead of
       two, so ready stays at the 15th falling edge (882.3 ns in main).
       main of commit cd59448: every read strobe within 0.12 step of its
       settled value at tt and ff_hot, bit 0's within 0.06 step; bias
       currents within 0.21, 0.33 and 0.32% of final at ready; residuals
       +0.82 / +0.21, +2.42 / +0.54 and -0.65 / -0.13 mV (I / Q) at tt,
       ss_cold and ff_hot.
   * - At ss_cold the first read strobe (375 ns) reads 1.07 step above
       its code's settled value, and the next three 0.65, 0.49 and
       0.40 step above theirs.
     - The IF's response to the offset is still moving when the search
       starts: in the settled run the IF pins' period means fall from
       13.5 to 8.2 mV between 280 and 500 ns after enable, about 0.3 step
       a period, with the stack still settling (P_CS reaches 2% of its
       final current 467 ns after enable at ss_cold).
     - Open (pending ``stack-settling`` and ``slow-if-mode``): the
       decisions stay right here because the stand-in offset is large,
       but an offset near a decision threshold would be misread.
   * - With the model refreshed on the circuit of the corner-crossings
       changes (make model-records run of commit f0734ab), the logic
       bench failed 99 of 100 cases: bit 3's eight-step trial was
       0.449 mV short of settled at its strobe, against a quarter step of
       0.438 mV.
     - The mixer nodes' lower source resistance with vcm from the N_CG
       copy (84.4 against 107.5 ohm a node) raises the IF stages' noise
       gain and slows their settling: the model's time constant rose from
       21.5 to 27.3 ns, and 93.75 ns of hold then leaves 3.2% of eight
       steps. On transistors main reads that strobe within 0.16 step at
       tt and 0.31 step at ss_cold.
     - Open: the refresh is not committed, since the logic bench gates
       CI, and the search's settling is to be mended first (pending
       ``model-records`` and ``slow-if-mode``).

18 Planted fault: C_F at a quarter
==================================

The specification's fault with the IF stages' C_F at a quarter of its
value is meant to fail the phase margin row. It is planted as a patch on a
copy (``tests/faults/if_cap_quarter.patch``) and is not caught; the design
is not changed to catch it. The table gives each attempt at a bench that
would see it, all cmfb runs on patched copies.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause
   * - 1. cmfb as built, its differential stand-in for the running mixer
       1.64 kohm a stage (commit 0bb332d).
     - Worst margin 64.9, 66.7 and 61.0 deg at tt, ss_cold and ff_hot,
       against 66.6, 65.6 and 65.4 deg with C_F as drawn.
     - Each loop crosses below the feedback zero that C_F sets with R_F
       (66 MHz); only the differential loops see C_F at all.
   * - 2. The stand-in set to the resistance that the model bench measures
       with the LO running, 215 ohm between the nodes (tt, development
       copy of commit 7f51e33).
     - 67.6 deg with the fault, 66.6 deg without; the differential loop
       crosses at 7.8 MHz with 104.7 deg.
     - The lower source resistance lowers the differential loop's gain
       and crossover, further below C_F's zero, where C_F's 10 kohm lies
       far above R_F's 1.2 kohm.
   * - 3. The same stand-in at ss_cold and ff_hot (development copy of
       commit 83d60ec).
     - Worst 66.7 deg with the fault, 65.4 deg without; the worst loop is
       an output common-mode loop, which C_F does not reach.
     - As attempt 2.

The fault stays listed as not caught on the pending list (design review,
DR-22): in this design C_F sets the IF bandwidth, not a loop's stability,
and no row of the specification bounds the IF bandwidth.

19 Corner crossings
===================

The corner crossings run of commit 7f51e33 (the corner crossings record)
missed the gain at ss, 1.08 V, -40 C with best-case passives (ss_cold_bcs)
and at ff, 1.08 V, 85 C with best-case passives (ff_hot_low). Figures
marked "development" come from ``signoff sim`` runs of the development
benches of ``benches/dev/cross.toml`` (headroom: the rx circuit with the LO
running and no tone, averaged over 30 to 60 ns; vcm: the bias block alone
at its operating point; settle: the cmfb circuit waking from enable), or
of rx and cmfb on development copies of the blocks. The final figures
are in the corner crossings record, from the make crossings run of
commit d26dcb5.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ss_cold_bcs the gain was 9.32 dB (I) and 9.86 dB (Q) at
       2.44 GHz, with the mixer common mode at 0.361 V, the upper quad
       dropping 0.62 V, P_CS 78 mV out of saturation and a stack surplus
       of -456 uA (rx at ss_cold_bcs on commit d233dd6, the circuit of
       commit 7f51e33).
     - The constant-gm unit current goes as 1/R squared, so with rppd 10%
       low it is 9.40 uA against 6.73 uA at ss_cold, and N_CG draws
       1.59 mA against 1.18 mA (headroom, development). The vcm
       circuit's lower-switch replica (0.6 x 0.13 um at about 19 uA, gate
       at vdd, source at 0.265 V) then left its linear region, with
       0.209 V across it against 0.078 V at ss_cold, and vcm rose to
       0.474 V. The stack balance drove P_CS to its limit to lift the
       mixer nets to it, the IF stages held their outputs at 0.50 V and
       fed the surplus in through R_F, and the upper quad, with 0.174 V
       of gate overdrive, could not carry the stack current.
     - vcm is now the drain of the half finger of N_CG, held by its
       follower, with no switch replica. With vcm forced on a
       development copy, rx at ss_cold_bcs gave 23.0, 22.8, 21.9 and
       20.1 dB (I, 2.40 GHz) at 0.22, 0.25, 0.28 and 0.31 V, and at
       ss_cold 22.3, 23.3 and 22.8 dB at 0.18, 0.26 and 0.29 V against
       20.65 dB at 0.326 V. At 1.08 V the upper quad's gate drive limits
       the gain, not N_CG's saturation, and N_CG 30 to 40 mV into triode
       costs little. At tt the gain was 24.6, 24.9 and 25.1 dB at 0.28,
       0.31 and 0.35 V. The new vcm is 0.289, 0.224 and 0.362 V at tt,
       ss_cold and ff_hot and 0.248 V at ss_cold_bcs (vcm, development);
       rx at ss_cold_bcs gives 22.87 dB (I) and 23.27 dB (Q).
   * - At ff_hot_low the gain was 19.84 dB (I) and 19.97 dB (Q), with
       N_CG 27 mV out of saturation and the upper quad dropping 0.38 V.
     - The same replica put vcm at 0.449 V (0.133 V across the switch
       replica against 0.061 V at ff_hot) while N_CG draws 2.54 mA.
     - The same fix. Forced vcm gave 23.1 dB at 0.36 V and 21.0 dB at
       0.40 V (development); the new vcm is 0.347 V and rx gives
       23.53 dB (I) and 24.07 dB (Q).
   * - The vcm replica's mismatch was 103 mV sigma at ss_cold, 0.25 to
       0.63 V over 30 samples (vcm, development, circuit of commit
       d233dd6). One ss_cold draw of an earlier run had put vcm at
       0.72 V.
     - The switch replica worked near the edge of its linear region, the
       diode was 0.5 x 0.13 um and the 2 x 0.13 um follower carried only
       the half finger's current less the switch replica's.
     - The switch replica and its 20 uA feed are removed. The follower
       is 8 x 0.52 um and carries the whole half finger's current, and
       the diode is 1 x 0.52 um. Over 30 samples vcm has a sigma of 15.7 mV
       at ss_cold_bcs and 14.8 and 15.0 mV at ss_cold and tt (vcm,
       development, commit a2f6995); the offset bench's 20 samples give
       10.9 to 11.5 mV at the sign-off corners. About half of it is the
       replica's own (7.7 to 8.0 mV once the bias core's unit current is
       regressed out); the rest follows the unit current, whose own
       sigma is 11 to 16%, and which moves N_CG's current the same way.
       Four sigma keeps vcm at ss_cold_bcs within 0.18 to 0.31 V, where
       forced vcm gave 20.1 dB or more.
   * - The offset bench held the mixer nets' common point at 0.35 V at
       every corner and sample, where it is meant to sit at vcm.
     - After the first operating point, ``$&common`` read the net named
       common, held at 0.35 V by the point's own source, rather than the
       stored value.
     - The value is stored under a name that no net has, and the bench
       prints vcm for each sample (vcm_v). Earlier offset rows were taken
       with the common point 24 mV from vcm at ss_cold and 124 mV at
       ss_cold_bcs.
   * - With the new vcm and the 3-unit feed the stack balance's sink
       idled at 0.8 uA at ss, 1.32 V, -40 C (ss_cold_high) and at
       13.3 uA at ff_hot_low (headroom, development), near the two ends
       of its range.
     - The feed scales with the unit current, while P_CS needs 3.1 to 3.9
       units over the seven corners, depending on its drain voltage and
       temperature. The sink's top is set by x, which stays under the
       tail node t (vcm plus the input devices' source-gate voltage),
       about 23 uA at ff_hot with vcm at 0.36 V.
     - Taken: a source into vb_p, a PMOS copy of the reference side's
       current (0 to 20 uA, 10 uA at balance), beside the sink, about a
       3.5-unit feed, with the input devices 4 um wide instead of 10 um
       to lift t. Every nominal loop has 66.4 deg or more at the seven
       corners and the stack balance 13.4 to 18.9 dB at DC (cmfb,
       development copy). Tried before: a 2-unit feed (no stack-balance
       crossing at ff_hot and ff_hot_low, -4.6 dB at DC), a 2-unit feed
       with 6 kohm under the sink and 4.8 pF (59.5 deg at
       ss_cold_high), and a 2.5-unit feed with the narrow input devices
       (both ss_cold_high mismatch samples in the entry below, and no
       stack-balance crossing in ff_hot_low sample 2).
   * - In cmfb's mismatch samples an operating point is found with one
       IF stage's inputs near vdd, its first stage off and its outputs
       high: both ss_cold_high samples with the 2.5-unit feed (mixer nets'
       mean 0.41 V above vcm), and sample 1 of ss_cold_bcs, muted, in the
       make crossings run of commit d26dcb5 (0.28 V above vcm, no
       crossing on the Q stage's two loops).
     - A second DC solution: the stage's outputs hold its inputs up
       through R_F while P_CS still feeds the nets. Waking from enable,
       both ss_cold_high samples reached the normal state, 2 to 3 mV above
       vcm (settle, development, 2.5-unit feed). Nodesets on the mixer
       nets and the stages' nodes, and source stepping, did not move
       cmfb's operating point.
     - The source into vb_p removed it at ss_cold_high (16.2 and 5.6 dB
       of stack-balance gain at DC in the two samples, development) but
       not in ss_cold_bcs sample 1, muted. From enable, muted, both
       ss_cold_bcs samples of the settle bench woke into the normal
       state, 2.6 to 2.9 mV above vcm (development, commit ec5619c; its
       deck is not cmfb's, so its draws need not be the same). Three
       further sizes on development copies: a source of twice the size
       about a 4.5-unit feed, and of 1.5 times about a 4-unit feed,
       removed the second solution but left the stack balance -4.3 to
       3.3 dB at DC at ss_cold_bcs and ss_cold_high; 1.5 times about the
       3.5-unit feed found it in ss_cold_bcs sample 1 muted and unmuted
       and left ff_hot_low without a stack-balance crossing. None is
       taken. Open, listed on the pending list.
   * - Offset sample 1 at ss_cold_bcs stopped on a negative I step
       (-0.224 mV) in the run of commit 7f51e33.
     - The I stage rested at a rail with vcm at 0.474 V. The comparator
       itself was checked at this crossing (comparator development bench,
       20 samples): offset sigma 0.99 mV, largest 2.35 mV, every decision
       resolved within 9.1 ns with its inputs at 0.30 V, and 0.86 mV,
       2.15 mV and 13.1 ns at 0.50 V, so its weak tail is not the cause.
     - Met with the new vcm: residual 1.11 mV at ss_cold_bcs, worst of
       the nominal run and two samples, which printed vcm at 0.235 and
       0.256 V.
   * - The wake of the stack after enable moved: P_CS within 2% 170, 202
       and 160 ns after enable at tt, ss_cold and ff_hot, 0.92%, 6.6%
       and 0.62% off at the 187 ns wait (settle, development, commit
       e3f9825), against 178, 467 and 132 ns and 1.08%, 5.0% and 1.04%.
     - Not analysed; the feed, the sink's idle point and the source all
       changed. At ss_cold P_CS is within 2% 15 ns after the wait.
     - Open, on the pending list (stack-settling).

20 The mute's release moved the IF offset
=========================================

The whole analog top with the kit's mismatch drawn and the LO running,
woken from enable and calibrated by the shipped logic, left 5.3 to 38 mV
after ready in three samples at tt, where the offset bench's worst of 20
was 2.71 mV. The offset bench holds every LO phase low and stands in for
the running mixer with 84.4 ohm a node, and main calibrates stand-in
offsets without mismatch, so neither could see it. The lo_offset bench
(the LO-running offset record) now reads, for each mismatch sample, the
IF offset at code 10000 muted and unmuted with the LO running, and the
DAC's step with the LO running. Figures marked "development" come from
that bench on the schematic core, four samples at tt, and from the mute
development bench (``benches/dev/mute_tb.sp``: a -50 dBm tone, no
mismatch, schematic core, tt).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The IF offset moved by +10.2 / +5.4, -17.2 / +6.7, -10.1 / -7.0
       and +2.5 / -9.1 mV (I / Q) at the mute's release in four samples
       (development, commit 71f50f6), so the search trimmed an offset
       that was gone in receive.
     - The mute's bridge, a switched 21 pF across rf_p and rf_n, sixteen
       times the RF nodes' own capacitance. The LO commutates the RF
       nodes: at each phase change each node is recharged from one IF
       node's voltage to the next, so a capacitance on them is a
       switched capacitor between the IF virtual grounds. With mismatch
       the voltage that a node holds differs from phase to phase (the
       switches' on-resistance times the stack current, the stages'
       input offsets), and the bridge turned that into a differential IF
       current while muted.
     - Attempt 1: the bridge is removed and the mute is the pad shunt
       alone (commit 3e5ad2d); nothing but the stack devices and the
       switches joins the RF nodes. The same bench moved by at most
       0.92 mV over four samples (development). The mute's depth fell
       from 38.3 to 39.5 dB to 13.0 to 17.0 dB at the IF (development).
   * - Attempt 2, a shunt at P_CS's gate beside the pad's (21 pF to a
       120 um switch), to win back depth on the CS path.
     - It gave 21.4 to 30.1 dB and moved the offset by at most 0.92 mV
       over four samples (development), as without it; but the 21 pF
       loads the P_CS gate RC inside the stack-balance loop while muted,
       and P_CS was 7.0% off one period after the release (development),
       against 0.20% without it.
     - Not taken.
   * - With the bridge removed, the release still moves the offset: at tt
       by -0.93 to +0.24 step on I (mean -0.25, sigma 0.33 step) and
       -0.54 to +0.48 step on Q over 20 samples, 5 and 2 of them beyond
       half a step (the make lo-offset run of commit 3e5ad2d); at ss_cold
       and ff_hot by up to 1.14 and 1.16 step, 8 and 12 of 40 branches
       beyond half a step (the LO-running offset record).
     - The pad shunt takes the pad from the port's 50 ohm to about 4 ohm
       at the LO's frequency. N_CG, with gm Rs near 1, is a weak
       cascode, so rf_p's output resistance at the LO's harmonics about
       halves, and P_CS's gate, behind 5.3 pF from the pad, changes its
       feedback through Cgd on rf_n; both change the commutated RF nodes'
       admittance (design review, MR-3).
     - Open after two attempts; see attempt 3.
   * - Attempt 3, the IF stages' own offset made smaller (XMC1 8 / 2 um
       from 4 / 1 um with its diode alike, XML1 and its mirror 21 / 2.8 um
       from 15 / 2 um), to test whether the move is the stages' offset
       seen at a source resistance that the mute changes. A 1 mV offset
       at both stages' inputs moved the release's shift by 2.6% (I) and
       7.3% (Q) of the offset that it made (development, schematic core,
       no mismatch, commit e7b2b39).
     - The offset bench's uncalibrated sigma at tt fell from 8.13 / 5.71
       to 5.58 / 4.31 mV (development), but over samples 1 to 4 at tt the
       move stayed at -1.39 / +1.13, -0.39 / -1.05, +0.08 / +0.33 and
       +0.26 / -0.26 mV against -1.52 / +1.06, -0.52 / -1.11, +0.10 /
       +0.36 and +0.46 / -0.14 mV (lo_offset, development), and the output
       CM loop's margin fell to 50.6 deg at tt and 48.1 deg at ff_hot, with
       no crossing on one loop at ss_cold (cmfb, development). With its
       mixer nodes held at vcm, the core alone moves the branches' DC
       current at the release by 0.63 / 0.60 mV sigma at the IF over
       eight draws (development runs of the model bench's core_mute decks
       at tt, bias with the earlier DAC reference resistor), as much as the
       full circuit's 0.63 / 0.55 mV, so the
       move is the core's own mismatch seen through the pad's changed
       impedance, and the stages' part (0.39 mV there) is the smaller.
     - Not taken. Out of reach in this plan: any mute that blocks an
       in-band signal at the pad changes the pad's impedance at the LO's
       frequency, and a cascode that would isolate the RF nodes from it
       has no headroom in the 1.2 V stack. The model adds the move to its
       calibration residual (pending ``lo-mute-shift``).
   * - At ff_hot two of 40 branches' offset with the LO running lies
       beyond the search's 15.5 steps (16.85 and 15.64 steps), and the
       worst sample, calibrated by the shipped logic, ends with Q at code
       0 and +5.39 mV after ready (the LO-running offset record).
     - The offset with the LO running spreads with a sigma of up to
       16.5 mV (Q, ff_hot), more than the offset bench's DC search sees
       with the LO held low (worst uncalibrated offset 13.65 mV there),
       while the range holds 15.5 steps of about 1.9 mV.
     - Attempt 1: the DAC reference resistors 154 to 143 kohm, so the
       step and the reach grow by 7.7% (commit e206b21); the offset
       bench's worst residual is 4.15 mV (clean-clone run of commit
       2342f71). The bench now reads the step 120 to 140 ns after the
       change, where it read 50 to 70 ns. With the LO running the muted
       offset reaches 13.99, 11.19 and 15.85 steps, one branch of 120
       still beyond the range (ff_hot, sample 11, Q), and the shift
       reaches 0.85, 1.07 and 1.07 step (the make lo-offset run of commit
       e206b21). One ss_cold sample (14) moved by under 0.01 mV on both
       branches; run again with the pad saved, the mute took the pad's
       LO ripple from 0.32 to 0.06 mV rms, so that sample was muted.
       Calibrated by the shipped logic, ff_hot's worst sample ends with Q
       at code 0 and +3.01 mV after ready, within 5 mV (the make
       lo-residual run of commit 58c991e). Open (pending
       ``lo-offset-range`` and ``trim-range``).

21 Model bench and lo_residual
==============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench's transistor rx run and LO-buffer draws, and the
       lo_residual copy of main, ran at 1.2 V at ss_cold and ff_hot, so
       the model's LO pulse-width sigma there and the lo_residual
       figures of commit 681873f at those corners were at the wrong
       supply.
     - The command benches copy a bench deck after the corner's header,
       and the deck's own ``.param vdd=1.2`` came last; ngspice takes the
       last ``.param`` of a name. The gain row is judged at tt, where it
       changed nothing.
     - The header's ``.param`` lines follow the bench's (commit 0fcb4ff),
       as signoff does for a deck bench; a test checks the order.
   * - With the trim step 7.7% larger, the model's gain fell from 0.04 to
       0.45 dB under the transistors at tt (signoff sim of the model bench,
       commit 58c991e), while rx, main and the core with the LO running
       did not move.
     - The model bench's held-phase run (rf_blocks) finds N_CG and P_CS
       at 1.66 and 1.53 mA where it found 1.74 and 1.66 mA; with the DAC
       reference resistor swept, its operating point jumps between 600 and
       590 um, so the run lands on one of two solutions (development runs
       of that deck, ngspice reporting dynamic gmin stepping).
     - Open (pending ``model-rf-op``).
