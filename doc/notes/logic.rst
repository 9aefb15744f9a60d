=====================================================
Periphery logic: row decoder, control and data path
=====================================================

1 Design
========

The periphery is three hand-written transistor-level subcircuits on sg13_lv
devices. All of them run from the switched supply VDDP, except the power-down
flip-flop, the PDS and PDSN drivers, the PREB driver and the header, which sit
on VDD in lcm_ctrl. The transistor counts are listed below.

=============  ===========  ==================================================
Cell           Transistors  Contents
=============  ===========  ==================================================
lcm_rowdec     228          4 address inverters, 8 NAND2 predecoders, 17 rows
                            (NOR3, two inverters, clamp), replica load
lcm_ctrl       239          10 input latches, cycle decode, skew decode,
                            power-down flip-flop, header, VDDP discharge,
                            10 MOS decaps
lcm_io         41           D latch, sense gate, capture flip-flop, Q driver,
                            Q clamp
=============  ===========  ==================================================

1.1 Row decoder
---------------

The address complements and two 2-to-4 NAND predecoders give active-low lines
for AL1 AL0 and for AL3 AL2. Each row gate is a NOR3 of one line from each
predecoder and WLENB, followed by a skewed inverter and a 4 um PMOS wordline
driver. WLENB drives the PMOS next to the row gate output, because it is the
last input to arrive. A 0.3 um NMOS clamp with gate PDS holds each wordline
low while VDDP is off. The replica row WLR is the same row circuit with both
predecoded inputs tied low, loaded like a real wordline (32 access gates of
0.2 um as one ng = 32 device, and 26 fF for 130 um of wire). The replica load
follows the access width of lcm_bitcell and must be changed with it.

1.2 Control
-----------

The ten input latches (CE, WE, A0 to A3, TM, MC0, MC1, MPOL) are transparent
while LOPEN is high. Their input stage is a clocked inverter, so a pin drives
gates only. A transmission gate would connect the pin to p+ diffusions in the
VDDP n-well, which are forward biased from a high pin in power-down. CE and WE
are combined with PDS after the latch, so both read as 0 while PDS is high.
The cycle signals are built as follows.

=========  ===============================  ===================================
Signal     Logic                            Note
=========  ===============================  ===================================
LOPEN      not(CLK + WLR)                   one gate from the CLK pin
WLENB      not(CLK . cel)                   one gate from the CLK pin
WEN        not(clkb + not(cel . wel))       falls two gates after CLK falling
SE         (CLK + WLR) . rd                 ends when the replica row is off
CAPCLK     not(CLK + not SE)                one gate from the CLK pin
preq       not(CLK + WLR)                   VDDP-domain precharge request
PREB       not(preq . PDSN), on VDD         held at VDD in power-down
BAL, BALB  not(CLK + WLR) and its inverse   own gate, off with PREB
=========  ===============================  ===================================

The end of the read (SE, CAPCLK), the start of precharge and balance, and the
reopening of the latches are keyed to the falling edge of WLR. The hold delay
after CLK falling therefore tracks the real wordline turn-off at every corner,
and no fixed delay chain is used. The skew enables are decoded from the latched
pins: with t1 = TM.MPOL and t0 = TM.not(MPOL), E2A = not((MC0 + MC1).t1),
E2B = not(MC1.t1), E2C = not(MC0.MC1.t1), and E1x likewise with t0.

1.3 Data path
-------------

The D latch in lcm_io has the same clocked-inverter input as the control
latches and drives DL and, through one inverter, DLB. The sense gate is
AND(COUT, SE). The capture flip-flop is a static master-slave pair of
transmission-gate latches clocked by CAPCLK and a local inverter. The slave
node holds not(Q), so the Q driver is a single inverter (2 um PMOS, 2 um NMOS).
The low trip point of that inverter lets Q fall while the NMOS half of the
slave gate is still charging the slave node. A 0.3 um NMOS with gate PDS
clamps Q low in power-down.

2 Cycle timing
==============

All figures come from benches/seq.sp (lcm_ctrl, lcm_rowdec and two lcm_io on
the schematic), run with ``signoff sim signoff/lugcellmargin.toml seq`` at each
corner. Times are from CLK at 50% at the control's pin. Edges marked "start"
and "off" are taken at 10% or 90% of the supply, the others at 50%.

