Sense comparator and bias
=========================

1 Design
--------

lcm_comp is the uncompensated two-stage comparator. M1 and M2 are the NMOS
pair, M3 (diode) and M4 the PMOS mirror, M5 the tail, M6 the PMOS
common-source stage driven from the first-stage output X, and M7 its sink.
BL drives M2 (INP) and BLB drives M1 (INN), so OUT is high when BL is above
BLB. lcm_bias holds the diode M8, which takes IBIAS through an NMOS switch and
drives the VBN line to the M5 and M7 gates of all 16 columns.

Each side of the pair is 16 equal units (W/L 0.25/0.55 um) whose gates all sit
on the bitline. Every unit has its own series NMOS switch (0.25/0.13 um) in
its drain. Groups A (4 units), B (3) and C (1) have switched gates E1x on the
M1 side and E2x on the M2 side, and the other 8 units have their switch gates
tied to VDD. The bitline load therefore does not depend on the code, and the
switches cost no tail headroom.

During the low phase a transmission gate (BAL, BALB) ties X to the diode node
D, so every read starts from balance. PDN low turns on a small PMOS that pulls
X to VDD and holds M6 off.

The following table lists the devices.

========  ==================  =========  ======================================
Device    Size (um)           Current    Set by
========  ==================  =========  ======================================
M1, M2    16 x 0.25/0.55      10 uA      offset area, CMR at both ends
switches  0.25/0.13 a unit    0.6 uA     unit width, drop below 1 mV
M3, M4    6/0.3               10 uA      VDS1 at fs_hot with inputs at 0.8 V
M5        4 x 1.1/0.5         20 uA      VDS5(sat) at ss_cold, wake time
M6        2 x 3/0.3           10 uA      S6/S4 = 2 S7/S5 = 1
M7        2 x 1.1/0.5         10 uA      output slew into the sense gate
M8        2 x 1.1/0.5         10 uA      IBIAS = 10 uA, 5 uA a bias unit
BAL gate  1/0.13 N and P      none       balance within 5 ns at ss_cold
PDN PMOS  0.3/0.13            none       holds X only
========  ==================  =========  ======================================

2 Kit figures
-------------

The square-law figures below come from benches/kit.sp and
scripts/kitparams.tcl, run by hand at three corners (kit deck, schematic). The
threshold and K' are fitted to sqrt(Id) against VGS at VDS = 0.6 V between 30
and 70 % of its largest value over a 0 to 1 V sweep, which is why the
thresholds read lower than a constant-current threshold. Lambda is taken with
a gate drive of 0.6 V over drain voltages from 0.5 to 1 V.

==========  =========================  =========  ============  ============
Corner      Device                     Vth (V)    K' (uA/V2)    Lambda (1/V)
==========  =========================  =========  ============  ============
tt          NMOS 0.25/0.55 (pair)      0.256      237           0.25
tt          NMOS 1.1/0.5 (bias)        0.271      243           0.26
tt          PMOS 6/0.3 (mirror)        -0.357     62            0.16
ss_cold     NMOS 0.25/0.55             0.372      286           0.30
ss_cold     NMOS 1.1/0.5               0.367      304           0.33
ss_cold     PMOS 6/0.3                 -0.438     74            0.21
fs_hot      NMOS 0.25/0.55             0.131      148           0.24
fs_hot      NMOS 1.1/0.5               0.158      148           0.23
fs_hot      PMOS 6/0.3                 -0.304     46            0.14
==========  =========================  =========  ============  ============

The threshold mismatch coefficients are the kit's own, the same at every
corner: 3.9 mV um for lv NMOS and 2.2 mV um for lv PMOS, with 0.5 % and
0.33 % um of current-factor mismatch.

3 Sizing
--------

The steps follow the course notes "Comparator" (translated title), section
"Design of a comparator with NMOS inputs", in their order.

1. Sink current. The output drives one sg13g2_nand2_1 input and 5 fF of wire,
   about 12 fF with the M6 and M7 drains. 10 uA slews this at 0.8 V/ns, so
   half a swing takes about 0.6 ns, inside the 1.1 ns allowed for 100 mV.
