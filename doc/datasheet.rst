=======================================
lugcellmargin 16 x 16 SRAM: datasheet
=======================================

1 Description
=============

lugcellmargin is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP
SG13G2, built from sg13_lv devices only. It runs at 100 MHz from 1.08 to
1.32 V and from -40 to 125 C. A read or write takes one clock cycle. The
wordline is on for the high phase, and the data read is captured at the
falling edge and held on Q until the next read or power-down. The low phase
precharges the bitlines to the 0.8 V rail VPRE.

A margin-screen test mode raises the bitline differential that each column's
comparator needs against the expected data. A production tester uses it to
find cells too weak to build that differential within a chosen high phase.
Power-down keeps the array's data with the periphery switched off.

The bitcell, precharge, write driver and comparator are drawn as one column
slice, and every figure comes from simulations that take those cells from
their extraction and the decoder, control, io, bias and footer from their
schematics (bench and run named with each table). A timed, real-number
SystemVerilog model of the macro (section 9) serves a chip's simulations, and
a March C- self-test controller (section 10) runs the margin screen on chip.

The figures come from the views below.

===========================================  ================================================
Figures                                      View
===========================================  ================================================
timing, screen, power, leakage, retention    transistors: drawn leaves extracted, periphery
                                             (decoder, control, io, bias, footer) schematic
slice area, DRC, LVS                         drawn column slice
model parameters and access time             model, characterised from the transistors above
self-test fail maps                          controller RTL around the model
self-test reset, timing and routing          controller RTL, synthesised netlist, routed layout
===========================================  ================================================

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
Q[15:0]     output     read data, valid after CLK falling and held until the next read.
                       Low in power-down and from the release until the first read
                       captures a word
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
Q load                           see below
====================  =========  =========  =========  ======

The Q load is one sg13g2_buf_1 input and 10 fF.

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
data. CE and WE read as 0 while power-down is in force. PD is taken while
CLK is low: with the clock stopped low it enters at once, and PD rising
during a high phase, a write's included, waits for that access to end. It
needs 0.5 ns of setup to CLK rising, as CE does.

Power-down is released only at a falling edge of CLK. The releasing edge is
the first CLK falling edge after PD falls, where PD falls at least 2.5 ns
before it. A PD edge closer to a falling edge may release at that edge or at
the next one, so t_wake is then counted from the next one. CE must stay low
until the releasing edge. t_wake is counted from the
releasing edge, and the first access may start at the first CLK rising edge
at least t_wake after it. With the clock stopped low while PD falls, no
release happens until the clock restarts and falls, so t_wake does not begin
at PD falling.

Q is low from the release until the first read captures a word, however long
the power-down lasted. The word read before power-down is not kept. The
capture flip-flops are reset while power-down is in force and stay reset
through the return of the periphery supply, and the reset is cleared early in
the high phase of the first read, before the capture at its falling edge.
Writes and cycles without access after the release leave Q low.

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
t_high, CLK high phase                      2.5               ns
t_setup, CE WE A D                          0.5               ns
t_setup, TM MC MPOL                         1.0               ns
t_hold, every input                         0.35              ns
t_cq, CLK falling to Q valid                         0.5      ns
t_access, shortest high phase plus its Q             3.0      ns
t_wake, releasing edge to first access      60                ns
PD setup to CLK rising, entry               0.5               ns
PD setup to the releasing CLK falling edge  2.5               ns
==========================================  =======  =======  ======

The access time is the shortest high phase that reads a 0 and a 1 right at
code 0 plus the delay from CLK falling to Q at that phase. It is 1.17 ns
at tt and 25 C, and its worst figure is 2.59 ns at slow process, 1.08 V and
-40 C, with a shortest high phase of 2.11 ns (access bench, extracted leaves
with the schematic periphery, CI run of commit 25c988b). t_high and t_access
above are kept at their earlier values, which cover these figures. t_cq
holds at the shortest high phase: Q comes at most 0.494 ns after CLK falling
there (same run, ss_cold, 125 C), 6 ps inside the 0.5 ns limit. PD entering
power-down needs the same 0.5 ns setup to CLK rising as CE; an edge inside that window is taken in
that low phase or the next, and an access that has started runs to its end.
t_wake covers the bias line, which stays inside the band it holds in
operation from at most 44.0 ns after the releasing edge (pd bench, ss_cold,
CI run of commit da225e3).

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