=====================================  =====  =======  ======  ======  ======
Figure (ns)                            tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
CLK rising to PREB off (90%)           0.14   0.21     0.10    0.17    0.18
CLK rising to BAL and BALB off         0.20   0.31     0.14    0.24    0.27
CLK rising to wordline start (10%)     0.24   0.40     0.17    0.29    0.31
CLK rising to wordline 50% (wl_ns)     0.28   0.46     0.20    0.34    0.36
CLK falling to WEN 50%                 0.16   0.26     0.12    0.21    0.21
CLK falling to wordline off (10%)      0.32   0.52     0.23    0.40    0.42
CLK falling to balance start           0.36   0.59     0.25    0.44    0.48
CLK falling to precharge start (90%)   0.52   0.86     0.37    0.64    0.68
CLK falling to LOPEN 50%               0.51   0.82     0.37    0.60    0.70
CLK falling to SE 50%                  0.64   1.05     0.46    0.80    0.83
CLK falling to Q at the pin (q_ns)     0.29   0.49     0.19    0.34    0.37
=====================================  =====  =======  ======  ======  ======

The wordline budget of 0.65 ns is met with 0.19 ns to spare at ss_cold. The
falling edge to Q budget of 0.5 ns is met at ss_cold by 8 ps only. At every
corner PREB, BAL and BALB are off before the wordline starts, and the wordline
is off before balance and precharge start (edges_ok = 1). The highest level
reached by an unselected wordline in the four access cycles is below 0.2 mV
(glitch_mv), and DL and DLB stay constant while WL3 is high, with A and D
changed 0.35 ns after CLK rising (dl_hold_ok = 1). The skew enables stay
constant through the read in which TM, MC and MPOL change 0.35 ns after CLK
rising, and take the new code before the next cycle (e_hold_ok = 1).

3 Setup and hold
================

Hold is measured from CLK rising to LOPEN below 20% and both LOPENB nodes
above 80%. Setup is the delay from a pin edge in the low phase to its effect
(predecoded lines, DL and DLB, wel, cel), less the delay from CLK rising to the
gate where that effect is used (WLENB falling, WEN rising, clkb falling).
The test pins are given separately, as the delay from TM to the last skew
enable.

=====================================  =====  =======  ======  ======  ======
Figure (ns)                            tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
hold_ns                                0.18   0.27     0.13    0.22    0.23
setup_ns (CE, WE, A, D)                0.26   0.42     0.19    0.33    0.35
setup_tm_ns (TM, MC0, MC1, MPOL)       0.52   0.85     0.39    0.70    0.67
=====================================  =====  =======  ======  ======  ======

For the datasheet the following values are proposed. The testbench changes A,
D, WE, TM, MC and MPOL 0.35 ns after CLK rising at every corner without effect.

=====================  =======
Parameter              Value
=====================  =======
t_hold, every input    0.35 ns
t_setup, CE WE A D     0.5 ns
t_setup, TM MC MPOL    1.0 ns
CLK pin capacitance    about 75 fF (42 um of gate)
=====================  =======

4 Power-down sequencing
=======================

The power-down flip-flop on VDD is a master (mst) and a slave (pst), each an
AOI gate with its own inverter. PD sets both at once. While CLK is high and PD
is low the master clears, and at the next falling edge the slave takes the
master's 0, so PDS falls. PD falling in a low phase therefore waits for a full
rising and falling edge, and PD falling in a high phase releases at that
phase's falling edge. pst drives PDSN through a 3 um, L = 0.3 um PMOS and PDS
through a two-high stack of 4 um NMOS, both sized for leakage first.

PDS high turns the header off and turns on a 1 um NMOS that empties VDDP, so
every VDDP node is at 0 V in power-down and the header sees the full supply.
PREB is held at VDD by the PREB NAND on VDD. The bench enters power-down in a
low phase three times and leaves it once with PD falling in a high phase
(132 ns), once late in a low phase (219.5 ns) and once with CLK stopped low
(PD falls at 290 ns, the clock restarts at 310 ns). PDS fell after the
intended falling edge and within 2 ns of it in every case (pd_release_ok = 1).

=====================================  =====  =======  ======  ======  ======
Figure                                 tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
CLK falling to PDS 50% (ns)            0.66   0.96     0.55    0.89    0.86
CLK falling to VDDP at 90% (ns)        2.45   2.99     2.27    3.16    3.51
PREB in power-down (V)                 1.20   1.08     1.32    1.08    1.08
VDDP in power-down (mV)                0.2    0.1      0.3     0.2     0.3
Always-on leakage, less header (nA)    0.8    0.07     49      17      19
=====================================  =====  =======  ======  ======  ======