2. M6 and M7. M7 is two bias units (1.1/0.5), in moderate inversion, so that
   the M7 to M8 ratio holds to a few percent. Bias units in weak inversion
   (4/1) were tried first and drifted by up to 14 % through DIBL.
3. Gain. With gm/Id near 15 /V and the lambdas of section 2 the second stage
   gives about 35 and the first stage about 30 (measured 31 at ff_hot), so
   0.1 mV of input moves the output by tens of millivolts and the DC sweeps
   resolve the trip point to 0.1 mV.
4. Tail current. 20 uA (four bias units) leaves 10 uA a side, and the
   comparator draws 20 + 10 uA nominal, 27 to 34 uA over the corners with
   channel-length modulation, inside the 35 uA budget.
5. M1. Gain does not set the pair, offset and the common-mode range do. 16
   units of 0.25/0.55 um give 2.2 um2 a side, so the pair alone has
   sqrt(2) x 3.9 / sqrt(2.2) = 3.7 mV of offset sigma. The input capacitance
   measured by hand (AC at balance) is 16 to 17 fF, against 28 fF budgeted.
6. M5 and the low end. At ss_cold VGS1 is 0.50 V with the body effect, so at
   0.7 V the tail sits near 0.2 V and M5, with VBN at 0.48 V and Vth at
   0.37 V, stays in saturation. The measured low end at ss_cold is 0.53 V.
7. M3 and the high end. At fs_hot with both inputs at 0.8 V, VGS1 is 0.34 V
   and VSG3 must leave VDS1 above 4kT/q = 137 mV. M3 at 6/0.3 gives VSG3 of
   about 0.49 V and VDS1 = 0.17 V. M3 and M4 add sqrt(2) x 2.2 / sqrt(1.8) =
   2.3 mV times gm3/gm1 (about 0.6) to the offset, about 4 mV in all.
8. M6 from the offset rule. S7/S5 = 2/4, so S6/S4 = 2 S7/S5 = 1 and M6 is
   two halves of M4. The measured systematic offset is below 0.2 mV.
9. M8. Two bias units carry IBIAS = 10 uA. The PDSN switch is 8/0.13 um
   because its VGS is only VDD - VBN, about 0.6 V at ss_cold.

4 Skew units
------------

The threshold of code k comes from the width ratio of the two sides at equal
current. It follows the absolute temperature closely, and the ratio between
ss_cold and fs_hot stayed at 1.7 for every pair geometry tried (0.22/0.5 to
0.15/1.2), so the code-3 ratio was centred on the corner spread. The group
sizes give side ratios of 16/12, 16/9 and 16/8.

The table gives the thresholds as the mean of 10 mismatch seeds (bench comp,
schematic), polarity 0 and 1 in turn.

==========  ==============  ==============  ==============
Corner      Code 1 (mV)     Code 2 (mV)     Code 3 (mV)
==========  ==============  ==============  ==============
tt          19.7, 20.5      40.8, 42.3      51.0, 52.1
ss_cold     17.1, 17.7      35.3, 36.6      44.2, 45.0
ff_hot      25.5, 26.3      52.9, 54.5      65.9, 67.1
sf_hot      28.9, 29.5      58.7, 59.9      72.5, 73.3
fs_hot      31.1, 31.4      62.1, 63.1      76.1, 76.9
==========  ==============  ==============  ==============

Code 3 stays inside 40 to 80 mV with about 4 mV to spare at each end. A side
ratio of 16/7 gave 88 mV at fs_hot, and 16/8 is the nearest step below it.

5 Offset, speed and common-mode range
-------------------------------------

The following table lists the figures of bench comp (schematic, 10 seeds
for the offset) and bench cmr (schematic, nominal).