Each threshold below is the bitline differential at which the comparator
turns with one bitline held at VPRE and the other lowered, as in a read,
taken as the mean of 40 mismatch seeds at each corner for each polarity
(bench comp, extracted comparator, CI run of commit 10fc6c6).
The specification sets 0, 20, 40 and 60 mV, and code 3 is held to
60 +/- 20 mV at every corner.

==============  ====  =======  ======  ======  ======
Threshold (mV)  tt    ss_cold  ff_hot  sf_hot  fs_hot
==============  ====  =======  ======  ======  ======
code 1, MPOL 0  14.6  12.7     19.1    21.2    22.5
code 1, MPOL 1  14.5  12.5     18.3    20.6    21.4
code 2, MPOL 0  34.2  29.7     44.3    48.4    50.6
code 2, MPOL 1  34.4  29.7     43.9    48.3    50.0
code 3, MPOL 0  52.6  45.7     67.9    73.4    76.2
code 3, MPOL 1  52.5  45.2     67.2    72.9    75.2
==============  ====  =======  ======  ======  ======

The threshold grows with temperature, so a code screens harder when hot. The
plot shows the table against the code, with the code-3 window shaded
(scripts/datasheet_plots.py from the same run).

.. image:: screen_window.png
   :width: 420px

6.2 Screen window
-----------------

The DC thresholds are what a cell must build while the comparator stands
still. A read in test mode decides later: the skew drives the comparator
towards the wrong data from the moment the balance opens, and its first
stage integrates the net input, so the read turns only when the bitline has
built about twice the threshold. During the low phase the comparator's
output is held on the sense gate's trip point, so every code and polarity
starts from the same level.

The table gives, for a 4 uA cell (a 150 kOhm defect in one access path),
the time from the wordline at 50 % to the sense gate's decision and the
bitline differential at that moment, in ns / mV, for each code and expected
data (screen bench, extracted comparator and bitcell, schematic periphery,
CI run of commit 25c988b). A code-0 read that is right from the wordline on
is marked WL.

=================  =============  =============  =============  =============  =============
Code, MPOL         tt             ss_cold        ff_hot         sf_hot         fs_hot
=================  =============  =============  =============  =============  =============
0, 0               WL             WL             0.92 / 108     WL             1.45 / 100   
1, 0               1.47 / 118     3.52 / 207     1.33 / 156     2.19 / 142     2.44 / 176   
2, 0               2.17 / 175     4.35 / 259     1.84 / 216     3.32 / 219     3.47 / 254   
3, 0               2.86 / 232     4.93 / 293     2.37 / 275     4.14 / 273     4.19 / 304   
0, 1               0.86 / 70      1.64 / 89      0.49 / 58      1.32 / 84      0.82 / 55    
1, 1               1.51 / 124     2.52 / 140     0.93 / 111     2.21 / 145     2.16 / 155   
2, 1               2.03 / 165     3.03 / 168     1.67 / 197     2.99 / 197     2.92 / 210   
3, 1               2.46 / 198     3.41 / 187     2.09 / 244     3.58 / 235     3.45 / 246
=================  =============  =============  =============  =============  =============

The DC thresholds of the same comparator, from the bench's servoed copies
in the same runs, are given below in mV beside the differentials above.

