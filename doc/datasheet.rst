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
StrongARM comparator sees zero, with the LO running and the RF muted
through capacitors alone. Ready then rises, within 1 us of enable.

The block diagram below shows the signal path and the calibration loop.

::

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
     - four-phase 25% LO, 0 to vdd, 2 MHz below the channel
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

Section 3 is written from the clean-clone sign-off run of this revision.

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
   * - 13
     - bit 0 decided half a period after its trial; mute released, half
       step off, comparator clock stopped
   * - 15
     - ready rises, 875 to 937.5 ns after enable's last rise

A comparator decision of 1 means the positive IF pin is higher and clears
the bit under trial; a 1 on a trim bit raises the positive side. Enable
low at any time restarts the sequence from edge 1.

6 Typical curves
================

Section 6 is drawn from the clean-clone sign-off run of this revision.

7 Rows not yet met
==================

Section 7 lists the rows of the pending list at the clean-clone sign-off
run of this revision.
