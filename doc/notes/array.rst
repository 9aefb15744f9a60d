==============================================
Array column: bitcell, precharge, write driver
==============================================

1 Design
========

Each column holds 16 lcm_bitcell instances on one bitline pair, one
lcm_precharge and one lcm_wdrv. The bitlines idle at VPRE (0.8 V). During the
low phase PREB holds both lines at VPRE and the equaliser balances them. During
the high phase of a write, WEN and one data line turn on a two-high NMOS stack
that pulls BL (writing 0) or BLB (writing 1) to VSS while the wordline is on.
Every device is sg13_lv, with junction areas and perimeters for a single finger.

The device sizes are listed below.

=============  ========  ==========  ==========  ========================================
Block          Device    W (um)      L (um)      Sizing driver
=============  ========  ==========  ==========  ========================================
lcm_bitcell    xpd1/2    0.50        0.13        read SNM at ff_hot 125 C
lcm_bitcell    xpu1/2    0.15        0.28        write margin at -40 C, high node at ff_hot
lcm_bitcell    xpg1/2    0.20        0.13        read current, least off current
lcm_precharge  xpre1/2   0.80        0.13        restore of 60 fF at ss_cold
lcm_precharge  xeq       0.40        0.13        balance of the pair
lcm_wdrv       xen0/1    0.70        0.13        flip within 1 ns with 60 fF
lcm_wdrv       xdat0/1   0.70        0.13        as xen0/1
=============  ========  ==========  ==========  ========================================

The precharge n-wells are tied to VPRE. The enable devices of the write driver
are placed on the bitlines and the data devices on VSS, so the stack's middle
node never loads a bitline during a read.

2 Bitcell
=========

2.1 Sizing
----------

The kit gives a threshold mismatch of 3.9 mV um for lv NMOS and 2.2 mV um for
lv PMOS (sg13g2_moslv_mismatch.lib), so the sizes above give the sigmas below.

========  ===============  =================
Device    Area (um2)       sigma(VT) (mV)
========  ===============  =================
xpd       0.065            15.3
xpu       0.042            10.7
xpg       0.026            24.2
========  ===============  =================

The read SNM is set by the pull-down to access ratio (2.5) and by the pull-up's
hold on the high node. Because the bitlines sit at 0.8 V, the access device
pulls the high node towards VPRE with a gate drive of VDD - 0.8 V, which is
largest at ff_hot (1.32 V, 125 C). The binding SNM corner is therefore ff_hot at
125 C and not fs_hot. The write margin is set by the access device against the
pull-up and is worst at -40 C, at sf_hot and ss_cold alike. The pull-up length
trades the two: 0.13 um fails the write margin, 0.5 um fails the read SNM at
ff_hot, and 0.28 um meets both with the planned 20 mV to spare.

The lv NMOS shows a strong reverse short-channel effect. At ff_hot 125 C its off
current rises from 7.1 nA/um at L = 0.13 um to 41 nA/um at 0.35 um, and at
L = 0.13 um it is least near W = 0.2 um (1.7 nA for the device). Every NMOS in
the cell is therefore at minimum length.

2.2 Margins under mismatch
--------------------------

The table gives the mean, the sigma and the mean - 3 sigma of 40 mismatch seeds
(bench cell, schematic, seeds 1 to 40, build/sim/array). The limits are
100 mV for the read SNM and 200 mV for the write margin.

========  ======  =====  =====  ===========  =====  =====  ===========
Corner    T (C)   SNM    sigma  SNM - 3s     WM     sigma  WM - 3s
========  ======  =====  =====  ===========  =====  =====  ===========
tt        -40     267.4  10.0   237.4        405.3  21.8   340.0
tt        125     202.7  10.3   171.7        483.7  20.8   421.4
ss_cold   -40     267.5  10.0   237.5        296.1  22.3   229.2
ss_cold   125     220.9  10.1   190.7        371.1  21.4   306.7
ff_hot    -40     254.6  10.9   221.9        520.2  20.7   458.3
ff_hot    125     161.6  12.8   123.3        591.0  19.5   532.4
sf_hot    -40     264.7  10.2   234.1        296.5  22.0   230.5
sf_hot    125     213.3  10.2   182.9        370.0  21.1   306.6
fs_hot    -40     227.6  10.1   197.4        379.6  22.0   313.5
fs_hot    125     164.5  10.3   133.5        458.0  21.1   394.6
========  ======  =====  =====  ===========  =====  =====  ===========

All values are in mV. The worst read SNM is 123.3 mV (ff_hot, 125 C) and the
worst write margin is 229.2 mV (ss_cold, -40 C). The stretch row (130 mV at the
1.08 V corners) is met with 133.5 mV at fs_hot, 125 C.

The read SNM is the side of the largest square in the smaller lobe of the
butterfly, taken by benches/cell_post.tcl in the 45 degree rotated frame. The
write margin is the BL level at which q and qb cross while BL falls from VPRE
at 2 mV/ns with BLB at VPRE and WL at VDD. A ramp four times slower moves it by
2 mV.

2.3 Read current and leakage
----------------------------

The read current flows from BL at VPRE into the cell with q = 0 and WL at VDD.
The leakage is the VDD current of one cell holding data with WL low and both
bitlines at VSS. The table gives the nominal value at each corner's own
temperature and the mismatch mean - 3 sigma of the read current over both
temperatures (bench cell, schematic).