=================  =======  =======  =======  =======  =======
Code, MPOL         tt       ss_cold  ff_hot   sf_hot   fs_hot
=================  =======  =======  =======  =======  =======
1, 0               14.1     12.1     18.5     20.3     21.5   
2, 0               33.6     28.9     43.8     47.5     49.6   
3, 0               51.6     44.3     67.0     72.0     74.8   
1, 1               14.8     12.6     18.7     21.0     21.8   
2, 1               34.5     29.4     44.1     48.4     50.1   
3, 1               52.6     45.0     67.6     73.1     75.5
=================  =======  =======  =======  =======  =======

The two polarities do not screen alike: at code 3 a read of 0 needs 31 to
106 mV more differential than a read of 1, and codes of the two polarities
interleave at ss_cold and fs_hot (at ss_cold code 2 of MPOL 1 decides
0.94 ns before code 1 of MPOL 0). A tester that
needs the same strictness for both data values should therefore judge the
r0 and r1 reads of one code apart. A cell with no read current reads wrong
at codes 1 to 3 in both polarities at every corner.

The screen high phase is chosen by supply and temperature, which a tester
knows, and not by process. At that phase the 4 uA cell read through either
side reads right at code 0 and wrong at code 3, and a nominal cell reads
right at code 3.

=================  ===========  ==================
Supply (V)         Temperature  Screen high phase
=================  ===========  ==================
1.32               any          1.7 ns
1.20               any          2.2 ns
1.08               125 C        3.0 ns
1.08               -40 C        3.5 ns
=================  ===========  ==================

The comparator's offset moves both polarities by the same amount in
opposite directions. A column with a 12 mV offset (three sigma) keeps the
code order within each polarity at every corner but tt, where an offset
that favours the expected 0 lets codes 0 and 1 of MPOL 0 decide at the
wordline. Across the polarities such a column shifts the differential at
decision by 33 to 119 mV against an unskewed one, so the per-column spread
of a macro is of the order of a code step and more.

6.3 Tester's procedure
----------------------

The screen is a March C- test with solid backgrounds, run once at each
margin code. The on-chip controller of section 10 follows the same steps.

1. Choose the screen's high phase from the table of section 6.2. The clock
   period stays at least t_cyc: a 3.5 ns high phase needs a low phase of
   at least 6.5 ns at 100 MHz, and never less than 5 ns.
2. For each code from 0 to 3, run the elements (w0), up (r0, w1), up (r1,
   w0), down (r0, w1), down (r1, w0), (r0) over the 16 words. Code 0 runs
   with TM low. Codes 1 to 3 run with TM high and MC equal to the code.
3. On every read, set MPOL to the data that the read expects, 0 for r0 and 1
   for r1. TM, MC and MPOL are sampled with the address and need a setup of
   1.0 ns, so they may change with it from one cycle to the next.
4. Compare Q after each read's falling edge with the expected solid word.
   For each address record the lowest code at which any bit failed.
5. An address that fails at code 0 holds a hard fail. One that first fails
   at code 1, 2 or 3 holds a weak cell, and the code tells how weak. At the
   screen high phase a 4 uA cell fails at code 3; which code a part must
   pass is the test programme's choice.

7 Characteristics
=================

The figures below come from the CI run of commit 10fc6c6 (extracted bitcell,
precharge, write driver and comparator, schematic periphery), and the supply
current and the wake from that of commit da225e3, whose pd and supply benches
run at looser step control. The access time, the shortest high phase and
clock to Q at that phase are given in section 5, from the CI run of commit
25c988b. Min and Max
are the extremes over the five corners, and over -40 and 125 C where the
bench runs both, with the corner where they occur. The margins are the mean
less three sigma of 40 seeds (10 for the hold SNM), the offset is the sigma
of 40 seeds and the thresholds the mean of 40 seeds. Typ is the figure at tt
and 25 C. The power-down leakage and the typical wake come from hand runs of
the pd bench at commit 54afa6f (tt and ff_hot), after the capture flip-flops
gained their wake reset. The pd bench was not run again at the other
corners, so the slowest wake is the earlier figure.