==========  ============  ===========  ===========  ===========  ===========
Corner      Offset sigma  cmr_low_v    cmr_high_v   20 mV step   100 mV step
==========  ============  ===========  ===========  ===========  ===========
tt          5.11 mV       0.47 V       0.95 V       0.69 ns      0.38 ns
ss_cold     5.09 mV       0.53 V       0.95 V       0.84 ns      0.46 ns
ff_hot      5.22 mV       0.40 V       0.95 V       0.79 ns      0.48 ns
sf_hot      5.28 mV       0.50 V       0.94 V       0.38 ns      0.30 ns
fs_hot      5.33 mV       0.46 V       0.91 V       0.61 ns      0.39 ns
==========  ============  ===========  ===========  ===========  ===========

The step times run from the release of the balance switch to OUT crossing
VDD/2, at 0.8 V common mode, for the sign that starts on the wrong side
(measured by hand on the cmr netlist). The output sits near VDD/2 at balance,
below it at tt and ss_cold and above it at ff_hot, so the other sign passes
without a crossing. For that reason the cmr search judges a sign by the side
of VDD/2 that OUT is on 1.5 ns after the release. Polarity_ok reads 1 and the
planted plus and minus 10 mV read +10.00 and -10.00 mV in every run.

6 Bias and wake
---------------

Each comparator puts six bias units (3.3 um2 of gate) on VBN, and the line
carries cw_vbn = 32 fF for 160 um. After power-down VBN recovers from 0 V to
98 % of its final value in 15.7 ns at ss_cold and 14.9 ns at tt, with 16
comparators and IBIAS from a PMOS mirror (hand-run transient, schematic),
well inside the 200 ns wake budget.

7 Design failures
-----------------

The following failures were met and fixed.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Failure and cause
     - Fix
   * - VDS1 = 0.11 V at fs_hot with 0.8 V inputs, with a pair of W/L 12 a
       side and M3 at 2.7/0.3 (VGS1 too low, VSG3 too high)
     - Pair W/L lowered to 7.3 a side, M3 and M4 widened to 6/0.3, VDS1 =
       0.17 V
   * - The comparator drew 38 uA at tt. Bias units of 4/1 in weak inversion
       let M7 run 14 % above M8 through DIBL and put 4.5 pF of gate on VBN.
     - Bias units of 1.1/0.5 in moderate inversion, sink cut to two units,
       27 to 34 uA over the corners
   * - Code 3 at 88 mV at fs_hot with 9 of 16 units off
     - 8 of 16 units off
   * - Code 3 at 40.5 mV at ss_cold in the bench. The 2 um PDSN switch
       dropped 0.5 V and pushed the bench mirror into triode.
     - PDSN switch widened to 8 um
   * - The transient started unbalanced, because ngspice took the balance
       source's dc value for the transient operating point.
     - No dc value on the source, the pulse is flattened by alter for the DC
       analyses
   * - Offsets of tens of mV in an early sweep. An alter with $&vector failed
       after the plot had changed and left BALB low.
     - Levels kept in control variables, set right after the analysis that
       makes them
   * - The cmr search took 77 s at tt in 10 mV steps.
     - Bisection to 10 mV, 7 to 13 s

8 Benches and CPU time
----------------------

comp.sp and cmr.sp share the netlist benches/comp_tb.inc and the search
benches/cmr_search.inc. Control signals reach the comparator through kit
inverters, the inputs through 1 kOhm, and IBIAS through a PMOS mirror from the
bench rail. The trip point is found by a 1 mV sweep through VPRE followed by
a 20 uV sweep over 3 mV around the crossing. The cmr search bisects between a
passing and a failing common mode, which assumes one boundary in the range.

The table gives the CPU time of one run (ngspice user time, nominal, schematic).

==========  ==========  ==========
Corner      comp (s)    cmr (s)
==========  ==========  ==========
tt          12.2        9.1
ss_cold     11.5        13.1
ff_hot      7.7         8.1
sf_hot      9.7         9.2
fs_hot      11.6        6.9
==========  ==========  ==========

The kit deck takes 0.2 s a corner. It is not yet listed in the configuration.
