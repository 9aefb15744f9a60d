==================================
Array retention: source bias (VSA)
==================================

1 Design
========

The array keeps its data in power-down with its own ground VSA raised above
VSS. Every bitcell has the port list ``BL BLB WL VDD VSA VSS``. The pull-down
sources are on VSA, while every NMOS body stays on VSS (the substrate) and the
pull-ups stay on VDD. The footer lcm_arraysw joins VSA to VSS. In normal
operation its NMOS switch (gate PDSN) holds VSA within a few mV of VSS. In
power-down PDSN is low and a long diode-connected NMOS in parallel carries the
array's leakage, so VSA settles where the diode and switch currents equal the
array current. A raised VSA gives the access devices a negative gate-source
voltage (WL is clamped to VSS) and the off pull-downs a reverse body bias,
which lowers the lv NMOS off current far more than a lowered supply would
(section 6).

The ports of lcm_arraysw are listed below.

======  =========  ================================================
Port    Direction  Function
======  =========  ================================================
VSA     inout      array ground, to the VSA port of every bitcell
PDS     input      internal power-down, high in power-down (unused)
PDSN    input      complement of PDS, gate of the footer switch
VSS     supply     ground
======  =========  ================================================

PDS is kept in the port list, so that a PDS-gated part can be added without
a change to the macro wiring. No device uses it at present.

The device sizes are listed below.

======  ==============  =========  ==========================================================
Device  W (um)          L (um)     Sizing driver
======  ==============  =========  ==========================================================
xsw     16 x 2.5 = 40   0.13       read bounce of 16 cells below 20 mV at ff_hot (19 ohm)
xret    0.15            8          VSA near 0.40 V at ff_hot, array below 0.55 uA
======  ==============  =========  ==========================================================

The switch is one 2.5 um finger under each column. Its on resistance is
560 to 1100 ohm um over the corners and temperatures (lv NMOS, VGS = VDD).
Its off current at VGS = 0 is about 3.5 nA per um at ff_hot, so in power-down
it sinks about 0.14 uA in parallel with the diode, which then carries about
0.31 uA. The diode length was chosen from a DC sweep of the array current
against VSA and of the footer's current, from which VSA follows as the
crossing. A diode of L = 4 um gives 0.34 V and 0.49 uA at ff_hot, L = 8 um
gives 0.42 V and 0.43 uA, and L = 12 um gives 0.47 V and 0.40 uA. L = 8 um
leaves 0.1 uA to the target with the cells' supply still above 0.9 V.

No decoupling capacitor is placed on VSA. The read charge of 16 columns is
about 0.8 pC in the first nanosecond of the high phase, which a capacitor
could only hold down with tens of pF, so the switch's resistance sets the
bounce. The testbench carries 512 fF of wire on VSA (cw_vsa, 16 rails of
160 um at 0.2 fF/um).

The bitcell's sizes are unchanged, because the margins are judged with VSA on
VSS and the footer's bounce costs little (section 2.2).

2 Normal operation
==================

2.1 VSA in operation and wake
-----------------------------

The testbench (benches/leak.sp, written by scripts/gen_retention.tcl) holds
256 bitcells in a checkerboard on VSA through lcm_arraysw. Each column has one
lcm_precharge, one lcm_wdrv, 8 fF of wire and 28 fF for the comparator's
input units on each bitline. Four cycles on row 0 (read, write inverse, write
back, read) precede the power-down. The table gives the average VSA over the
four cycles, its peak in the reads and in the writes, and the wake time from
PDS falling through VDD/2 to VSA below 20 mV (bench leak, schematic, nominal,
build/sim/srcbias_leak).

========  ================  ===============  ================  ===========
Corner    Average (mV)      Read peak (mV)   Write peak (mV)   Wake (ns)
========  ================  ===============  ================  ===========
tt        0.59              14.2             12.9              0.18
ss_cold   0.69              9.6              9.5               0.28
ff_hot    0.68              19.6             16.4              0.19
sf_hot    0.86              12.6             12.2              0.28
fs_hot    0.83              14.8             13.7              0.26
========  ================  ===============  ================  ===========

The average stays below 1 mV, because the read current flows only while the
bitline discharges. A write flips the cell, after which the bitline still at
VPRE discharges through the new low node like a read, so the write peak is
close to the read peak.

2.2 Margins after the change
----------------------------

The locked rows are judged with VSA on VSS (bench cell, schematic, seeds 1 to
40, build/sim/srcbias). The table gives mean - 3 sigma for both temperatures.

========  ======  ===============  ===============  ================
Corner    T (C)   Read SNM (mV)    Write (mV)       Read, -3s (uA)
========  ======  ===============  ===============  ================
tt        -40     237.4            340.0            50.6
tt        125     171.7            421.4            45.7
ss_cold   -40     237.5            229.2            24.9
ss_cold   125     190.7            306.7            25.2
ff_hot    -40     221.9            458.3            83.3
ff_hot    125     123.3            532.4            68.2
sf_hot    -40     234.1            230.5            29.1
sf_hot    125     182.9            306.6            29.1
fs_hot    -40     197.4            313.5            39.4
fs_hot    125     133.5            394.6            37.6
========  ======  ===============  ===============  ================

