=======================================
lugcellmargin 16 x 16 SRAM: datasheet
=======================================

1 Description
=============

lugcellmargin is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP
SG13G2, built from sg13_lv devices only. It runs at 100 MHz from 1.08 to
1.32 V and from -40 to 125 C. A read or write takes one clock cycle. The
wordline is on for the high phase, and the data read is captured at the
falling edge and held on Q until the next read. The low phase precharges the
bitlines to the 0.8 V rail VPRE.

A margin-screen test mode raises the bitline differential that each column's
comparator needs against the expected data. A production tester uses it to
find cells too weak to build that differential within a chosen high phase.
Power-down keeps the array's data with the periphery switched off.

Every figure in this datasheet comes from schematic simulation (bench and run
named with each table). No part of the macro is drawn yet, so no figure is
from an extracted layout.

2 Pins
======

The macro has the following pins.

==========  =========  ===================================================================
Pin         Direction  Function
==========  =========  ===================================================================
VDD, VSS    supply     core and array supply, 1.08 to 1.32 V
VPRE        supply     precharge rail, 0.8 V
IBIAS       input      comparator bias current into the macro, 10 uA, from a current source
                       referred to VDD (a PMOS mirror); open while PD is high
CLK         input      clock; high phase accesses, low phase precharges
CE          input      chip enable, sampled at CLK rising
WE          input      write enable (1 = write), sampled at CLK rising
A[3:0]      input      word address, sampled at CLK rising
D[15:0]     input      write data, sampled at CLK rising
TM          input      test-mode enable, sampled at CLK rising
MC[1:0]     input      margin code 0 to 3, sampled at CLK rising, used while TM is high
MPOL        input      margin polarity, the expected data of the read, sampled at CLK rising
PD          input      power-down, high to power down; the array keeps its data
Q[15:0]     output     read data, valid after CLK falling, held until the next read,
                       low in power-down
==========  =========  ===================================================================

3 Operating conditions
======================

The macro is specified for the conditions below.

====================  =========  =========  =========  ======
Parameter             Min        Typ        Max        Unit
====================  =========  =========  =========  ======
VDD                   1.08       1.20       1.32       V
VPRE                  0.8        0.8        0.8        V
IBIAS                            10                    uA
Junction temperature  -40                   125        C
CLK frequency                    100                   MHz
CLK low phase         5.0                              ns
Q load                           one sg13g2_buf_1 input and 10 fF
====================  =========  =========  =========  ======

4 Function
==========

4.1 Cycles
----------

CE, WE, A, D, TM, MC and MPOL are captured by latches that close at CLK
rising. The latches reopen in the low phase only after the wordline of the
cycle has fallen, so an input may change at the hold time after CLK rising.
A cycle does the following, according to the latched CE and WE.

====  ====  ===========================================================
CE    WE    Cycle
====  ====  ===========================================================
0     x     none; Q holds its value, bitlines stay at VPRE
1     0     read of word A; Q takes the word after CLK falling
1     1     write of D to word A; Q holds its value
====  ====  ===========================================================

4.2 Power-down and wake
-----------------------

PD high turns off the comparator bias, the precharge and the periphery
supply. The wordlines and Q are clamped low, and the array ground is raised
by its footer, which lowers the array's leakage while the cells keep their
data. CE and WE read as 0 while power-down is in force.

Power-down is released only at a falling edge of CLK. The releasing edge is
the first CLK falling edge after PD falls, where PD falls at least 2.5 ns
before it. A PD edge closer to a falling edge may release at that edge or at
the next one, so t_wake is then counted from the next one. CE must stay low
until the releasing edge. t_wake is counted from the
releasing edge, and the first access may start at the first CLK rising edge
at least t_wake after it. With the clock stopped low while PD falls, no
release happens until the clock restarts and falls, so t_wake does not begin
at PD falling.

5 Timing
========

The timing below holds at every corner of section 3 (schematic, bench seq at
the five corners, and the access bench). Setup and hold are given at the
macro pins, from CLK rising at 50 %.