========  ===============  ======================  ==============
Corner    Read (uA)        Read, worst - 3s (uA)   Leakage (nA)
========  ===============  ======================  ==============
tt        59.8             45.7                    0.03
ss_cold   33.5             24.9                    0.002
ff_hot    77.8             68.2                    6.15
sf_hot    36.2             29.1                    0.67
fs_hot    45.7             37.6                    2.09
========  ===============  ======================  ==============

The read current is at least twice the 12 uA budget everywhere. The leakage at
ff_hot misses the 2.3 nA budget (section 5).

3 Precharge and write driver
============================

The precharge restores a bitline that the write driver has taken to VSS. The
write time runs from WL at 50 % to the crossing of q and qb, with WL and WEN
rising together 0.65 ns after CLK, so the bitline starts to fall only as the
wordline rises. Both figures are the worse of a write 0 and a write 1 (bench
prechg, schematic, build/sim/array_prechg). PREB, WL, WEN and the data lines
come from kit inverters with 80 ps input edges.

========  ==================  ================  ===============
Corner    restore_ns (ns)     write_ns (ns)     bl_cap_ff (fF)
========  ==================  ================  ===============
tt        1.16                0.26              43.4
ss_cold   1.88                0.50              42.7
ff_hot    0.73                0.18              45.1
sf_hot    0.92                0.44              43.2
fs_hot    1.24                0.34              43.2
========  ==================  ================  ===============

With the comparator stand-in raised to 43 fF, so that the bitline carries the
whole 60 fF budget, restore takes 2.53 ns and the write 0.63 ns at ss_cold, the
slowest corner for both. The limits are 4.5 ns for restore (the 5 ns low phase
less the 0.2 ns hold delay and 0.3 ns for the PREB edge) and 1 ns for the write.

4 Bitline capacitance
=====================

The bitline capacitance was measured as the charge that VPRE delivers while a
discharged bitline recovers, divided by its swing, at tt. The cell and driver
items come from the same deck with parts removed. The wire and the comparator
are the deck's own capacitors.

=============================================  ==========  ===========
Item on one bitline                            Budget      Measured
=============================================  ==========  ===========
16 access drains                               (20 fF)     2.9 fF
wire, cw_bl, 40 um at 0.2 fF/um                (20 fF)     8.0 fF
16 access drains and wire                      20 fF       10.9 fF
comparator input units (stand-in ccomp_bl)     28 fF       28.0 fF
precharge, equaliser and write-driver drains   12 fF       4.1 fF
total                                          60 fF       43.4 fF
=============================================  ==========  ===========

The 28 fF for the comparator is the budget value, held by a capacitor until
lcm_comp joins the bench. The charge includes the PREB overlap charge of the
three precharge devices, so the drain items read slightly high.

5 Design failures
=================

The failures met during sizing are listed with their cause and fix.

=====  ===================================================  ========================================================  =================================================
No.    Failure                                              Cause                                                     Fix
=====  ===================================================  ========================================================  =================================================
1      Write margin 160 mV at mean - 3 sigma (sf_hot,       Pull-up 0.15/0.13 too strong against a 0.20 um access     Pull-up lengthened
       -40 C) with the first sizes                          device
2      Read SNM 87 mV nominal at ff_hot 125 C with a        At 1.32 V the access device pulls the high node towards   Pull-up L 0.28 um and pull-down W 0.50 um
       0.15/0.5 pull-up                                     VPRE, and a weak pull-up lets the inverter gain collapse
3      Longer NMOS raised leakage instead of lowering it    Reverse short-channel effect of the lv NMOS               Every NMOS at L = 0.13 um
4      Precharge and write driver oversized about 2.5x      First cut sized by hand for the 60 fF line                Widths reduced to 0.8, 0.4 and 0.7 um
5      Cell leakage 6.15 nA at ff_hot against 2.3 nA        Off current of lv NMOS at ff_hot, 125 C (pull-down        Open, see below
                                                            3.3 nA, access 1.7 nA, pull-up 1.0 nA)
=====  ===================================================  ========================================================  =================================================

The leakage cannot be brought to the budget by sizing. Narrowing the
pull-down to 0.4 um (with a 0.25 um pull-up length) saves only 0.5 nA and
lowers the read SNM at ff_hot 125 C to 111 mV at mean - 3 sigma, below the
120 mV target. In power-down the
bitlines float, which removes most of the access device's share, leaving about
4.4 nA per cell, or 1.13 uA for 256 cells. The array alone therefore exceeds
the 1.0 uA macro limit, and the remedy has to come from the macro (for
example a raised array source in power-down with the cell bulk on the
substrate, which needs a separate bulk port).

6 CPU time
==========

The table gives the CPU time of one ngspice run of each bench on one thread,
nominal, at each corner. A full cell run with 40 seeds at all corners and both
temperatures (400 runs) takes 2.2 minutes on two cores.

========  ===============  ================
Corner    cell (s)         prechg (s)
========  ===============  ================
tt        0.63             6.63
ss_cold   0.45             6.90
ff_hot    0.43             6.48
sf_hot    0.41             6.17
fs_hot    0.64             6.24
========  ===============  ================