The read SNM row (100 mV) is met with 123.3 mV at ff_hot, 125 C, and the
write margin row (200 mV) with 229.2 mV at ss_cold, -40 C. The stretch row
(130 mV at the 1.08 V corners) is met with 133.5 mV at fs_hot, 125 C. The
figures equal those before the change, as they must with VSA on VSS.

BOUNCE_TABLE

3 Leakage in power-down
=======================

In power-down the testbench turns the footer switch off, the wordline clamps
(0.3/0.13 NMOS on PDS) hold every wordline at VSS, PREB is held at VDD by its
always-on driver, and the row, write and data drivers lose their periphery
supply, so the bitlines float. The power-down lasts 100 ms. The leakage is the
average VDD current over its last 20 ms, and held_ok is 1 when all 256 cells
hold their data at the end of the power-down and after the wake. The results
are given below (bench leak, schematic, nominal, build/sim/srcbias_leak).

========  ================  ==========  ================  ========
Corner    Array (uA)        VSA (V)     VPRE (uA)         held_ok
========  ================  ==========  ================  ========
tt        0.0033            0.151       0.000             1
ss_cold   0.00011           0.195       0.000             1
ff_hot    0.446             0.401       0.0028            1
sf_hot    0.104             0.345       0.0022            1
fs_hot    0.146             0.250       0.0025            1
========  ================  ==========  ================  ========

With the cells on VSS the same array leaks 1.272 uA at ff_hot (reference run
of attempt 1). The footer saves 0.83 uA there, and the 0.55 uA target is met
with 0.10 uA to spare. VSA moves by less than 0.01 mV over the last 20 ms at
every corner. VSA is lowest at tt and ss_cold, where the array leaks least
and the diode's current falls off steeply with its gate voltage.

4 Hold margin in retention
==========================

The hold SNM is taken from the butterfly of one bitcell with WL and both
bitlines at VSS, its VDD port at VDD and its VSA port at the VSA that an
operating point of the whole power-down array gives for the same corner and
seed (bench hold, written by scripts/gen_retention.tcl, schematic, seeds 1 to
40, build/sim/srcbias_hold). The cell under test has its own VSA source, so
the forcing current of the butterfly sweep cannot move the array's VSA. The
square is measured by benches/cell_post.tcl.

HOLD_TABLE

5 Design failures
=================

The failures met in this attempt are listed with their cause and fix.

=====  ================================================  ==============================================  ==============================================
No.    Failure                                           Cause                                           Fix
=====  ================================================  ==============================================  ==============================================
1      The sweep deck read 1.52 uA at ff_hot with VSA    A candidate retention device, a 0.15/10 NMOS    Candidate moved to its own gate source. The
       on VSS instead of 1.27 uA                         with its gate on VDD, drew about 16 nA of gate  gate-on-VDD resistor was dropped for the diode,
                                                         tunnelling current from VDD, counted 16 times   because its gate current would come from VDD
2      PREB's source in leak.sp held an unbraced vdd     Tcl concat stripped the braces of {vdd} when    Value appended as a list, so it keeps its braces
       at 45 ns (attempt 1)                              the power-down step was added to the PWL
3      hold.sp took 55 s a run with 2 mV steps, about    Every point of the sweep solves the whole       20 mV steps (13 s a run), which read the hold
       an hour for 40 seeds at five corners              256-cell array                                  SNM 0.5 mV low at ff_hot
=====  ================================================  ==============================================  ==============================================

6 First attempt: array supply header
====================================

The first attempt kept the cell's ports and put a PMOS header between VDD and
an array supply VDDA. A 4/0.13 PMOS switch (gate PDS) held VDDA at VDD in
operation. In power-down a 0.5/0.13 diode-connected PMOS carried the array's
leakage, so VDDA settled about one PMOS threshold below VDD (1.00 V at
ff_hot). The array then leaked 1.088 uA at ff_hot against 1.272 uA on VDD,
a saving of only 14 %. The lv devices' off current barely depends on their
drain voltage, so a lower supply does little. A DC sweep of one column gave
1.10 uA at 1.02 V and still 0.71 uA at 0.32 V. Raising the NMOS sources with
the bodies on VSS gave 0.69 uA at 0.18 V and 0.53 uA at 0.30 V at ff_hot,
which led to the present design.

7 CPU time
==========

The table gives the wall time of one single-thread ngspice run, which is
close to its CPU time (build/sim/srcbias*). The cell figure is the mean over
its 80 runs at the corner (40 seeds at two temperatures), and the hold figure
the mean over 40 seeds.

CPU_TABLE