The always-on leakage is taken from an operating point in the power-down state
(PD high, CLK low) at the start of the run. It includes the PD flip-flop, the
PDS, PDSN and PREB drivers, and the gate leakage of every PDS and PREB load in
the bench. At ff_hot the main parts are the PDS stack (8.3 nA), the PDSN PMOS
(5.7 nA), the PREB stack (about 4 nA) and four minimum gates of the flip-flop
(about 2 nA each). This leaves about 50 nA of the 0.10 uA budget to the bias
switches.

5 Header
========

The header is one PMOS of W = 80 um (ng = 8) and L = 0.3 um. Across L from
0.3 to 1 um the ratio of on-current at 50 mV (fs_hot, the weakest corner) to
off-current at ff_hot is nearly constant, about 4.4 uA per nA, while a stack of
two L = 0.13 um devices reaches only 2.6. The shortest of those lengths gives
the smallest device, and 80 um keeps the off-current at ff_hot below the
0.15 uA budget. Ten 0.65 pF MOS capacitors (W = 10 um, L = 5 um) on VDDP carry
the edge currents. The bench loads VDDP with the periphery and a 2.1 kOhm
resistor that stands in for 16 comparators at 35 uA.

=====================================  =====  =======  ======  ======  ======
Figure                                 tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
Header leakage in power-down (nA)      0.38   0.0004   137     74      22
Average VDDP droop, 20 to 60 ns (mV)   39     37       42      44      48
Peak VDDP droop (vddp_droop_mv)        73     61       92      74      84
=====================================  =====  =======  ======  ======  ======

The header leakage is the device's channel current at 305 ns, with VDDP held
at 0 V, and equals the value at the power-down operating point.

6 Design failures
=================

The failures below were met in seq runs and are fixed in the cells as they
stand.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VDDP at 85 mV in power-down, 150 uA drawn from the A2 pin
     - Internal nodes a2 and a3 of the skew decode were the ports A2 and A3,
       since SPICE names ignore case
     - Nodes renamed (ga1 to ga4, gb1, gb2, gc1 to gc4)
   * - Q 0.51 ns after CLK falling at ss_cold
     - CAPCLK three gates from CLK, and two inverters after the slave
     - CAPCLK as one NOR of CLK and the complement of SE, AND sense gate so
       that the slave drives Q through one inverter
   * - Precharge started 1.1 ns after CLK falling at ss_cold, with the
       wordline off at 0.78 ns
     - Fixed long-L delay chain for the hold delay, slow row turn-off
     - Precharge, balance, SE and LOPEN keyed to WLR falling, chain removed,
       row turn-off devices widened
   * - BALB off 0.06 ns after the wordline started (tt)
     - BAL and BALB two and three gates behind preq
     - BAL from its own NOR of CLK and WLR, 6 um BALB PMOS
   * - PDS fell 0.81 ns after CLK falling at tt
     - 1.5 um long-L PMOS raising PDSN
     - 3 um PMOS
   * - Skew enables settled 2.5 ns after CLK falling at ss_cold
     - Small decode gates on 50 fF lines
     - Decode gates widened, TM to enable delay given as its own setup time
   * - Leakage from the 0 V source in series with VDD varied by 50 nA between
       samples
     - Capacitive currents at reltol = 1e-4 are far above 1 nA in a long
       transient
     - Header leakage from the device's channel current, always-on leakage
       from an operating point

7 Run time
==========

One seq run covers 325 ns with a 50 ps step limit. The times are those of one
single-threaded ngspice run, with two corners sharing two cores.

=======  ===========
Corner   CPU time (s)
=======  ===========
tt       101
ss_cold  122
ff_hot   106
sf_hot   114
fs_hot   110
=======  ===========

8 Open items
============

The following are not settled by this bench.

- The Q delay has 8 ps of margin at ss_cold. A wider CAPCLK stack or a
  separate CAPCLK buffer per group of columns would add margin.
- The peak VDDP droop reaches 92 mV at ff_hot and the average 48 mV at fs_hot.
  A wider header costs power-down leakage, so the comparators' sensitivity to
  VDDP must be checked against these values.
- VDDP reaches 90% only 3.5 ns after the releasing edge at fs_hot, so the first
  low phase after a wake does not give a full precharge. This is covered by
  t_wake, which must be respected before the first access.
- The loads of lcm_bias on PDS and PDSN and the comparator switch capacitance
  are estimates. The bench has two io bits, and the other 14 are gate loads on
  LOPEN, SE, CAPCLK and PDS without their switching current on VDDP.