======================================  ===================  ========  ====================  ====
Characteristic                          Min (where)          Typ (tt)  Max (where)           Unit
======================================  ===================  ========  ====================  ====
read SNM, mean - 3 sigma                127.8 (ff_hot 125)                                   mV
write margin, mean - 3 sigma            227.5 (ss_cold -40)                                  mV
cell read current, nominal              33.5 (ss_cold)       59.8                            uA
comparator offset, sigma                                     4.03      4.29 (fs_hot)         mV
code-3 threshold, MPOL 0                45.7 (ss_cold)       52.6      76.2 (fs_hot)         mV
code-3 threshold, MPOL 1                45.2 (ss_cold)       52.5      75.2 (fs_hot)         mV
lowest common mode (cmr_low_v)                                         0.67 (ss_cold)        V
highest common mode (cmr_high_v)        0.91 (fs_hot)                                        V
clock to Q, 5 ns high phase (seq)                                      0.493 (ss_cold)       ns
CLK to wordline (seq)                                                  0.457 (ss_cold)       ns
supply current, 100 MHz                                      0.653     0.653 (tt)            mA
power-down leakage on VDD                                    0.0047    0.677 (ff_hot)        uA
wake, VBN inside its band                                    42.5      44.0 (ss_cold)        ns
hold SNM in power-down, mean - 3 sigma  268.7 (sf_hot)                                       mV
bitline capacitance (prechg)                                 30.0      32.4 (ff_hot)         fF
======================================  ===================  ========  ====================  ====

8 Area
======

The column slice is drawn: 7.60 by 77.73 um (591 um2) for 16 bitcells, the
precharge, the write driver and the comparator (signoff/lcm_colslice.toml,
figure lcm_colslice.area_um2). Sixteen slices side by side are 121.6 by
77.7 um (9452 um2). The decoder, control, io and bias are not drawn, so the
macro's area is not known yet. The picture below shows the slice, comparator
at the bottom and the far bitcell at the top.

.. image:: slice_layout.png
   :width: 120px

9 Timed model
=============

model/lugcellmargin.sv is a timed, real-number SystemVerilog model of the
macro with the same pins, for a chip's simulations in Icarus or any
simulator of the same language level. It is written as the read's
equations. After CLK rises, the selected wordline reaches 50 % at T_WL_NS.
Each bit's differential then grows at I_CELL_UA times the cell's current
scale over C_BL_FF. The bit is decided when the differential has built the
code's threshold for the latched MPOL and T_COMP_NS more has passed. In test
mode the skew pulls the comparator towards NOT MPOL from the release of the
balance on, so a cell that holds NOT MPOL reads at once, and a cell that
holds the expected data decides T_RECOVER_NS later still, the time the
comparator takes to undo what its first stage has integrated of the skew.
A bit decided T_CAPTURE_NS or more before CLK falls is captured right.
Otherwise it reads NOT MPOL in test mode and X in a normal read. Q follows
T_CQ_NS after CLK falls. Writes, power-down, the release and t_wake, setup
and hold are modelled as sections 4 and 5 give them: a violation, an access
before t_wake or a supply pin that is not 1 and 0 gives X. The tasks
set_cell_scale, set_stuck and clear_faults plant weak and stuck cells.

The model's defaults are the tt set. Each corner's set is in model/corners
and is given as a parameter override, for example
``lugcellmargin #(`include "ss_cold.svh") macro (...)``. The model runs at
the corner's temperature (-40 C at ss_cold, 125 C at the hot corners).

The parameters come from block simulations at each corner (bench model, the
drawn leaves extracted, the rest schematic): the cell's read current from
one bitcell, the bitline capacitance from a column driven by a 10 uA sink,
the thresholds from the comparator's DC sweeps, the decision and recovery
times from a column read after a read of the opposite data, with the
comparator's output held on the sense gate's trip point while the balance
is on, and the wordline delay, capture time and clock to Q from
the control, decoder and io. The same bench finds the model's access time
in Icarus by the access bench's definition and runs the access deck on the
transistors at the corner's temperature. Every sign-off run characterises
the corners afresh and holds the sets that ship to that characterisation,
within 1 % of each parameter.