==========================================  =======  =======  ======
Parameter                                   Min      Max      Unit
==========================================  =======  =======  ======
t_cyc, CLK period                           10                ns
t_low, CLK low phase                        5.0               ns
t_high, CLK high phase                      ACCESS_HIGH       ns
t_setup, CE WE A D                          0.5               ns
t_setup, TM MC MPOL                         1.0               ns
t_hold, every input                         0.35              ns
t_cq, CLK falling to Q valid                         0.5      ns
t_access, t_high minimum plus t_cq                   ACCESS_MAX   ns
t_wake, releasing CLK falling edge to                WAKE_MAX ns
first access
PD setup to the releasing CLK falling edge  2.5               ns
==========================================  =======  =======  ======

The access time is the shortest high phase that reads a 0 and a 1 right at
code 0 plus the delay from CLK falling to Q. The figures at each corner are in
section 7.

6 Margin-screen test mode
=========================

6.1 Margin codes
----------------

With TM high, the code MC and the polarity MPOL switch off input-pair units of
every comparator on the side that favours the expected data. A read must then
build the code's threshold of bitline differential, besides the comparator's
own offset, before the falling edge. The skew always opposes the expected
data.

====  ====  =============================  ====================================
TM    MPOL  Units switched off             The read returns the expected data if
====  ====  =============================  ====================================
0     x     none                           BL - BLB exceeds the offset (normal)
1     1     on the BL side, code MC        BL - BLB exceeds the code's threshold
1     0     on the BLB side, code MC       BLB - BL exceeds the code's threshold
====  ====  =============================  ====================================

The thresholds below are the mean of 40 mismatch seeds at each corner (bench
comp, schematic, CI run), as the two polarities' average. The specification
sets 0, 20, 40 and 60 mV, and code 3 is held to 60 +/- 20 mV at every corner.

CODE_TABLE

The threshold grows with temperature, so a code screens harder when hot.

6.2 Screen window
-----------------

A cell passes a read at code k when its read current I builds the threshold
V_k plus the comparator's resolving margin on the bitline capacitance C_bl
before the falling edge:

    I > C_bl x V_k / (t_high - t_wl - t_res)

t_wl is the delay from CLK rising to the wordline (section 7) and t_res the
time the comparator and capture flip-flop need after the differential is
reached. C_bl is about 32 fF with the comparator's own input units (design
notes, bitline capacitance). The tester chooses t_high to set the weakest
current that still passes. At tt, with t_wl = 0.28 ns and t_res about
0.9 ns, a high phase of 1.5 ns at code 3 (52 mV at tt) fails cells below
about 5 uA of read current, where the nominal cell sinks about 60 uA and the
slowest corner's mean - 3 sigma cell 25 uA. This estimate is a hand
calculation from the schematic figures. The screen bench, which will find the
high phase at which one weakened cell first reads wrong at each code and
polarity, is not built yet.

6.3 Tester's procedure
----------------------

The tester runs March C- with solid backgrounds: (w0), up (r0, w1), up
(r1, w0), down (r0, w1), down (r1, w0), (r0). Each pass is run at codes 0 to
3 in turn, with TM high and MPOL equal to the data that each read expects, so
MPOL follows the element (0 for r0, 1 for r1). TM, MC and MPOL are sampled with
the address, so they may change with it from one cycle to the next, and they
need a setup of 1.0 ns. The clock runs at the chosen high phase with a low
phase of at least 5 ns. For each address the tester records the lowest code at
which a read fails. A cell that fails at code 0 is a hard fail, and a cell
that first fails at code 1 to 3 is weak. The screen limit (which code a part
must pass at which high phase) is the product's test programme's choice.

7 Characteristics
=================

The figures below are the worst over the five corners unless a corner is
named (CI run of signoff, schematic).

RESULTS_DS

8 Area
======

The area is not reported yet. The column slice is not drawn, so no figure
exists beyond the wire-load estimates that the schematics carry (slice pitch
8 um, row pitch 2.4 um).