.. typed out by scripts/model_params.tcl from model/parameters.tsv

The table gives the parameters that ship, from the model bench's run at the
five corners at commit 7724be4 (make model-params, extracted leaves,
schematic periphery), with the model's access time and the transistors'
from the same run.

================  =======  =======  =======  =======  =======
Parameter         tt       ss_cold  ff_hot   sf_hot   fs_hot
================  =======  =======  =======  =======  =======
T_WL_NS           0.270    0.445    0.191    0.331    0.356
I_CELL_UA         59.8     33.5     77.8     36.2     45.7
C_BL_FF           33.4     37.1     37.8     38.4     39.1
THR_C0_MV         0.30     0.23     0.01     0.24     0.06
THR_C1_P0_MV      13.9     12.0     18.4     20.1     21.3
THR_C1_P1_MV      14.6     12.5     18.5     20.8     21.6
THR_C2_P0_MV      33.3     28.6     43.4     47.0     49.1
THR_C2_P1_MV      34.1     29.2     43.7     47.9     49.6
THR_C3_P0_MV      51.2     43.9     66.4     71.3     74.1
THR_C3_P1_MV      52.1     44.6     67.0     72.4     74.8
T_COMP_NS         0.613    1.734    0.627    0.728    0.693
T_RECOVER_NS      0.717    0.000    0.512    0.749    0.859
T_CAPTURE_NS      -0.113   -0.172   -0.093   -0.132   -0.173
T_CQ_NS           0.280    0.472    0.199    0.335    0.380
model access, ns  1.150    2.579    1.024    1.362    1.357
transistors, ns   1.167    2.590    0.839    1.481    1.446
error, %          1.5      0.5      22.1     8.0      6.2
================  =======  =======  =======  =======  =======

.. end of the typed-out table

At ff_hot the model's access time is further above the transistors' than
the 15 % that model_agreement allows, and that row is not met. At ss_cold
the column deck's test-mode read decides 0.10 ns sooner, once its threshold
is built, than the code-0 read (same run), so the model takes no recovery
there. The plot below shows the access time at each corner, from the access bench at
-40 and 125 C and from the model at the corner's temperature
(scripts/datasheet_plots.py from the CI run of commit d7a54eb, whose model
bench ran the sets in the table).

.. image:: access_corners.png
   :width: 420px

10 March C- self-test controller
================================

rtl/lcm_bist.sv is a synthesisable March C- controller that screens the
macro on chip as section 6.3 describes. It runs on the macro's clock and
launches every command at CLK falling, which gives the macro 5 ns of setup
and hold at 100 MHz. It checks Q at the next CLK rising. A run takes 640
commands and ends 642 cycles after start.

===========  =========  ====================================================
Pin          Direction  Function
===========  =========  ====================================================
clk          input      the macro's CLK
rst          input      synchronous reset, active high
start        input      starts a run while idle
done         output     high from the end of a run until the next start
fail         output     high with done when any address failed
map_addr     input      address of the fail map to read
map_fail     output     that address failed at some code
map_code     output     the lowest code at which it failed (2 bits)
mem_*        output     CE, WE, A, D, TM, MC and MPOL to the macro
mem_q        input      the macro's Q
===========  =========  ====================================================

The controller went through the kit's OpenROAD flow (bench bist_flow) on a
180 by 180 um die with 423 cells. Routing ended with no violation. With a
5 % derate, setup and hold slack are 2.37 and 0.45 ns at the slow corner
(1.08 V, 125 C) and 2.75 and 0.19 ns at the fast corner (1.32 V, -40 C).
Its reset test finds no unknown output after reset on the RTL or on the
synthesised netlist, and its testbench around the model returns exactly
the planted fail maps of the five cases in tests/cases/bist. These figures
come from the CI run of commit 0ba02c5 (benches bist_reset and bist) and
the slacks from the CI run of commit c0633ea (bench bist_flow, after its
routing tracks were set to the technology's pitches).
