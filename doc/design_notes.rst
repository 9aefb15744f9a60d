==========================
lugcellmargin design notes
==========================

1 Design
========

lugcellmargin is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2 built
from sg13_lv devices only. Sensing is timed. The wordline is on for the
clock's high phase, a two-stage continuous-time comparator follows each
bitline pair, and a static flip-flop captures it at the falling edge. The low
phase precharges the bitlines to the 0.8 V rail VPRE and balances the
comparators. In test mode a margin code switches off input-pair units on the
side of the expected data, so a cell must build 0, 20, 40 or 60 mV of extra
differential within the tester's high phase.

The bitcell, precharge, write driver and comparator are drawn (section 8),
and every bench simulates them from their extraction; the bias, decoder,
control, io and footer are schematics. A figure says which it comes from and
which run made it. Figures from hand runs (`signoff sim` of one bench, or a
scratch deck) say so where they stand.

Every block is a hand-written SPICE subcircuit in cells/, with the reason for
each size beside the device. The column slice (16 bitcells, precharge, write
driver and comparator) and the macro are typed out by scripts/gen_macro.tcl
into macro/. Every device carries junction areas and perimeters, and the wire
loads of the blocks that are not drawn are capacitors named cw_* with their
length at 0.2 fF/um.

The blocks and their transistor counts are listed below.

=============  ===========  ====================================================
Block          Transistors  Contents
=============  ===========  ====================================================
lcm_bitcell    6            6T cell, pull-down sources on the array ground VSA
lcm_precharge  3            two PMOS to VPRE and a PMOS equaliser
lcm_wdrv       4            two-high NMOS pull-down on each bitline
lcm_comp       76           two-stage comparator, 16 unit stacks a side, X
                            clamps, balance and output reset gates
lcm_bias       50           IBIAS diode, its power-down switches, the clamp
                            references, the VBS filter and the VTR replicas
lcm_arraysw    17           array ground footer with retention diode
lcm_rowdec     228          NAND predecoders, 17 NOR3 rows with drivers and
                            clamps, replica row
lcm_ctrl       239          input latches, cycle timing, skew decode,
                            power-down flip-flop, header, decaps
lcm_io         45           D latch, sense gate, capture flip-flop with its
                            wake reset, Q driver and clamp (16 instances)
=============  ===========  ====================================================

The macro holds no feedback amplifier and no self-biased block. The
comparator is an open-loop comparator, balanced by a switch in every low
phase, and the bias line VBN is a plain mirror from the IBIAS pin. Stability
and start-up checks therefore do not apply. The wake of VBN after power-down
is the nearest case and is held by the pd_wake row (section 5.5).

IBIAS is 10 uA, fed by every bench from its own rail through a 1:1 PMOS
mirror. Each comparator draws 30 uA nominal from VDD (20 uA tail and 10 uA
sink).

2 Array column
==============

2.1 Design
----------

Each column holds 16 lcm_bitcell instances on one bitline pair, one
lcm_precharge and one lcm_wdrv. The bitlines idle at VPRE. During the low
phase PREB holds both lines at VPRE and the equaliser balances them. During
the high phase of a write, WEN and one data line turn on a two-high NMOS stack
that pulls BL (writing 0) or BLB (writing 1) to VSS while the wordline is on.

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
sit on the bitlines and the data devices on VSS, so the stack's middle node
never loads a bitline during a read. The pull-down sources of every cell are
on the array ground VSA, and every NMOS body is on VSS (section 5).

2.2 Bitcell sizing
------------------

The kit gives a threshold mismatch of 3.9 mV um for lv NMOS and 2.2 mV um for
lv PMOS, so the sizes above give the sigmas below.

========  ===============  =================
Device    Area (um2)       sigma(VT) (mV)
========  ===============  =================
xpd       0.065            15.3
xpu       0.042            10.7
xpg       0.026            24.2
========  ===============  =================

The read SNM is set by the pull-down to access ratio (2.5) and by the
pull-up's hold on the high node. Because the bitlines sit at 0.8 V, the access
device pulls the high node towards VPRE with a gate drive of VDD - 0.8 V,
which is largest at ff_hot (1.32 V, 125 C). The binding SNM corner is
therefore ff_hot at 125 C and not fs_hot as the plan expected. The write
margin is set by the access device against the pull-up and is worst at -40 C,
at sf_hot and ss_cold alike. The pull-up length trades the two: 0.13 um fails
the write margin, 0.5 um fails the read SNM at ff_hot, and 0.28 um meets both.

The lv NMOS shows a strong reverse short-channel effect. At ff_hot 125 C its
off current rises from 7.1 nA/um at L = 0.13 um to 41 nA/um at 0.35 um, and at
L = 0.13 um it is least near W = 0.2 um (1.7 nA for the device). Every NMOS in
the cell is therefore at minimum length.

The read SNM is the side of the largest square in the smaller lobe of the
butterfly, taken by benches/cell_post.tcl in the 45 degree rotated frame. The
write margin is the BL level at which q and qb cross while BL falls from VPRE
at 2 mV/ns with BLB at VPRE and WL at VDD. A ramp four times slower moves it
by 2 mV. The read current flows from BL at VPRE into the cell with q = 0 and
WL at VDD. The figures at every corner and both temperatures, with 40 seeds,
are in section 6.

2.3 Precharge and write driver
------------------------------

The precharge restores a bitline that the write driver has taken to VSS. The
write time runs from WL at 50 % to the crossing of q and qb, with WL and WEN
rising together 0.65 ns after CLK, so the bitline starts to fall only as the
wordline rises. Both figures are the worse of a write 0 and a write 1 (bench
prechg, own rows precharge_restore and write_time). PREB, WL, WEN and the data
lines come from kit inverters with 80 ps input edges. The bench carries a
28 fF stand-in for the comparator, the budget value, so that the line holds
the whole 60 fF budget less the drains it has. The restore limit of 4.0 ns is
the 5 ns low phase less 1 ns for the precharge start after CLK falling, and
the write limit is 1 ns. The figures at every corner are in section 6.

2.4 Bitline capacitance
-----------------------

The bitline capacitance is the charge that VPRE delivers while a discharged
bitline recovers, divided by its swing (bench prechg, figure bl_cap_ff). The
cell and driver items come from the same deck with parts removed, at tt. The
wire and the comparator are the deck's own capacitors, and the comparator's
input capacitance was measured separately by an AC run at balance (section
3.3, step 5). The item figures are hand runs of the prechg deck with parts
removed; the totals at tt are the CI run's bl_cap_ff. The table compares each item with the plan's budget.

=============================================  ==========  ================
Item on one bitline                            Budget      Schematic
=============================================  ==========  ================
16 access drains                               (20 fF)     2.9 fF
wire, cw_bl, 40 um at 0.2 fF/um                (20 fF)     8.0 fF
16 access drains and wire                      20 fF       10.9 fF
comparator input units, prechg stand-in        28 fF       28.0 fF
comparator input units, lcm_comp at balance    28 fF       16 to 17 fF
precharge, equaliser and write-driver drains   12 fF       4.1 fF
total with the stand-in (bl_cap_ff at tt)      60 fF       43.4 fF
total with lcm_comp                            60 fF       about 32 fF
=============================================  ==========  ================

The charge includes the PREB overlap charge of the three precharge devices,
so the drain items read slightly high. The extracted figure waits for the
slice layout (pending, slice_layout).

3 Sense comparator and bias
===========================

3.1 Design
----------

lcm_comp is the uncompensated two-stage comparator. M1 and M2 are the NMOS
pair, M3 (diode) and M4 the PMOS mirror, M5 the tail, M6 the PMOS
common-source stage driven from the first-stage output X, and M7 its sink.
BL drives M2 (INP) and BLB drives M1 (INN), so OUT is high when BL is above
BLB. lcm_bias holds the diode M8, which takes IBIAS through an NMOS switch and
drives the VBN line to the M5 and M7 gates of all 16 columns, and the two
clamp references VCL and VCH.

Each side of the pair is 16 unit stacks, an input device (W/L 0.25/0.55 um)
whose gate sits on the bitline and its own series switch (0.25/0.13 um) in the
drain, so that LVS compares the layout unit by unit. The switches of units 1
to 3 (group A) take E1A or E2A, units 4 to 6 (B) E1B or E2B, units 7 and 8
(C) E1C or E2C, and those of units 9 to 16 are tied on. Code 1 leaves 13 of
16 units on the weakened side, code 2 leaves 10 and code 3 leaves 8. The
bitline load does not depend on the code, and the switches cost no tail
headroom.

Two clamps hold X near D once a read has cut one side of the pair off. The
NMOS clamp xcn (drain D, source X, gate VCL) conducts when X falls below D,
and the PMOS clamp xcp (source X, drain D, gate VCH) when X rises above it.
At balance X equals D, so neither carries current. VCL and VCH come from
replicas in lcm_bias: half of M3 at half the comparator's current sets a copy
of D, and a device 20 clamp widths wide at 5 uA above (VCL) or below (VCH) it
sets the gate, so a clamp sits about 0.25 uA of density short of conduction
at balance. A clamp that carries current pulls it through M3, and M4 mirrors
the same again into X, so a clamp holds X once it carries half the tail.

During the low phase a transmission gate (BAL, BALB) ties X to D, and a
second one ties OUT to VTR, the trip point of the io's sense gate taken from
replicas in lcm_bias, so every read starts from balance with OUT on the
level that decides. The skew stays on through the balance: releasing it with
BAL lets the unit switches' charge favour the expected data and blinds the
low codes (design review, finding P6). PDN low turns on a small PMOS that
pulls X to VDD and holds M6 off.

The sinks M7 sit on VBS, a copy of VBN through a low-pass filter in
lcm_bias, so that the outputs' swing kicks VBS and not the tails, whose
current sets every column's threshold.

The following table lists the devices.

========  ==================  =========  ======================================
Device    Size (um)           Current    Set by
========  ==================  =========  ======================================
M1, M2    16 x 0.25/0.55      10 uA      offset area, CMR at both ends
switches  0.25/0.13 a unit    0.6 uA     unit width, drop below 1 mV
M3, M4    12/0.3, 2 fingers   10 uA      VDS1 at fs_hot with inputs at 0.8 V,
                                         against M6's Miller load
M5        4 x 1.1/0.5         20 uA      VDS5(sat) at ss_cold, wake time
M6        12/0.3, 2 fingers   10 uA      S6/S4 = 2 S7/S5 = 1
M7        2 x 1.1/0.5         10 uA      output slew into the sense gate, on
                                         VBS
xcn       0.5/0.13            0 to 10    X above D - 0.3 V with both clamps
xcp       1/0.13              0 to 10    X below D + 0.2 V
M8        2 x 1.1/0.5         10 uA      IBIAS = 10 uA, 5 uA a bias unit
BAL gate  3/0.13 N            none       X - D at code 3 with the skew on
          1.5/0.13 P                     the PMOS opens last, so it is kept
                                         narrow against its charge
reset     1/0.13 N and P      none       OUT onto VTR within the low phase
PDN PMOS  0.3/0.13            none       holds X only
========  ==================  =========  ======================================

3.2 Kit figures
---------------

The square-law figures below come from benches/kit.sp and
scripts/kitparams.tcl (bench kit, schematic, at tt, ss_cold and fs_hot, hand
runs of `signoff sim`; the CI run does not run the kit bench, as no row uses
it). The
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
corner: 3.9 mV um for lv NMOS and 2.2 mV um for lv PMOS, with 0.5 % um and
0.33 % um of current-factor mismatch.

3.3 Sizing
----------

The steps follow the course notes "Comparator" (translated title), section
"Design of a comparator with NMOS inputs", in their order.

1. Sink current. The output drives one sg13g2_nand2_1 input and 5 fF of wire,
   about 12 fF with the M6 and M7 drains. 10 uA slews this at 0.8 V/ns, so
   half a swing takes about 0.6 ns, inside the 1.1 ns allowed for 100 mV.
2. M6 and M7. M7 is two bias units (1.1/0.5), in moderate inversion, so that
   the M7 to M8 ratio holds to a few percent. Bias units in weak inversion
   (4/1) were tried first and drifted by up to 14 % through DIBL.
3. Gain. With gm/Id near 15 /V and the lambdas of section 3.2 the second
   stage gives about 35 and the first stage about 30 (31 at ff_hot in a hand
   run),
   so 0.1 mV of input moves the output by tens of millivolts and the DC
   sweeps resolve the trip point to 0.1 mV.
4. Tail current. 20 uA (four bias units) leaves 10 uA a side, and the
   comparator draws 20 + 10 uA nominal, 27 to 34 uA over the corners with
   channel-length modulation, inside the 35 uA budget.
5. M1. Gain does not set the pair, offset and the common-mode range do. 16
   units of 0.25/0.55 um give 2.2 um2 a side, so the pair alone has
   sqrt(2) x 3.9 / sqrt(2.2) = 3.7 mV of offset sigma. The input capacitance
   from an AC run at balance (a hand run) is 16 to 17 fF, against 28 fF
   budgeted.
6. M5 and the 0.7 V check. At ss_cold VGS1 is 0.50 V with the body effect, so
   at a 0.7 V common mode the tail sits near 0.2 V and M5, with VBN at 0.48 V
   and Vth at 0.37 V, stays in saturation. The transient cmr search reads its
   low end at 0.67 V at ss_cold on the extracted comparator (hand run of
   `signoff sim ... comp cmr --samples 0`), against 0.52 V for the first
   circuit: the clamps and the wider mirror load X.
7. M3 and the 0.8 V check. At fs_hot with both inputs at 0.8 V, VGS1 is
   0.31 V and the tail sits at 0.47 V. The first circuit's M3 of 6/0.3 in one
   finger gave VSG3 = 0.44 V and VDS1 = 0.17 V, which left no room for X to
   move below D without M2 leaving saturation. A single wide finger needs
   more VSG than the same width in fingers of 5 to 6 um (hand sweeps at
   fs_hot: 24 um in one finger 0.44 V, in four fingers 0.34 V). M3 is 12/0.3
   in two fingers, which gives VSG3 = 0.39 V and VDS1 = 0.22 V. The plan asks
   for 0.3 V, which takes 40/0.13 in eight fingers (VDS1 = 0.30 V). M6
   follows M3 by the offset rule, so X then carries M6's Miller capacitance
   and both stages lose gain at L = 0.13 um: a 20 mV step no longer crossed
   VDD/2 within 1.5 ns at fs_hot, ff_hot and sf_hot, and comparator_cmr
   failed (hand run of `signoff sim ... cmr`). At L = 0.3 um, 24 um in four
   fingers (VDS1 = 0.27 V) left 18 mV of output margin in the same step at
   ss_cold (scratch deck), and 12/0.3 keeps the cmr row with margin. M3 and M4 add sqrt(2) x 2.2 / sqrt(3.6) = 1.6 mV
   times gm3/gm1 to the offset.
8. M6 from the offset rule. S7/S5 = 2/4, so S6/S4 = 2 S7/S5 = 1 and M6 equals
   M4. The systematic offset, from the nominal comp runs, is 0.3 mV at most
   over the corners (hand run, extracted comparator).
9. M8. Two bias units carry IBIAS = 10 uA. The PDSN switch is 8/0.13 um
   because its VGS is only VDD - VBN, about 0.6 V at ss_cold.

3.4 Skew units
--------------

The threshold of code k comes from the width ratio of the two sides at equal
current. It follows the absolute temperature closely, and the ratio between
ss_cold and fs_hot stayed at 1.7 for every pair geometry tried (0.22/0.5 to
0.15/1.2), so the code-3 ratio was centred on the corner spread. The groups
of 3, 3 and 2 units give side ratios of 16/13, 16/10 and 16/8, whose
thresholds follow about c ln(16/N_on) and so step evenly: 12, 29 and 44 mV at
ss_cold and 21, 49 and 74 mV at fs_hot (comp bench, polarity 0, nominal run,
extracted comparator, hand runs of `signoff sim ... comp --samples 0`). The
first groups of 4, 3 and 1 gave a code-2 to code-3 step of one unit. The
thresholds at every corner, as the mean of 40 seeds, are in section 6.

3.5 Bias and wake
-----------------

Each comparator puts four bias units (2.2 um2 of gate) on VBN and two on
VBS, and each line carries 24 fF of wire across 16 slices. After power-down
VBN is recharged from 0 V by IBIAS. The pd bench measures the wake from the releasing CLK falling
edge to VBN inside the band it holds in operation (own row pd_wake, section
6).

lcm_bias also holds the replicas of D that set VCL and VCH (section 3.1). The
VCL branch takes 10 uA and the VCH branch 5 uA, both from bias units, and a
5 uA PMOS reference feeds VCL. VCL and VCH carry 0.2 pF MOS capacitors, each
biased in inversion. At tt and ss_cold the VCL source runs out of headroom and
VCL sits about 80 mV below VDD, so the NMOS clamp there limits X against VDD
rather than against D.

A 0.4 pF NMOS capacitor on VBN was tried and taken out again: at 0.32 to
0.48 V its gate sits near threshold, so it gave little capacitance, and three
times its width left the excursion in the screen bench unchanged (section 9).

VBS follows VBN through an NMOS resistor (1/1 um, gate on VDD, about 8 kOhm
at tt and 15 kOhm at ss_cold) onto a 0.2 pF PMOS capacitor to VDD, and is
grounded in power-down with VBN. No DC current flows in the resistor, so the sinks keep
the offset rule exactly. The filter's time constant, 2 to 4 ns, is short
against the wake: with 54 kOhm (18 ns) VBS lagged VBN after a wake, the sinks
were still off at the first two reads and they returned all ones (pd bench at
tt, held_bits 224). A mirror from a VBN unit into a diode of its own was
tried first and moved the code-0 trip point by up to 2.6 mV (section 10).

VTR comes from eight copies of the io's sense gate (SE high, input tied to
output), 7 uA a copy at tt (56 uA in all) from VDDP, off in power-down with
the header. Four copies let VTR sag by 0.15 V at the release in a scratch
run at tt; eight hold it within a few mV of where OUT is released. A 0.6 pF
MIM capacitor on VTR changed no decision in the scratch runs and was taken
out with the one on VBS (section 10).

3.6 Benches
-----------

comp.sp and cmr.sp share the netlist benches/comp_tb.inc and the search
benches/cmr_search.inc. Control signals reach the comparator through kit
inverters, the inputs through 1 kOhm, and IBIAS through a PMOS mirror from the
bench rail. The trip point is found by a 1 mV sweep through VPRE followed by
a 20 uV sweep over 3 mV around the crossing. The cmr search bisects between a
passing and a failing common mode, which assumes one boundary in the range.

The balance leaves OUT on VTR, the sense gate's trip point, which lies 15 to
60 mV below VDD/2 at most corners. So that neither sign can pass with OUT
standing still, the cmr search passes a sign only when OUT, 1.5 ns after the
release, is beyond both VDD/2 and VTR on that sign's side. comp_tb.inc loads
OUT with the io's sense gate, device for device, instead of a kit NAND2.

4 Periphery logic
=================

4.1 Design
----------

The periphery is three hand-written transistor-level subcircuits on sg13_lv
devices, with kit standard cells only in the benches. All of them run from the
switched supply VDDP, except the power-down flip-flop, the PDS and PDSN
drivers, the PREB driver and the header, which sit on VDD in lcm_ctrl.

The row decoder turns the address complements into two 2-to-4 NAND
predecoders with active-low lines. Each row gate is a NOR3 of one line from
each predecoder and WLENB, followed by a skewed inverter and a 4 um PMOS
wordline driver. WLENB drives the PMOS next to the row gate output, because it
is the last input to arrive. A 0.3 um NMOS clamp with gate PDS holds each
wordline low while VDDP is off. The replica row WLR is the same row circuit
with both predecoded inputs tied low, loaded like a real wordline (32 access
gates of 0.2 um and 26 fF for 130 um of wire). The replica load follows the
access width of lcm_bitcell and must be changed with it.

The ten input latches (CE, WE, A0 to A3, TM, MC0, MC1, MPOL) are transparent
while LOPEN is high. Their input stage is a clocked inverter, so a pin drives
gates only. A transmission gate would connect the pin to p+ diffusions in the
VDDP n-well, which are forward biased from a high pin in power-down. CE and WE
are combined with PDS after the latch, so both read as 0 while PDS is high.
The cycle signals are built as follows.

=========  ===============================  ===================================
Signal     Logic                            Note
=========  ===============================  ===================================
LOPEN      not(CLK + WLR)                   latches open only after the
                                            replica wordline has fallen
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
and no fixed delay chain is used. The skew enables are decoded from the
latched pins: with t1 = TM.MPOL and t0 = TM.not(MPOL), E2A = not((MC0 +
MC1).t1), E2B = not(MC1.t1), E2C = not(MC0.MC1.t1), and E1x likewise with t0.

The D latch in lcm_io has the same clocked-inverter input as the control
latches and drives DL and, through one inverter, DLB. The sense gate is
AND(COUT, SE). The capture flip-flop is a static master-slave pair of
transmission-gate latches clocked by CAPCLK and a local inverter. The slave
node holds not(Q), so the Q driver is a single inverter (2 um PMOS, 2 um
NMOS). A 1 um NMOS clamps Q low in power-down and after the wake until the
first read, from the reset node of section 4.4.

4.2 Cycle timing
----------------

The figures below come from benches/seq.sp (lcm_ctrl, lcm_rowdec and two
lcm_io on the schematic, bench seq). Times are from CLK at 50 % at the
control's pin. Edges marked "start" and "off" are taken at 10 % or 90 % of the
supply, the others at 50 %. The rows wordline_delay, clock_to_q, edge_order,
latch_reopen and skew_held hold the figures that gate CI.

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
CLK falling to SE 50%                  0.65   1.06     0.47    0.81    0.85
CLK falling to Q at the pin (q_ns)     0.29   0.49     0.19    0.34    0.37
=====================================  =====  =======  ======  ======  ======

At every corner PREB, BAL and BALB are off before the wordline starts, and
the wordline is off before balance and precharge start (edges_ok = 1). The
highest level reached by an unselected wordline in the four access cycles is
below 0.2 mV (glitch_mv). DL and DLB stay constant while WL3 is high, with A
and D changed 0.35 ns after CLK rising (dl_hold_ok = 1). The skew enables stay
constant through the read in which TM, MC and MPOL change 0.35 ns after CLK
rising, and take the new code before the next cycle (e_hold_ok = 1).

4.3 Setup and hold
------------------

Hold is measured from CLK rising to LOPEN below 20 % and both LOPENB nodes
above 80 %. Setup is the delay from a pin edge in the low phase to its effect
(predecoded lines, DL and DLB, wel, cel), less the delay from CLK rising to
the gate where that effect is used (WLENB falling, WEN rising, clkb falling).
The test pins are given separately, as the delay from TM to the last skew
enable.

=====================================  =====  =======  ======  ======  ======
Figure (ns)                            tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
hold_ns                                0.18   0.27     0.13    0.22    0.23
setup_ns (CE, WE, A, D)                0.26   0.42     0.19    0.33    0.35
setup_tm_ns (TM, MC0, MC1, MPOL)       0.52   0.85     0.39    0.70    0.67
=====================================  =====  =======  ======  ======  ======

The datasheet states a hold of 0.35 ns for every input, a setup of 0.5 ns for
CE, WE, A and D, and 1.0 ns for TM, MC and MPOL. The seq bench changes A, D,
WE, TM, MC and MPOL 0.35 ns after CLK rising at every corner without effect,
and rw changes every input 0.5 ns after CLK rising.

4.4 Power-down sequencing
-------------------------

PD reaches the power-down flip-flop through an always-on latch that is open
while CLK and the replica wordline WLR are both low, as the CE latch is. The
latch output forces CE and WE to 0 and sets the flip-flop, so a stopped clock
enters power-down at once, and PD rising in a high phase, even during a
write, waits for that access to end. Waking is unchanged: power-down is
released only at a CLK falling edge.

The always-on logic is listed below. Every gate sits on VDD.

==========  =======================================  =================================
Node        Logic                                    Note
==========  =======================================  =================================
pen         not(CLK + WLR)                           NMOS side of the latch
pdx         not PD while CLK and WLR are low         PMOS side and keeper take CLK and
                                                     WLR directly
pdl         not pdx                                  latched PD
pdf         not(pdx . PDSN)                          forces CE, WE and rd to 0
mstb        not(pclkb . mst + PD . pdl)              master
pstb        not(pclkb . mst + CLK . pst + PD . pdl)  slave
==========  =======================================  =================================

The flip-flop is set by PD and pdl together and cleared by PD alone, so PD
falling releases at the same edge as before: in a high phase at that phase's
falling edge, in a low phase after a full rising and falling edge, and with
CLK stopped low only once the clock restarts and falls. pdf holds CE and WE
at 0 from the latch output until the releasing edge has switched the header
back on. The devices that are off in power-down are 0.3/0.3 um PMOS or
minimum NMOS, and the always-on leakage at ff_hot was 60 nA, against 49 nA
without the latch, and is 66 nA with the wake reset of the bench's two io
bits. pst drives PDSN through a 3 um, L = 0.3 um PMOS and PDS through a
two-high stack of 4 um NMOS, both sized for leakage first. PDS high
turns the header off and turns on a 1 um NMOS that empties VDDP, and PREB is
held at VDD by the PREB NAND on VDD.

The seq bench keeps its three wakes and adds two cases. PD rising 0.5 ns
before CLK on a write to word 6 drops the write: no wordline passes 10 % of
VDD and WEN stays low (pd_write_ok). PD rising 0.35 ns after CLK on the next
write lets it complete, and PDS rises after CLK falls and before the next
rising edge (pd_latch_ok). The figures below are hand runs of the seq bench
at commit 6fff704, with the capture flip-flop's wake reset (schematic
periphery, nominal).

=====================================  =====  =======  ======  ======  ======
Figure                                 tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
CLK falling to PDS 50% (ns)            0.68   0.98     0.56    0.91    0.88
PD to cel falling, setup_pd_ns (ns)    0.21   0.33     0.16    0.28    0.26
setup_ns, CE WE A D (ns)               0.26   0.42     0.19    0.33    0.35
CLK falling to PDS, PD in a high       1.30   2.03     0.95    1.57    1.72
phase (ns)
highest wordline, dropped write (mV)   1.1    0.1      3.0     0.2     0.1
CLK falling to VDDP at 90% (ns)        2.45   2.98     2.28    3.16    3.51
Always-on leakage, less header (nA)    1.03   0.09     66      19      24
=====================================  =====  =======  ======  ======  ======

PD therefore needs the same 0.5 ns setup to the rising edge as CE. An edge
inside that window may be taken in that low phase or the next, and either
way an access that has started runs to its end.

The capture flip-flops are reset from power-down until the first read. The
header is gated by PDS itself, so VDDP starts to return only once PDS has
fallen, and a reset gated by PDS lets go while VDDP is still below 0.3 V.
Without a reset the slave woke in whatever state the ramp left it. After a
long power-down every bit read 1, because s carries the Q driver's 2 um gates
and is the slower node, and after a power-down too short to empty VDDP the old
word came back. The reset node in each lcm_io is charged from PDS through a
diode and keeps its charge after the release. It holds sb low, so the slave's
keeper sets s and Q reads 0, and it drives the Q clamp, which holds Q while s
still lags the ramp. SE clears it early in the first read, so the capture at
the falling edge is not opposed. The devices are listed below.

=====  ======================  ==========  =========================================
Name   Connection              W/L (um)    Purpose
=====  ======================  ==========  =========================================
xnr1   sb to VSS, gate PDS     0.3/0.13    sets the slave at entry, while VDDP is
                                           still up
xnrd   PDS to reset, diode     0.3/0.13    charges reset in power-down, to PDS less
                                           one threshold
xnr2   sb to VSS, gate reset   0.6/0.13    holds sb through the ramp and until the
                                           first read
xnrc   reset to VSS, gate SE   0.15/0.13   clears reset at the first read
xcl    Q to VSS, gate reset    1/0.13      Q clamp, was 0.3 um on PDS
=====  ======================  ==========  =========================================

In the seq bench's power-downs reset reaches 0.6 to 0.8 V at ss_cold, 0.8 to
1.0 V at tt and 1.0 to 1.1 V at ff_hot, and xnr2 is sized to the lowest. xnr1
is needed because at ss_cold that level does not overcome xps4 while VDDP is
still up. xnrc is kept at L = 0.13 um, because at L = 0.5 um it leaked 18 nA
at ff_hot against 2 nA. The Q path gains only the clamp's larger drain on Q.
sb gains two small drains, SE one gate and PDS two gates and the diode, and
the seq bench's stand-in loads for the other 14 bits follow them.

Before the reset was chosen, scratch copies of the seq bench were run at the
five corners with Q and the slave saved over its four wakes, two io bits
each. The table gives the highest Q in the first 5 ns after a release, in mV.

===============================================  =====  =======  ======  ======  ======
Candidate                                        tt     ss_cold  ff_hot  sf_hot  fs_hot
===============================================  =====  =======  ======  ======  ======
no reset                                         1169
sb held by the diode node alone, clamp on PDS    173    727      169     194     149
as above, clamp of 2 um on the diode node        36     402      7       26      4
node held at 0 V from PDS, PMOS pull-up on s     83     93       71      81      65
present reset                                    10     17       15      14      9
===============================================  =====  =======  ======  ======  ======

The second candidate failed at ss_cold after a power-down entered with Q at
1, because the diode node alone could not set the slave while VDDP was up. A
node held at 0 V drives a PMOS pull-up at full gate drive, but VDDP couples
it up through that PMOS's gate, and the slave still lags the ramp.

The row pd_q_after_wake holds the reset in the pd bench. Its figure q_wake_v
is the highest Q of any bit from PDS falling to CAPCLK rising in the first
read, in both wakes, and must stay at or below 0.1 V. Hand runs of commit
54afa6f on one core, after make netlists layout, read as follows at tt and
ff_hot.

::

    signoff sim signoff/lugcellmargin.toml pd --corner tt -j 1 --out build/sim/pd
    signoff sim signoff/lugcellmargin.toml pd --corner ff_hot -j 1 --out build/sim/pd_ff_hot

=============================  ======  ======
Figure                         tt      ff_hot
=============================  ======  ======
q_wake_v (V)                   0.011   0.014
held_bits                      256     256
stopped_bits                   128     128
wake_ns                        42.48   42.69
leak_ua                        0.0047  0.677
entry_stopped_ns               1.15    0.88
entry_running_ns               1.22    0.92
vsa_drift_mv                   0.000   -0.006
preb_pd_v (V)                  1.20    1.32
=============================  ======  ======

A scratch run of the same deck with the former lcm_io read q_wake_v = 1.198 V
at tt, all 16 bits high after the first wake and the old word after the
second.

The other three corners of the pd bench were not run with the reset. Against
hand runs of commit c206dac at the five corners of the seq bench, CLK falling
to Q moved by at most 1.3 ps (0.49287 to 0.49304 ns at ss_cold), SE falls 7
to 14 ps later under its larger load and PDS 5 to 7 ps later. The access
bench at tt (hand run of commit 54afa6f) reads q_ns = 0.279 ns at 25 C,
0.275 ns at -40 C and 0.282 ns at 125 C, and the CI run of commit 10fc6c6
read 0.279 ns at 25 C.

4.5 Header
----------

The header is one PMOS of W = 80 um (ng = 8) and L = 0.3 um. Across L from
0.3 to 1 um the ratio of on-current at 50 mV (fs_hot, the weakest corner) to
off-current at ff_hot is nearly constant, about 4.4 uA per nA, while a stack
of two L = 0.13 um devices reaches only 2.6. The shortest of those lengths
gives the smallest device, and 80 um keeps the off-current at ff_hot below the
0.15 uA budget. Ten 0.65 pF MOS capacitors (W = 10 um, L = 5 um) on VDDP
carry the edge currents. The seq bench loads VDDP with the periphery and a
2.1 kOhm resistor that stands in for 16 comparators at 35 uA.

=====================================  =====  =======  ======  ======  ======
Figure                                 tt     ss_cold  ff_hot  sf_hot  fs_hot
=====================================  =====  =======  ======  ======  ======
Header leakage in power-down (nA)      0.38   0.0004   137     74      22
Average VDDP droop, 20 to 60 ns (mV)   39     37       42      44      48
Peak VDDP droop (vddp_droop_mv)        73     61       92      74      84
=====================================  =====  =======  ======  ======  ======

The header leakage is the device's channel current with VDDP held at 0 V.

5 Array retention in power-down
===============================

5.1 Design
----------

The array keeps its data in power-down with its own ground VSA raised above
VSS. The pull-down sources of every bitcell are on VSA, while every NMOS body
stays on VSS (the substrate) and the pull-ups stay on VDD. The footer
lcm_arraysw joins VSA to VSS. In normal operation its NMOS switch (gate PDSN)
holds VSA within a few mV of VSS. In power-down PDSN is low and a long
diode-connected NMOS in parallel carries the array's leakage, so VSA settles
where the diode and switch currents equal the array current. A raised VSA
gives the access devices a negative gate-source voltage (WL is clamped to
VSS) and the off pull-downs a reverse body bias, which lowers the lv NMOS off
current far more than a lowered supply would.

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

======  ==============  =========  ==========================================================
Device  W (um)          L (um)     Sizing driver
======  ==============  =========  ==========================================================
xsw     16 x 2.5 = 40   0.13       read bounce of 16 cells below 20 mV at ff_hot (19 ohm)
xret    0.15            8          VSA near 0.40 V at ff_hot, array below 0.55 uA
======  ==============  =========  ==========================================================

The switch is one 2.5 um finger under each column. Its on resistance is
560 to 1100 ohm um over the corners and temperatures (lv NMOS, VGS = VDD).
Its off current at VGS = 0 is about 3.5 nA per um at ff_hot, so in power-down
it sinks about 0.14 uA in parallel with the diode. The diode length was chosen
from a DC sweep of the array current against VSA and of the footer's current,
from which VSA follows as the crossing (hand runs of a scratch sweep deck,
not kept). A diode of L = 4 um gives 0.34 V and
0.49 uA at ff_hot, L = 8 um gives 0.42 V and 0.43 uA, and L = 12 um gives
0.47 V and 0.40 uA. L = 8 um leaves about 0.1 uA to the array budget with the
cells' supply still above 0.9 V.

No decoupling capacitor is placed on VSA. The read charge of 16 columns is
about 0.8 pC in the first nanosecond of the high phase, which a capacitor
could only hold down with tens of pF, so the switch's resistance sets the
bounce. The macro carries 51 fF of wire on VSA (cw_vsa, 256 um of grid).

5.2 VSA in operation
--------------------

The leak bench (benches/leak.sp, typed out by scripts/gen_retention.tcl)
holds 256 bitcells in a checkerboard on VSA through lcm_arraysw, with one
lcm_precharge and one lcm_wdrv a column and 28 fF for the comparator on each
bitline. Four cycles on row 0 (read, write inverse, write back, read) precede
the power-down. In a hand run of that bench at the five corners (schematic,
nominal) the average VSA over the four cycles stayed below 1 mV and its peak
in a read reached 19.6 mV at ff_hot, with the write peak close to the read
peak. The read current flows only while the bitline discharges, which keeps
the average low. A write flips the cell, after which the bitline still at
VPRE discharges through the new low node like a read. VSA is back below
20 mV 0.3 ns after PDS falls at every corner.

The locked margins are judged with VSA on VSS, as the cell bench holds it.

5.3 Leakage
-----------

In power-down the footer switch is off, the wordline clamps hold every
wordline at VSS, PREB is held at VDD by its always-on driver, and the row,
write and data drivers lose their periphery supply, so the bitlines float.
The leak bench runs a 100 ms power-down and takes the average VDD current
over its last 20 ms (figures array_leak_ua, vsa_v, vpre_leak_ua and
held_ok). The whole macro's figure, which the powerdown_leakage row holds, is
taken by the pd bench (section 6).

The leakage budget at ff_hot is compared with the parts measured below
(CI run of commit 85d1676, extracted bitcells; the header and always-on
parts from hand runs of the seq bench, schematic). The whole macro and the
capture flip-flop reset come from a hand run of the pd bench at commit
54afa6f, which read 0.677 uA against 0.641 uA before the reset (section 4.4).
The reset's share is the diode current into xnrc, about 2 nA a bit.

==============================================  ==========  =====================================
Part                                            Budget      ff_hot
==============================================  ==========  =====================================
array on the footer (leak bench)                0.60 uA     0.446 uA
header switch                                   0.15 uA     0.137 uA (seq)
clamps, PD flip-flop, PDS, PDSN, PREB drivers   0.10 uA     0.060 uA (seq)
capture flip-flop reset, 16 bits                            0.036 uA (pd)
whole macro (pd bench, leak_ua)                 1.0 uA      0.677 uA
==============================================  ==========  =====================================

5.4 Hold margin in retention
----------------------------

The hold SNM is taken from the butterfly of one bitcell with WL and both
bitlines at VSS, its VDD port at VDD and its VSA port at the VSA that an
operating point of the whole power-down array gives for the same corner
(bench hold, typed out by scripts/gen_retention.tcl). The cell under test has
its own VSA source, so the forcing current of the butterfly sweep cannot move
the array's VSA. The square is measured by benches/cell_post.tcl, the same
measurement as the read SNM.

The table gives the hold SNM over 10 seeds at every corner (CI run of commit
bb7a9d1, bench hold, schematic bitcell; row retention_hold_snm, at least
100 mV as mean less three sigma). The CI run of commit 85d1676, with the
extracted bitcell, gives 268.7 mV at worst (sf_hot).

============================  =====  =======  ======  ======  ======
Figure (10 seeds)             tt     ss_cold  ff_hot  sf_hot  fs_hot
============================  =====  =======  ======  ======  ======
VSA in power-down (V)         0.152  0.195    0.407   0.348   0.254
hold SNM mean (mV)            424.2  397.0    330.9   284.0   305.9
hold SNM sigma (mV)           7.8    3.6      7.4     5.4     8.1
hold SNM mean - 3 sigma (mV)  400.8  386.3    308.7   267.8   281.7
============================  =====  =======  ======  ======  ======

The hold margin falls as VSA rises, and is least at sf_hot, where the weak
NMOS pull-downs leave the most of the array's leakage on the footer's
diode.

5.5 Wake
--------

PDS falls at the releasing CLK falling edge, the header restores VDDP within
3.5 ns and the footer pulls VSA to VSS within 0.3 ns. The bias line VBN is the
slowest node. The pd bench takes the wake from the releasing edge to the
last time VBN leaves the band it holds over the reads that follow (16.5 to
24.4 mV wide), worst of the two wakes: 42.4 to 44.0 ns over the corners
(CI run of commit da225e3, schematic periphery). t_wake, counted from the
first CLK falling edge after PD falls, is 60 ns in the datasheet; reads 25 ns
after the release still returned all 256 bits, because a read needs VBN
close to its band, not inside it.

The pd bench starts from the operating point of the power-down state, with
only each cell's high node set by .ic, so VSA and the bitlines settle freely:
VSA 0.15 to 0.40 V and the bitlines 0.10 to 0.37 V over the corners. The
wake late in a low phase therefore starts from those levels rather than
from VSS. Pinning the bitlines at VSS drained VSA through the access devices
and read 1.05 uA at ff_hot; with free bitlines it reads 0.64 uA.

6 Results
=========

The tables of sections 6.1 to 6.5 and 6.7 predate the comparator's output reset,
the sink line VBS, the VTR replicas and the io's wake reset. The worst
figure of every locked row of the CI run of this change is in the README's
results table, and the screen's figures in section 9.2; the per-corner
tables here were not redone for it.

Every figure in this section was copied from the report and the run folders
of the CI run of commit 10fc6c6 on 26 December 2026, on a clean clone
(`.ci/run`, which calls `make test` and with it `signoff run` on both
configurations), unless a table names another run. The pd and supply figures
come from the CI run of commit da225e3 the same day, which changed only those
two benches' step control (section 12.2); every other figure of that run
equals the one given here. The model's and the self-test's rows come from
the CI run of commit 0ba02c5, whose every other figure again equals these,
and the flow's four slacks from the CI run of commit c0633ea, which changed
the flow's routing tracks (section 14) and gave every other figure equal.
The bitcell, precharge,
write driver and comparator are simulated from their extraction and the rest
from the schematic. Mismatch figures use the configuration's seeds, the same
in every run. That run ended SIGNOFF PASS for the slice and SIGNOFF OPEN for
the macro, with everything that failed in signoff/pending.

6.1 Locked rows
---------------

The table gives each locked row's worst figure over its corners, temperatures
and seeds, as the report states it.

===================  ==================  ============  ======================================  =============
Row                  Limit               Worst figure  Where                                   Status
===================  ==================  ============  ======================================  =============
rw_typical           >= 512 bits         512 bits      tt                                      met
rw_corners           >= 512 bits         512 bits      tt                                      met
access_time          <= 4 ns             2.97093 ns    ss_cold temp=-40                        met
read_snm             >= 100 mV           127.8346 mV   ff_hot temp=125, 3sigma of 40 samples   met
write_margin         >= 200 mV           227.4983 mV   ss_cold temp=-40, 3sigma of 40 samples  met
comparator_offset    <= 8 mV             4.292337 mV   fs_hot, sigma of 40 samples             met
test_threshold_pol0  >= 40 and <= 80 mV  76.24956 mV   fs_hot, mean of 40 samples              met
test_threshold_pol1  >= 40 and <= 80 mV  75.22632 mV   fs_hot, mean of 40 samples              met
comparator_cmr       <= 0.7 V            0.67 V        ss_cold                                 met
powerdown_leakage    <= 1 uA             0.641434 uA   ff_hot                                  met
powerdown_retention  >= 256 bits         256 bits      tt                                      met
supply_current       <= 1.2 mA           0.6525795 mA  tt                                      met
model_agreement      <= 15 %             8.920531 %    ff_hot                                  met
bist_bench           <= 0 failures       0 failures    no corner                               met
bist_reset           <= 0 outputs        0 outputs     no corner                               met
bist_route           <= 0 violations     0 violations  no corner                               met
bist_setup_slow      >= 0 ns             2.3686 ns     slow                                    met
bist_hold_slow       >= 0 ns             0.4483 ns     slow                                    met
bist_setup_fast      >= 0 ns             2.7519 ns     fast                                    met
bist_hold_fast       >= 0 ns             0.1888 ns     fast                                    met
access_time_stretch  <= 2.5 ns           1.51134 ns    tt                                      met (stretch)
read_snm_stretch     >= 130 mV           135.743 mV    fs_hot temp=125, 3sigma of 40 samples   met (stretch)
===================  ==================  ============  ======================================  =============

6.2 Own rows
------------

The project's own rows (signoff/lugcellmargin.toml), likewise. The four
screen rows that are not met carry their three attempts' records
(doc/attempts, out_of_reach in the configuration) and stand in
signoff/pending; signoff reported the records as missing files in that run,
where they were still written as text, and they are files since. Their
figures at every corner are in section 9.2.

=====================  =======================  ==============  ============================  ==============
Row                    Limit                    Worst figure    Where                         Status
=====================  =======================  ==============  ============================  ==============
comp_polarity          >= 1 pass                1 pass          tt                            met
comp_plant_p10         >= 9.7 and <= 10.3 mV    10 mV           tt                            met
comp_plant_m10         >= -10.3 and <= -9.7 mV  -10 mV          tt                            met
cmr_high               >= 0.8 V                 0.91 V          fs_hot                        met
cell_read_current      >= 12 uA                 33.5421 uA      ss_cold                       met
precharge_restore      <= 4 ns                  1.39361 ns      ss_cold                       met
write_time             <= 1 ns                  0.40613 ns      ss_cold                       met
wordline_delay         <= 0.65 ns               0.45676 ns      ss_cold                       met
clock_to_q             <= 0.5 ns                0.49287 ns      ss_cold                       met
edge_order             >= 1 pass                1 pass          tt                            met
latch_reopen           >= 1 pass                1 pass          tt                            met
skew_held              >= 1 pass                1 pass          tt                            met
pd_release             >= 1 pass                1 pass          tt                            met
pd_wake                <= 200 ns                44.0422 ns      ss_cold                       met
pd_stopped_clock       >= 128 bits              128 bits        tt                            met
pd_preb                >= 1 V                   1.08 V          ss_cold                       met
retention_array_leak   <= 0.6 uA                0.444986 uA     ff_hot                        met
retention_held         >= 1 pass                1 pass          tt                            met
retention_hold_snm     >= 100 mV                268.6541 mV     sf_hot, 3sigma of 10 samples  met
screen_threshold       <= 10 mV                 265.6 mV        ss_cold                       unmet, pending
screen_polarity        <= 10 mV                 224.7 mV        ss_cold                       unmet, pending
screen_sag             <= 50 mV                 207.4 mV        fs_hot                        unmet, pending
screen_vbn             <= 10 mV                 30.03 mV        fs_hot                        unmet, pending
screen_weak_fails      >= 1 pass                1 pass          tt                            met
screen_nominal_passes  >= 1 pass                1 pass          tt                            met
comp_droop             >= -1 and <= 1 mV        0.196 mV        sf_hot                        met
pd_before_write        >= 1 pass                1 pass          tt                            met
pd_during_write        >= 1 pass                1 pass          tt                            met
pd_vsa_settled         >= -5 and <= 5 mV        -0.00635863 mV  fs_hot                        met
clock_to_q_short       <= 0.5 ns                0.47424 ns      ss_cold temp=-40              met
model_access_budget    <= 3.25 ns               3.0998 ns       ss_cold                       met
=====================  =======================  ==============  ============================  ==============

6.3 Access time against the budget
----------------------------------

The access bench's segments (section 7.2) are listed below: CLK rising to the
wordline at 50 % (wl_ns), the wordline to the comparator's decision (dec_ns),
the rest of the shortest high phase (setup_ns: sense gate, capture setup and
the 100 ps step), the phase itself and CLK falling to Q at that phase.

================  ====  =======  ======  ======  ======
Segment (ns)      tt    ss_cold  ff_hot  sf_hot  fs_hot
================  ====  =======  ======  ======  ======
wl_ns, -40 C      0.27  0.44     0.18    0.34    0.36
dec_ns, -40 C     0.53  1.49     0.43    0.71    0.89
setup_ns, -40 C   0.41  0.57     0.30    0.44    0.51
phase_ns, -40 C   1.20  2.50     0.90    1.50    1.76
q_ns, -40 C       0.28  0.47     0.18    0.35    0.39
access_ns, -40 C  1.48  2.97     1.08    1.85    2.15
wl_ns, 125 C      0.27  0.43     0.19    0.33    0.35
dec_ns, 125 C     0.66  0.94     0.61    0.72    0.77
setup_ns, 125 C   0.40  0.49     0.37    0.37    0.47
phase_ns, 125 C   1.33  1.86     1.16    1.42    1.59
q_ns, 125 C       0.28  0.46     0.20    0.34    0.39
access_ns, 125 C  1.62  2.32     1.37    1.76    1.98
================  ====  =======  ======  ======  ======

The plan's budget at the worst corner is 0.65 ns to the wordline, 0.70 ns
to 100 mV of differential, 1.10 ns for the comparator, 0.30 ns for the sense
gate and capture setup and 0.50 ns from the falling edge to Q, 3.25 ns in
all against the 4.0 ns limit. At the worst corner, ss_cold at -40 C, the
access time is 2.97 ns: 0.44 ns to the wordline, 1.49 ns to the comparator's
decision (budget 1.80 ns for the differential and the comparator together),
0.57 ns of setup and step (budget 0.30 ns) and 0.47 ns to Q (budget 0.50 ns).
The comparator is slower than in the first circuit (0.9 ns more at ss_cold),
because the clamps and the wider mirror load X; the total stays inside the
3.25 ns budget and the 4.0 ns limit.

6.4 Comparator codes
--------------------

The thresholds of every code and polarity, as the mean of 40 seeds (bench
comp, extracted comparator), and the offset sigma at code 0:

==============  ====  =======  ======  ======  ======
Threshold (mV)  tt    ss_cold  ff_hot  sf_hot  fs_hot
==============  ====  =======  ======  ======  ======
code 1, MPOL 0  14.6  12.7     19.1    21.2    22.5
code 1, MPOL 1  14.5  12.5     18.3    20.6    21.4
code 2, MPOL 0  34.2  29.7     44.3    48.4    50.6
code 2, MPOL 1  34.4  29.7     43.9    48.3    50.0
code 3, MPOL 0  52.6  45.7     67.9    73.4    76.2
code 3, MPOL 1  52.5  45.2     67.2    72.9    75.2
offset sigma    4.03  4.04     4.09    4.19    4.29
==============  ====  =======  ======  ======  ======

6.5 Cell read current and leakage
---------------------------------

The cell bench's read current and off current, nominal and as the worst of
40 seeds at each corner and temperature (extracted bitcell):

=============================================  ======  =======  ======  =======  ======
Figure                                         tt      ss_cold  ff_hot  sf_hot   fs_hot
=============================================  ======  =======  ======  =======  ======
read current, lowest of 40 seeds (uA), -40 C   54.5    28.3     87.1    32.8     43.5
read current, lowest of 40 seeds (uA), 125 C   48.1    27.5     70.6    31.5     40.4
cell leakage, highest of 40 seeds (nA), -40 C  0.0134  0.00276  0.0855  0.00523  0.0139
cell leakage, highest of 40 seeds (nA), 125 C  1.76    0.195    9.69    0.839    3.49
read current, nominal (uA)                     59.8    33.5     77.8    36.2     45.7
cell leakage, nominal (nA)                     0.0294  0.00236  6.14    0.671    2.09
=============================================  ======  =======  ======  =======  ======

6.6 Crossing runs
-----------------

Each block's shortest bench ran once at the crossings of the specification's
ranges (`make crossings`, hand run on commit bd34753
with the output reset, extracted leaves): slow and cold (ss_cold), fast and
hot at the low supply (ff, 1.08 V, 125 C), and the passives against the
transistors (fast devices with the worst capacitance at -40 C, slow devices
with the best at 125 C). The capacitance corner moves the kit's capacitor
models only; the leaves' wire capacitance is the one nominal extraction.
The whole-macro benches (rw, pd, supply) and the screen were not run at the
crossings. The comparator figures are nominal runs with no mismatch.

====================  ========  ===============  ============  ============
Figure                ss_cold   ff 1.08 V 125 C  ff wcs -40 C  ss bcs 125 C
====================  ========  ===============  ============  ============
read SNM (mV)         278.7     167.0            234.0         231.5
write margin (mV)     296.0     454.7            380.8         370.9
restore (ns)          1.40      0.62             0.68          1.12
trip at code 0 (mV)   0.24      -0.31            0.11          0.45
code 3 MPOL 0 (mV)    43.9      74.1             46.2          70.9
code 3 MPOL 1 (mV)    44.6      74.1             46.6          72.3
cmr_low_v (V)         0.52      0.34             0.36          0.52
cmr_high_v (V)        0.95      0.92             0.95          0.95
slice read (ns)       1.45      0.75             0.63          0.78
====================  ========  ===============  ============  ============

Every row of the cell, prechg, comp, cmr, seq and slice benches holds at all
four. The case that stood open from the first circuit, comparator_cmr at
slow process, 1.08 V and 125 C, is mended: the extracted comparator read
0.74 V there because the balance left OUT at 0.38 V against VDD/2 =
0.54 V, and with OUT reset onto VTR it reads 0.52 V. The slice read is now
timed to the sense gate's output at its logic level (section 8.2), so its
figures are not comparable with the first table's.

6.7 Access time on mismatch seeds
---------------------------------

The access bench ran once on 10 mismatch seeds at ss_cold and -40 C, the
corner of the worst access time (`make access-seeds`, hand run, extracted
leaves, access deck with md5 11bf910b of the same session). Nine seeds gave
an access time of 2.93 to 3.35 ns (mean 3.10 ns), with the shortest high
phase from 2.46 to 2.88 ns, and each read right at that phase and wrong one
step shorter. The comparator's output at the end of the low phase sat at
1.00 to 1.02 V in every seed, the level that the balance leaves with the
second stage's own systematic offset. Seed 3 stopped with 'timestep too
small' 3.8 ns into the run, at the bench's reference node mref; that deck
ran at reltol = 3e-4, and access is back at the configuration's 1e-4
(section 10). The figure stays under the 4.0 ns limit in every seed that
ran; seed 3 was not run again.

7 Integration
=============

7.1 Whole-macro benches
-----------------------

rw, pd and supply simulate the whole macro (about 3600 devices). They are
typed out by scripts/gen_benches.tcl with the macro's pins driven from kit
inverters through 1 kOhm and 80 ps edges, each Q loaded by a sg13g2_buf_1
input and 10 fF, and IBIAS fed by a PMOS mirror from the bench's own rail.
Every input changes 0.5 ns after CLK rises, so a latch that opened early
would show. rw writes the checkerboard to all 16 words, reads it back, writes
the inverse and reads it, and each write is followed by reads of other words.
benches/qcheck.tcl counts the right bits at the middle of each low phase.

These decks, and access, select ngspice's KLU solver in their own .options.
rw and supply start running, as after a power-on PD pulse: the operating
point holds the power-down flip-flop in its run state, so the bias lines are
settled from the start and one idle cycle leads the first write (the wake
from power-down is the pd bench's). rw sets reltol = RWTOL; pd and supply
keep the configuration's 1e-4. The tolerance trials are in section 12.
The pd bench starts from the operating point of the power-down state and
runs as one transient; its leakage, a difference of small currents, is
taken over a stretch with no switching.

Wire loads come from one place, the macro netlist typed out by
scripts/gen_macro.tcl: 0.2 fF/um over the floorplan's lengths. A bench that
stands in for part of the macro takes them from there
(scripts/macro_loads.tcl): access and the screen put the macro's wire on
every line across the slices, and every bench puts the macro's VSA grid on
VSA. lcm_bias carries no wire of its own; until the CI run of this change
its VBN, VCL and VCH carried 32 fF each as well as the macro's 24.3 fF.

7.2 Access path
---------------

access runs one column with the other 15 columns' loads on the wordline,
one row path, one lcm_io and the Q load, with the drawn leaves from their
extraction. The 15 load columns (precharge, write driver, comparator, io and
the two read words' cells, bitlines at VPRE) are identical at a corner, so
one copy stands for them: it reaches each shared line through a 0 V source,
and a current-controlled source draws 14 times that current from the line
(replica_taps in scripts/macro_loads.tcl). At tt the three runs gave the
same access_ns as 15 copies to 0.4 ps, in 187 s of CPU against 1113 s; in a
mismatch run the copies would share one draw. benches/access_search.inc runs three transients. The first reads
1, 0 and 1 with a 3 ns high phase and takes, for each read, the wordline at
50 %, the comparator's decision (COUT's last crossing of VDD/2) and the last
crossing of the capture flip-flop's master node. The slower read's master
crossing, less the delay from CLK falling to CAPCLK, bounds the shortest
high phase from below, and the phase is that bound plus one 100 ps step.
The second transient reads at that phase and must read right; the third
reads one step shorter and must read wrong, or the bench stops with an
error. access_ns is the phase plus q_ns, the delay from CLK falling to Q in
the read at that phase. The bench also prints the comparator's output at the
end of the low phase (cout_low_v) for R3, and the segments wl_ns, dec_ns,
capture_ns and setup_ns.

7.3 Deviations from the plan
----------------------------

The following points differ from the plan as it was reviewed.

=======================================  ===================================================
Plan                                     As built, and why
=======================================  ===================================================
bitcell ports BL BLB WL VDD VSS          BL BLB WL VDD VSA VSS. The array alone leaked
                                         1.27 uA at ff_hot on VSS, so its ground is raised
                                         in power-down (section 5).
the array stays on VDD and VSS           the array stays on VDD, and its ground VSA is
in power-down                            footed by lcm_arraysw
input latches open while CLK is low      open while CLK and the replica wordline are both
                                         low, so a new address or data cannot reach a row
                                         or write driver that is still on (C1)
TM, MC and MPOL used as they come        latched with the address (C2)
t_wake from PD falling                   t_wake from the first CLK falling edge after PD
                                         falls, CE low until then (C3)
PREB driver behind the header            PREB from an always-on NAND on VDD (C4)
precharge after a fixed hold delay       precharge, balance, SE and latch reopening keyed
                                         to the replica wordline falling
binding read SNM corner fs_hot           ff_hot at 125 C, where VDD - VPRE is largest
=======================================  ===================================================

8 Column slice layout
=====================

8.1 Floorplan
-------------

The column slice is drawn in Magic by scripts/draw_slice.tcl, with the
comparator in scripts/draw_comp.tcl and shape helpers in scripts/draw_lib.tcl.
`make layout` writes one GDS a cell into build/gds/. The slice is 7.60 um wide
and 77.73 um tall (591 um2). From the bottom it holds the comparator
(30.06 um), the precharge (3.00 um), the write driver (2.20 um), a 0.50 um gap
and 16 bitcells (41.92 um), with cell 15 farthest from the comparator. Each
bitcell is 4.80 by 2.62 um and carries its own substrate and n-well ties, so
the cells abut with no tie rows. The write driver fills the 1.8 um of p-well
that separates the precharge well on VPRE from the array's VDD well, and the
comparator's VDDP well lies at the bottom of the slice. Only VSS taps the
substrate.

The comparator's input units sit eight to a row in the order A1 B1 B2 A2,
where A is the INN side and B the INP side, so both sides share one centroid,
with a shorted dummy at each end of every row. M4 M3 M3 M4 share one
diffusion and M6 is split between the two ends of the mirror row. The
switch groups of 3 and 3 cannot split evenly between the two rows of a side;
at code 0 every unit is on and the pair is common-centroid.

The balance switches are drawn as three 1 um fingers each, in the clamp rows
beside xcp and xcn. The output reset pair sits on islands of its own at the
right end of the same rows, the PMOS inside the VDDP well. M7 has a gate bar
of its own on VBS, split from the tail's bar on VBN, and the VTR and VBS
lanes run to the left edge between the clamp rows and the tail.

The table gives each drawn cell's size (signoff's area figure is the
bounding box of the drawn shapes).

=============  ===================  ===========
Cell           Size (um)            Area (um2)
=============  ===================  ===========
lcm_bitcell    4.80 x 2.62 pitch    12.58
lcm_precharge  3.58 x 3.00          10.74
lcm_wdrv       4.10 x 2.20          9.02
lcm_comp       7.60 x 30.06         228.5
lcm_colslice   7.60 x 77.73         590.7
=============  ===================  ===========

The bitcell's drawn box is 2.93 um tall (14.06 um2) because its n-well reaches
0.31 um into the cell below. Sixteen slices side by side are 121.6 by
77.7 um (9452 um2). The decoder, control, io and bias are not drawn, so the
macro's own area is not known yet.

8.2 Sign-off of the slice
-------------------------

signoff/lcm_colslice.toml is a configuration of kind analog for the four
leaves and the slice. It runs the kit's DRC deck, LVS by Magic and netgen,
extraction, and one row on the slice alone at tt, ss_cold and ff_hot:
slice_read, the far cell's read through the extracted slice from WL15 at
50 % to the output of the io's sense gate at its final logic level (below
20 % of VDD for a 0, above 80 % for a 1), against 1.8 ns (the access
budget's 0.7 ns to 100 mV and 1.1 ns for the comparator). The comparator's
output rests on the sense gate's trip point after the balance, so a read is
timed by the last moment the sense output is still outside the level it
ends at; a read that never leaves it counts as decided at the wordline. Each
timed read is preceded by a read of the opposite value. The planted fault tests/faults/pair_unit.patch
leaves one unit of the input pair out of the drawing, and LVS of the slice
must fail on it.

The drawn leaves have layout keys in signoff/lugcellmargin.toml, so every
bench of the macro simulates their extraction. The slice and the macro are
the levels above and stay netlists. The slice holds no wire load, since its
bitlines and the wordlines over each cell are drawn in the leaves; the macro
adds the rest of each wordline (2.8 um a slice) and the control lines (7.6 um
a slice) at 0.2 fF/um.

scripts/kitrules.py measures two of the kit's rules on the slice's GDS in
CI (`make kitrules`): every point of every N+ area outside an n-well within
20 um of a contacted substrate tie (LU.b, stricter than the kit's deck, which
flags only an area wholly beyond 20 um and counts any P+ as a tie), and the
wide-metal spaces M1.e and .f, M2.e to M5.e and .f and TM2.bR. It reads the
layer numbers from the kit's layer table and has its own tests on small
layouts in tests/cases/kitrules/.

8.3 Bitline capacitance, extracted
----------------------------------

The table splits the capacitance of one bitline of the extracted slice at tt
into the plan's items. The items were taken by AC injection at 100 MHz into
the extracted netlist with parts removed, by a scratch script that is not
kept; the totals agree with bl_cap_ff of the prechg bench on the extracted
leaves (30.0 fF at tt in a hand run), which counts the charge that VPRE
delivers.

=============================================  ======  =======  =======
Item on one bitline                            Budget  BL       BLB
=============================================  ======  =======  =======
16 access drains and the wire                  20 fF   20.8 fF  20.1 fF
comparator input units                         28 fF   10.3 fF  10.2 fF
precharge, equaliser and write-driver drains   12 fF   1.3 fF   1.3 fF
total                                          60 fF   32.4 fF  31.6 fF
=============================================  ======  =======  =======

About 12 fF of the wire is coupling to the VSS line 0.35 um beside each
bitline. The line is half its budget, so a 4 uA cell moves it at about
0.12 mV/ps rather than the plan's 0.07, and every kick onto it moves it twice
as far as budgeted (section 9).

9 Margin screen
===============

9.1 Bench
---------

benches/screen.sp (typed out by scripts/gen_screen.tcl) holds 16 columns on
the real control path, row decoder, bias and footer, on floating bitlines.
Word 0 of each column is read. Columns 0 and 1 are the macro's slice with
their io: column 0 has a 4 uA cell weak on its BL side and column 1 one weak
on its BLB side, each a 150 kOhm defect between the access device and the
storage node, so that a read of 0 (MPOL 0) meets a weak cell in column 0 and
a nominal one in column 1, and a read of 1 the reverse. A weak access device
of 0.15/5 um was used first; its gate coupled about 100 mV more into its
own bitline than the nominal device into the other, so the read started the
wrong way, which a real weak cell does not do. Column 2 holds a dead cell
(both access gates on VSS) with a copy of the io's sense gate. Columns 3 and
4 hold a cell weak on both sides, with +12 and -12 mV planted in the BL lead
of their comparators (a source and 10 Ohm in front of INP, as in the comp
bench's known-answer plant). One neighbour column stands for the other 11
and reads the solid background with its current drawn 11 times from every
shared line (replica_taps). Six copies of the comparator on a bias cell of
their own, each held at its trip point by a servo with a 1 s time constant,
give the DC thresholds from the operating point.

One transient a code and polarity, with CLK held high so the wordline stays
on, gives each weak cell's decision: the last crossing of VDD/2 by its sense
gate's output towards the expected data, from the wordline at 50 %, and the
bitline differential towards the expected data at that moment. Four timed
reads (codes 0 and 3, both polarities) hold CLK high for the screen high
phase, which the deck picks from the supply and the temperature of its own
operating point (datasheet, section 6.2), and take Q 1.5 ns after CLK falls.
benches/screen_post.tcl takes the figures from the waveforms and has its own
tests.

9.2 Figures
-----------

The table gives the screen's figures at each corner from the CI run of
commit 25c988b (extracted comparator and bitcell, schematic periphery); the
decision times and differentials of every code are in the datasheet,
section 6.2.

================================  ======  =======  ======  ======  ======
Figure                            tt      ss_cold  ff_hot  sf_hot  fs_hot
================================  ======  =======  ======  ======  ======
polarity_mv (limit 10)            33.8    105.6    45.0    38.5    57.4
order margin (ns, at least 0)     0.29    -0.94    0.01    0.26    -0.02
+12 mV column, cross margin (ns)  -1.36   -0.22    0.18    -0.09   0.51
-12 mV column, cross margin (ns)  -0.46   -1.56    -0.68   -0.33   -0.52
offset spread (mV)                119     77       52      39      33
thr_error_mv (out of reach)       180     248      208     201     229
sag_mv (out of reach)             165     161      134     179     189
vbn_mv (limit 10)                 13.8    10.9     15.4    14.0    13.7
vbs_mv                            27.8    39.0     31.9    25.5    24.6
screen high phase (ns)            2.2     3.5      1.7     3.0     3.0
weak passes at code 0, fails 3    yes     yes      yes     yes     yes
nominal passes at code 3          yes     yes      yes     yes     yes
dead cell reads wrong, codes 1-3  yes     yes      yes     yes     yes
+12 and -12 mV keep the order     no      yes      yes     yes     yes
================================  ======  =======  ======  ======  ======

Hand runs of commit bd34753, with the bias cell's MIM capacitors (section
10), read polarity_mv 31.0 to 99.7 and vbn_mv 10.4 to 13.5 mV; the 0.2 pF
MOS capacitor that replaced the MIM one on VBS filters less, so VBS and
VBN move more in the CI run.

The timed reads of those hand runs used a 2.8 ns high phase at every corner: the
weak cells failed code 3 only at sf_hot and fs_hot, and at ss_cold a
nominal cell read its 0 wrong at code 3, because at ss_cold the balance
leaves OUT near VDD for MPOL 0 and it comes down at the sink current. The
phases of the datasheet's table (1.7, 2.2, 3.0 and 3.5 ns) were then taken
from the decision times plus the wordline's delay and the capture's setup.

9.3 Attempts
------------

The attempts are listed below, each with the run that measured it. Figures
of scratch runs come from a deck with one comparator, the io's sense gate,
an ideal 4 uA source on 20 fF and the other 15 columns' currents on VTR and
VBS drawn by controlled sources (schematic comparator and bias).

The polarities' agreement (screen_polarity) and the order across the
polarities (screen_order):

1. to 3. of the first circuit, in the records doc/attempts/
   screen_polarity_1.txt to _3.txt (timed thresholds, before the row was
   redefined on the differential at decision).
4. OUT reset onto VTR with the skew kept on through BAL (balance switch
   3/3 um): at tt code 1 of MPOL 0 decided at the wordline; at ss_cold the
   differentials at codes 1 to 3 were 236/169, 321/210 and 365/240 mV.
5. Both sides skewed during the balance, the other side restored just
   before the release: OUT within 5 mV of VTR at the release at four
   corners, but codes 0 to 2 of MPOL 0 decided at the wordline at ss_cold
   and code 1 of MPOL 1 within 0.3 ns at fs_hot, for every switch and M6
   size tried.
6. The balance PMOS narrowed to 1.5 um and VTR from eight replicas on a
   0.6 pF capacitor, adopted: scratch differences of 7 to 19 mV at tt, 22 mV
   at ff_hot and sf_hot, 39 mV at fs_hot and 116 mV at ss_cold; in the
   screen bench 31 to 100 mV (section 9.2).

The mechanism is the output stage's unequal slew together with the
balance's state at ss_cold. At code 3 with MPOL 0 the skew sends OUT up
through M6 first, and it must then come down at the sink current of 10 uA;
with MPOL 1 it goes down at the sink current and comes back up through M6,
whose current grows with X's swing. At ss_cold the balance switch conducts
poorly with X and D near 0.58 V at 1.08 V and -40 C, so with the skew on
X - D stays at tens of mV through the balance and OUT parks near VDD for
MPOL 0 (the bench prints out_wl and xd_wl: at ss_cold code 3 MPOL 0 OUT
starts at the wordline well above VTR). Skewing both sides during the
balance removes the parking but leaves a start bias of the second stage
(M6 against M7 at drain voltages unlike those of M4 and M5, -0.7 to
+0.4 uA over the corners) that decides the low codes. Both rows stay
unmet; screen_polarity goes back out of reach with attempts 4 to 6.

The DC-like timed threshold (screen_threshold) is out of reach for the
reason of the design review's finding P5: the first stage integrates the
net input, which starts at minus the code's threshold and grows at the
bitline slope, so the read turns when the bitline has built about twice
the threshold (thr_error_mv 181 to 243 mV). Its records are unchanged; the
third record's analysis is corrected to this mechanism.

The sag of the bitline that stays high (screen_sag) stays out of reach with
its three records: 136 to 188 mV in section 9.2.

The excursion of VBN (screen_vbn):

1. to 3. of the first circuit, in doc/attempts/screen_vbn_1.txt to _3.txt.
4. The sinks on VBS, a filtered copy of VBN (section 3.5): 10.4 to 13.5 mV
   against 24.9 to 30.0 mV before, adopted.
5. A 1 pF MIM capacitor on VBN: 5.1 to 6.1 mV at tt, ff_hot and sf_hot,
   but after a wake VBN and VBS came up later and the first two reads after
   each wake returned all ones (pd bench at tt: held_bits 232, stopped_bits
   112); rejected.
6. A 0.34 pF MIM capacitor on VBN: 8.3 mV at tt in the screen bench, but
   the pd bench at tt stopped at 53 ns with 'timestep too small' at the
   bench's reference node mref (the stop of section 10), so it was not
   adopted.

What is left of the excursion comes from the tails: a read cuts one side of
every pair off, the 16 tail nodes fall together by 0.1 to 0.2 V and pull
VBN through the tails' gate-drain capacitance, and the kick on VBS (vbs_mv,
16.7 to 24.3 mV) leaks back through the filter; the bias diode alone
answers. The row goes out of reach with attempts 4 to 6.

10 Design failures
==================

The failures below were met while sizing and integrating. Each is fixed in
the cells as they stand, except where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Write margin 160 mV at mean - 3 sigma (sf_hot, -40 C) with the first
       cell sizes
     - Pull-up 0.15/0.13 too strong against a 0.20 um access device
     - Pull-up lengthened to 0.28 um
   * - Read SNM 87 mV nominal at ff_hot 125 C with a 0.15/0.5 pull-up
     - At 1.32 V the access device pulls the high node towards VPRE, and a
       weak pull-up lets the inverter gain collapse
     - Pull-up L 0.28 um and pull-down W 0.50 um
   * - Longer NMOS raised leakage instead of lowering it
     - Reverse short-channel effect of the lv NMOS
     - Every cell NMOS at L = 0.13 um
   * - Precharge and write driver oversized about 2.5 times
     - First cut sized by hand for the 60 fF line
     - Widths reduced to 0.8, 0.4 and 0.7 um
   * - Cell leakage 6.15 nA at ff_hot against the 2.3 nA budget, array
       1.27 uA in power-down
     - Off current of lv NMOS at ff_hot, 125 C (pull-down 3.3 nA, access
       1.7 nA, pull-up 1.0 nA); sizing within the margins saves 0.5 nA only
     - Array source bias in power-down (section 5, attempts in section 11)
   * - VDS1 = 0.11 V at fs_hot with 0.8 V inputs, pair W/L 12 a side and M3
       at 2.7/0.3
     - VGS1 too low, VSG3 too high
     - Pair W/L 7.3 a side, M3 and M4 at 6/0.3, VDS1 = 0.17 V
   * - The comparator drew 38 uA at tt
     - Bias units of 4/1 in weak inversion let M7 run 14 % above M8 through
       DIBL and put 4.5 pF of gate on VBN
     - Bias units of 1.1/0.5 in moderate inversion, sink of two units
   * - Code 3 at 88 mV at fs_hot with 9 of 16 units off
     - Side ratio too high for the corner spread
     - 8 of 16 units off
   * - Code 3 at 40.5 mV at ss_cold in the comp bench
     - The 2 um PDSN switch of lcm_bias dropped 0.5 V and pushed the bench
       mirror into triode
     - PDSN switch widened to 8 um
   * - Transient started unbalanced
     - ngspice took the balance source's dc value for the transient
       operating point
     - No dc value on the source, the pulse is flattened by alter for the DC
       analyses
   * - Offsets of tens of mV in an early sweep
     - An alter with $&vector failed after the plot had changed and left
       BALB low
     - Levels kept in control variables, set right after the analysis that
       makes them
   * - VDDP at 85 mV in power-down, 150 uA drawn from the A2 pin
     - Internal nodes a2 and a3 of the skew decode were the ports A2 and A3,
       since SPICE names ignore case
     - Nodes renamed
   * - Q 0.51 ns after CLK falling at ss_cold
     - CAPCLK three gates from CLK, and two inverters after the slave
     - CAPCLK as one NOR of CLK and not(SE), AND sense gate so that the
       slave drives Q through one inverter
   * - Precharge started 1.1 ns after CLK falling at ss_cold, with the
       wordline off at 0.78 ns
     - Fixed long-L delay chain for the hold delay, slow row turn-off
     - Precharge, balance, SE and LOPEN keyed to WLR falling, chain removed
   * - BALB off 0.06 ns after the wordline started (tt)
     - BAL and BALB two and three gates behind preq
     - BAL from its own NOR of CLK and WLR, 6 um BALB PMOS
   * - Skew enables settled 2.5 ns after CLK falling at ss_cold
     - Small decode gates on 50 fF lines
     - Decode gates widened, TM setup given as its own figure
   * - Leakage from a 0 V source in series with VDD varied by 50 nA between
       samples of the seq bench
     - Capacitive currents at reltol = 1e-4 are far above 1 nA in a long
       transient
     - Header leakage from the device's channel current, always-on leakage
       from an operating point
   * - The wake figure of the pd bench read 160 ns at tt
     - The crossing was taken on the first pass of VBN through 98 %, before
       the release, from the start of the transient
     - Crossing taken rising and only after the releasing edge
   * - The sweep deck for the footer read 1.52 uA at ff_hot with VSA on VSS
       instead of 1.27 uA
     - A candidate retention device with its gate on VDD drew about 16 nA of
       gate current from VDD each, counted 16 times
     - Diode-connected retention device
   * - The hold bench took 55 s a run with 2 mV steps
     - Every point of the sweep solves the whole 256-cell array
     - 20 mV steps (13 s a run), which read the hold SNM 0.5 mV low at
       ff_hot
   * - rw at tt and ss_cold, pd at tt and access at ss_cold and sf_hot,
       -40 C, stopped with 'timestep too small' in the first CI run with the
       footed array (rw_typical gave no value)
     - The whole-macro decks ran at reltol = 1e-3. The stops came about 1 ns
       after a CLK rising edge of a read, at 25 and -40 C only, at a
       different cycle in each attempt. By hand at tt: abstol = 1e-10,
       rshunt = 1e12, a resistor in place of the bench's reference current
       source, and the KLU solver, each at 1e-3, all stopped the same way;
       reltol = 3e-4 ran through with 512 bits in 18 minutes
     - reltol back to the configuration's 1e-4 with the KLU solver: rw at tt
       512 bits in 20 minutes by hand
   * - access at tt (25 C), fs_hot at -40 C and sf_hot at 125 C found no high
       phase that reads right
     - The power-down flip-flop's master and slave were free at the
       operating point; at those corners they settled to power-down, so the
       warm-up read ran with the periphery off and Q was still rising when
       it was sampled
     - The deck sets the flip-flop's run state by .ic, as after a power-on PD
       pulse
   * - One of the ten hold seeds at ss_cold read VSA = 0.40 V instead of
       0.20 V and a hold SNM of 279 mV, which widened the sigma to 38 mV
     - The operating point ran out of its 100 direct iterations, fell back
       to gmin stepping and lost the nodesets, so all 256 cells sat at
       their metastable point and drew current through VSA
     - itl1 = 1000 keeps the solution on the nodesets (VSA 0.198 V for that
       seed), and the hold deck now stops with an error if any cell of the
       array is not at its stored value after the operating point
   * - Reading a 1 cut M1 off, X and T fell to VSS, and the bitline that
       should stay high sagged by 0.24 V at tt; VBN moved by 21 to 27 mV
     - Nothing held X once the mirror stopped, so the M2 units went into
       triode and drew their channel charge from the bitline
     - Clamps on X biased from replicas of D, and a wider mirror. The sag is
       down to 88 mV at code 0 and 132 to 180 mV at code 3; the rows stand
       in signoff/pending with their attempts (section 9.3)
   * - A 40/0.13 mirror for VDS1 = 0.30 V failed comparator_cmr at three hot
       corners
     - M6 follows M3 by the offset rule, so X carried its Miller capacitance,
       and L = 0.13 um cut both stages' gain
     - Mirror and M6 at 12/0.3 in two fingers, VDS1 = 0.22 V (section 3.3)
   * - VCL sits about 80 mV below VDD at tt and ss_cold, and the NMOS clamp
       lets X fall 0.3 V below D
     - D plus an NMOS threshold with body effect is above the PMOS source's
       headroom at those corners
     - Not fixed: a wider clamp with a wider replica holds X within 0.22 V
       (section 9.3, attempt 3) and waits for the comparator's clamp row to be
       drawn again
   * - The 0.4 pF NMOS capacitor on VBN did not reduce its excursion
     - At 0.32 to 0.48 V the gate sits near threshold, and the excursion
       comes through a DC path
     - Capacitor taken out (section 9.3)
   * - Both bitlines rise about 45 mV above VPRE when PREB rises (tt,
       extracted leaves)
     - Gate overlap of the precharge devices on a 32 fF line
     - Not fixed: the comparator's common-mode range reaches 0.91 V at
       worst (cmr_high), and the screen measures its sag from the lifted
       level
   * - A DC sweep of the comparator copy in the screen deck took about 40 s a
       sweep
     - Every point solves the whole 16-column deck
     - The copies are held at their trip points by a servo, so one
       operating point gives all six DC thresholds
   * - The first cut of the tail fault drew narrow gates inside the wide
       contacts, which shorted source to drain
     - The diffusion around the narrowed gate stayed 1.1 um wide
     - The fault draws the whole tail row 0.3 um wide, with metal and poly
       stubs to reach the old contacts
   * - pd, and access at ss_cold and -40 C, stopped with 'timestep too
       small' at the bench's reference node mref in the CI run of commit
       1986145, and so did one of the ten access seeds
     - Both decks ran at reltol = 3e-4; hand runs at that setting had passed
       at every corner, and a 0.2 pF capacitor on mref did not help
     - pd and access back at the configuration's reltol of 1e-4 (rw stays at
       3e-4, which read 512 bits at every corner in that CI run)
   * - The screen's code-0 run with solid 1s stops at ss_cold: its transient
       operating point fails after dynamic gmin, true gmin and source
       stepping
     - Not found. With the wire loads of this change the deck also failed by
       hand, in its fifth run (code 1, expected data 0), while that run alone,
       or after the runs before it in a shorter deck, converged; a clamp
       diode on the bench's reference let the whole deck through. The
       operating point depends on the runs before it.
     - Columns 2 to 15 stand as one copy with their line currents drawn 14
       times (section 9.1): the deck then ran at ss_cold with every figure
       (`signoff sim ... screen --corner ss_cold`), in 164 s against 480 s.
       The cause is not known, so a later change may bring it back
   * - pd_wake read 95.4 ns at ff_hot in the CI run of commit 10fc6c6,
       against 42.5 to 52.6 ns at the other corners
     - meas keeps seven digits, so the band's lowest point, at 112.6 ns,
       lay 35 nV below the band's rounded minimum and counted as
       outside it; the last point truly outside was at 60.1 ns (VBN written
       at full precision by a hand run of that deck)
     - The band is widened by 1 uV before the comparison. The CI run of
       commit da225e3 read 42.4 to 44.0 ns over the five corners
   * - 'timestep too small' at the bench's reference node mref, in rw at
       reltol = 5e-4, in rw at ss with trap integration, and in pd at ss_cold
       with trtol = 20 (section 12)
     - The node is only the first in ngspice's list that fails the
       convergence test: with 1 pF on mref, or a clamp diode, or the
       default solver in place of KLU, rw stopped at the same time to six
       digits. All node voltages of the rw run at 5e-4 (tt), written up to
       the stop at 273.4 ns, show the capture masters of the eight odd
       columns flipping in three steps of about 90 ps as COUT rises; the
       matrix has 15232 unknowns for 1882 circuit nodes, since every PSP
       device brings three internal nodes (gp, si, noi)
     - Not fixed. Every macro bench keeps a tolerance that ran through at
       every corner (section 12)
   * - A cell seed that flipped as the bench released it passed the write
       margin with 800 mV
     - The flip was taken as the first crossing of Q and QB, wherever it came
     - benches/write_post.tcl requires the cell to hold its 1 until the
       ramp starts and prints 0 otherwise; tests/test_write_post.tcl
   * - Code-0 trip point moved by up to 2.6 mV (ff_hot) and the droop case
       by 2.4 mV (fs_hot) once M7 sat on a line of its own
     - VBS came from a PMOS mirror fed by a VBN unit, whose drain sat near
       0.7 V against the diode's 0.4 V, so every sink carried 5 to 15 %
       more than half the tail
     - VBS is a filtered copy of VBN with no DC current (section 3.5); the
       nominal offset is back at 0.3 mV at most (comp bench, hand runs at
       the five corners)
   * - The access deck's operating point failed at -40 C ('timestep too
       small' after gmin and source stepping)
     - The kit's rhigh resistor in the VBS filter; its r3_cmc model left a
       singular internal node at -40 C
     - The filter resistor is an NMOS with its gate on VDD
   * - held_bits 224 and stopped_bits 112 at tt: the first two reads after
       each wake returned all ones
     - A 54 kOhm, 0.34 pF VBS filter lagged VBN by 18 ns after the wake, so
       the sinks were still off and every output rose
     - Filter at 8 to 15 kOhm and 0.5 pF; held_bits 256 and stopped_bits
       128 at tt (hand run of the pd bench)
   * - The slice read bench printed 36 ns at tt, and the access search
       stopped at ss_cold, 125 C, once OUT was reset onto VTR
     - Both timed a read by a node's last crossing of VDD/2, and took a node
       that never crossed as decided at the wordline; OUT and the capture
       master now rest between the logic levels
     - The slice bench times the sense gate's output into its final logic
       level; the access and model searches time a master that never
       crosses VDD/2 by its crossing into the logic level, and the access
       search walks its phase up to four 100 ps steps either way until the
       read at it is right and one step shorter is wrong (tests in
       tests/test_access_search.tcl)
   * - The planted tail fault (bias units 0.3 um wide) no longer failed
       comparator_cmr: 0.54 V at ss_cold, and 0.53 V with 0.15 um units
     - With OUT reset onto the trip point, a 20 mV step moves OUT across
       VDD/2 and VTR within 1.5 ns even from a starved tail
     - The fault is aimed at an own row on the nominal code-3 threshold,
       which the starved tail pulls from 43.9 to 37.1 mV at ss_cold (hand
       run); comparator_cmr is kept as it is
   * - rw at ss_cold stopped at 224 ns and pd at fs_hot at 63 ns with
       'timestep too small' at the bench's reference node mref, and pd at
       ss_cold lost its operating point (CI run of commit 7ce2e49)
     - Two MIM capacitors in lcm_bias (0.6 pF on VTR, 0.5 pF on VBS), whose
       kit model puts 55 mOhm in series with each, came in with this change;
       the io's wake reset node is charged through a diode alone in
       power-down, which gmin stepping did not find at ss_cold
     - VBS on a 0.2 pF PMOS capacitor and no capacitor on VTR: pd at
       fs_hot then ran through (hand run, wake_ns 43.1). Not fixed at
       ss_cold: rw still stopped near 204 ns without the capacitors, with
       the io of the last landing, with gmin = 1e-10 and with trtol = 20
       (hand runs of the CI deck); the pd operating point was found once in a short hand run with
       plain Newton iteration first, but not in the full deck, and that
       setting found a power-down state leaking 1.14 uA at ff_hot, so it was
       taken back. rw_corners and the pd rows stand in signoff/pending for
       ss_cold
   * - Code 1 with MPOL 0 decided at the wordline at tt in a scratch run of
       the reset comparator, so code 1 did not screen reads of 0
     - The 3 um PMOS balance switch opens last, and its charge left X - D
       at +7 mV after the release, which favours a 0
     - The PMOS is 1.5 um in three fingers (section 9.3, attempt 6)

11 Power-down leakage attempts
==============================

The powerdown_leakage row (1.0 uA at ff_hot) missed with the cells on VSS,
because the array alone leaked 1.27 uA. The attempts are recorded below.

=======  ==========================================  =====================================  ==========
Attempt  Change                                      Figure at ff_hot (schematic)           Kept
=======  ==========================================  =====================================  ==========
0        array on VDD and VSS, periphery behind      array 1.272 uA (sweep deck, cells on   reference
         the header                                  VSS); macro above 1.4 uA with the
                                                     header and always-on logic
1        PMOS header on an array supply VDDA, with   array 1.088 uA                          no
         a 0.5/0.13 diode PMOS in power-down
2        array ground VSA raised by a footer with a  array 0.446 uA, macro 0.807 uA          yes
         0.15/8 diode NMOS, bodies on VSS            (pd bench, leak_ua)
=======  ==========================================  =====================================  ==========

Attempts 0 and 1 were hand runs of a sweep deck; attempt 2 is the CI run of
commit bb7a9d1. The lv devices' off current barely depends on their drain
voltage, so a lower supply (attempt 1) saved only 14 %. A DC sweep of one column gave
1.10 uA at 1.02 V and still 0.71 uA at 0.32 V. Raising the NMOS sources with
the bodies on VSS gave 0.69 uA at 0.18 V and 0.53 uA at 0.30 V at ff_hot,
which led to attempt 2. The scratch decks of attempts 0 and 1 are not kept.

12 CPU time
===========

12.1 Per bench
--------------

The table gives the time of every run of the CI run of commit 10fc6c6, in
seconds, summed over the runs of each bench at each corner (the number of
runs in brackets where there is more than one: temperatures and seeds), and
the same sum from the CI run of commit 85d1676 in the last column. Each run
is one ngspice process on one thread, and signoff ran eight at a time on the
eight cores, so a run's time from its deck being written to the last file of
its folder being closed stands for its CPU time.

===============  ========  ========  ========  ========  ========  =====  ======
Bench, s (runs)  tt        ss_cold   ff_hot    sf_hot    fs_hot    all    before
===============  ========  ========  ========  ========  ========  =====  ======
access           212 (3)   141 (2)   128 (2)   127 (2)   129 (2)   736    3705
cell             33 (81)   34 (81)   38 (81)   37 (81)   38 (81)   181    190
cmr              8         7         5         5         7         32     31
comp             212 (41)  189 (41)  110 (41)  112 (41)  182 (41)  805    1454
hold             188 (10)  189 (10)  127 (10)  124 (10)  139 (10)  766    719
leak             55        55        53        49        50        263    249
pd               621       648       584       556       586       2996   3136
prechg           10        10        10        9         10        49     51
rw               1132      1178      1059      1036      1050      5455   7797
screen           176       162       143       149       185       815    1764
seq              66        81        62        56        61        326    534
supply           433       --        --        --        --        433    445
all benches                                                        12856  20075
===============  ========  ========  ========  ========  ========  =====  ======

`/usr/bin/time` on the whole `.ci/run` of commit 10fc6c6 counted
215 minutes of CPU (12844 s user and 57 s system) and 28.6 minutes of wall
time; the layout, the slice's configuration, the kit-rule script and the
unit tests take about 2 minutes of that. What brought the 303 minutes of the
run before down:

- access and the screen: the load columns as one copy with their line
  currents drawn 15 and 14 times (sections 7.2 and 9.1), 3705 to 736 s and
  1764 to 815 s;
- comp: a mismatch run measures the offset and the six thresholds only, and
  the plants, the droop and the common-mode search run in the nominal run
  (two equal NMOS diodes in the deck tell the two apart), 1454 to 805 s;
- rw: reltol = 1e-4 with trtol = 40 and one idle cycle, 7797 to 5455 s;
- seq: a time step of up to 0.5 ns between 50 ps output points, 534 to 326 s.

Commit da225e3 then ran pd at trtol = 40 and supply at trapezoidal
integration (section 12.2). `/usr/bin/time` on the whole `.ci/run` of that
commit counted 197.4 minutes of CPU (11789 s user and 54 s system) and
30.0 minutes of wall time. During that run the machine also carried other
jobs of this change (hand runs of the model's decks and two helper
processes on one core each), so its runs' folder times are stretched: they
add up to 13149 s against 11843 s of CPU.

Commit 0ba02c5 added the model and the self-test. `/usr/bin/time` on its
whole `.ci/run` counted 232.9 minutes of CPU (13901 s user and 75 s system)
and 33.2 minutes of wall time, on a machine with nothing else running. The
table gives that run's folder times, which add up to its CPU time within
1 %:

===============  ========  ========  ========  ========  ========  =====
Bench, s (runs)  tt        ss_cold   ff_hot    sf_hot    fs_hot    all
===============  ========  ========  ========  ========  ========  =====
access           223 (3)   123 (2)   112 (2)   121 (2)   135 (2)   714
cell             54 (81)   38 (81)   42 (81)   47 (81)   29 (81)   210
cmr              11        8         8         7         9         43
comp             240 (41)  224 (41)  134 (41)  129 (41)  212 (41)  939
hold             191 (10)  208 (10)  131 (10)  125 (10)  183 (10)  838
leak             53        52        55        48        50        258
model            127       108       93        121       108       557
pd               437       454       418       385       385       2079
prechg           13        13        13        14        13        66
rw               1222      1287      1146      1127      1123      5905
screen           216       211       182       184       239       1032
seq              76        90        74        68        66        374
supply           282       --        --        --        --        282
bist_flow        409       --        --        --        --        409
bist and reset   6         --        --        --        --        6
faults           --        --        --        --        --        182
all                                                                13894
===============  ========  ========  ========  ========  ========  =====

The three command benches of the self-test have no corner and are listed
under tt. The faults' runs took 121 s (model_wl_driver, the model bench at
ss_cold), 60 s (tail_m5, layout and cmr) and 1 s (march_drop).

The benches that both runs share took 12801 s of folder time here against
11843 s of CPU for the whole of the earlier run, so the same work costs up
to 8 % more from one run to the next on this machine. The model and the
self-test add 1093 s (18 minutes), against the 10 minutes that the plan
gives them: the model bench's access deck alone takes 64 to 93 s a corner,
and the flow spends 255 s in pin access. The whole run is 33 minutes above
the 200 CPU-minutes that a two-core machine allows within 120 minutes; on
two cores it would take at least 117 minutes of wall time.

What was tried since, each by hand:

- hold: the cell under test follows the array's VSA through a unity-gain
  source, so the separate operating point (76 Newton iterations of the
  whole array) goes: 15 s a run against 25 s under the same load, with the
  same figures at two tt seeds. Adopted in commit da98775.
- The operating point of rw takes 83 to 202 s a corner (600 to 1300
  Newton iterations of dynamic gmin stepping with both nodes of every cell
  forced by .ic). Pinning only each cell's high node, as pd does, took 87 s
  at tt and 111 s at ss_cold with every cell resolved. Adopted for rw and
  supply in commit d1e53d1. Source stepping took 43 to 82 s at four
  corners but failed at ss_cold, for rw and pd alike; a gmin factor of 1000
  saved 0 to 35 s and cost 10 s at ff_hot; .nodeset in place of .ic lost the
  pattern (every cell at its metastable point, the power-down flip-flop
  set).
- Looser step control: rw at trtol = 80 stopped at sf_hot, access at
  trtol = 40 stopped at sf_hot, -40 C, and pd with a 2 ns longest step
  stopped at ss_cold (section 12.2).
- comp with 0.1 mV in place of 50 uV fine steps saved 0.5 s of 5.2 s a run
  at tt, with the same figures to 0.1 uV; not adopted.

The CI run of commit d1e53d1, with the first two, counted 235.4 minutes of
CPU (14048 s user and 79 s system) and 33.5 minutes of wall time, with the
same figures as the run of commit 0ba02c5 except the hold SNM at ss_cold
(1 uV). Against that run, rw took 226 s less, hold 122 s and supply 17 s,
while seq, leak, cell, access, pd, the model bench and the flow, which did
not change, took 10 to 40 % more, so the run-to-run spread of this machine
is larger than what the two changes saved. The CPU budget stays unmet.

Two more changes followed: the self-test flow's routing tracks at the
technology LEF's pitches (section 14), which took the flow from about 390 s
to 135 s by hand, and noopiter on the decks whose operating point always
falls back to gmin stepping (section 12.2), a few seconds a run. The CI run
of commit c0633ea was then held to two cores of this machine, as CI runs on
a two-core machine (`taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a
clean clone; signoff took two jobs at a time from the affinity list). It
passed (exit 0) with the same report as the run of commit 955a7d8, every
figure equal but the flow's four slacks, and counted 237.6 minutes of CPU
(14178 s user and 76 s system) and 121.7 minutes of wall time: on a
two-core machine CI's 120-minute stop would end it within the last two
minutes. Its folder times, in seconds, add up to 14148 s:

===============  ========  ========  ========  ========  ========  =====
Bench, s (runs)  tt        ss_cold   ff_hot    sf_hot    fs_hot    all
===============  ========  ========  ========  ========  ========  =====
access           248 (3)   160 (2)   145 (2)   156 (2)   172 (2)   882
cell             55 (81)   49 (81)   55 (81)   53 (81)   47 (81)   260
cmr              11        8         7         6         8         40
comp             259 (41)  232 (41)  130 (41)  129 (41)  235 (41)  984
hold             150 (10)  169 (10)  130 (10)  117 (10)  159 (10)  726
leak             56        58        53        49        50        266
model            132       122       108       105       103       570
pd               426       457       424       403       395       2106
prechg           12        12        12        13        13        63
rw               1298      1331      1286      1217      1238      6370
screen           206       201       163       172       214       956
seq              74        89        67        64        64        360
supply           233       --        --        --        --        233
bist_flow        117       --        --        --        --        117
bist and reset   10        --        --        --        --        10
faults           --        --        --        --        --        205
all                                                                14148
===============  ========  ========  ========  ========  ========  =====

The flow took 117 s against 386 s in the run of commit 955a7d8, and the
screen, whose figures were equal to the last digit, 956 s against 871 s.
The benches that did not change took from 14 % less (comp) to 18 % more
(model) than in that run with eight jobs at a time, rw 7 % more (6370 s
against 5947 s), so holding the run to two cores did not lower its CPU
time, and the run-to-run spread again exceeds the changes' savings.

Where the budget goes: rw alone takes 106 of the 238 minutes against the
80 that the plan gives it, and every other bench together takes 130
against the plan's 120. rw's time is nearly all device evaluation (91 % of
its transient in matrix load at tt, 15232 unknowns, about 4 Newton
iterations a time point and 110 time points a 10 ns cycle, most of them
at the clock's two edges), so only fewer devices, fewer cycles or looser
tolerances would shorten it: the devices and the 66 cycles are what the
row rw_corners checks, and every looser tolerance tried stopped at some
corner (section 12.2). The budget stays unmet after these recorded
attempts and stands in signoff/pending.

The CI run of commit 25c988b, with the comparator's output reset, the new
screen bench and the io's wake reset, counted 222 CPU-minutes (13253 s user
and 78 s system) and 34.0 minutes of wall time on eight cores, `/usr/bin/time
-v bash .ci/run` on a clean clone. rw at ss_cold stopped at 204 ns (section
10), so a full run would add about 14 minutes. Its folder times, in seconds:

===============  ========  ========  ========  ========  ========  =====
Bench, s (runs)  tt        ss_cold   ff_hot    sf_hot    fs_hot    all
===============  ========  ========  ========  ========  ========  =====
access           235 (3)   192 (2)   183 (2)   160 (2)   159 (2)   929
cell             33 (81)   34 (81)   33 (81)   36 (81)   35 (81)   171
cmr              15        14        9         8         14        60
comp             242 (41)  236 (41)  153 (41)  146 (41)  231 (41)  1008
hold             137 (10)  165 (10)  124 (10)  117 (10)  141 (10)  685
leak             52        52        52        53        46        255
model            110       122       127       113       123       595
pd               383       294       369       358       380       1783
prechg           13        15        20        15        17        81
rw               1148      466       1126      1065      1039      4844
screen           432       452       389       352       410       2035
seq              82        112       75        88        71        429
supply           221       --        --        --        --        221
bist_flow        112       --        --        --        --        112
bist and reset   7         --        --        --        --        7
all                                                                13215
===============  ========  ========  ========  ========  ========  =====

The screen took 2035 s against 956 s: twelve transients with five special
columns in place of nine with two, and an operating point of about 16 s
before each. Its minutes are 30, twice a slowest run of about 450 s with a
third added for a slower machine; rw's are 60, twice its slowest run of
1780 s on such a machine. The budget stays unmet (signoff/pending).

The CI run of commit d7a54eb, which adds the shipped model's access search
to the model bench and five Icarus runs to bist, counted 372 CPU-minutes
(22186 s user and 125 s system) and 56.1 minutes of wall time on eight
cores, `/usr/bin/time -v bash .ci/run` on a clean clone with nothing else
running. rw at ss_cold stopped at 204 ns again. The benches that this
change left alone took 1.6 to 1.9 times their folder times of the run of
commit 25c988b (cell 320 s against 171 s for the same 405 runs), so that
machine was slower, not the benches. Its folder times, in seconds:

===============  ========  ========  ========  ========  ========  =====
Bench, s (runs)  tt        ss_cold   ff_hot    sf_hot    fs_hot    all
===============  ========  ========  ========  ========  ========  =====
access           405 (3)   279 (2)   280 (2)   280 (2)   324 (2)   1569
cell             67 (81)   66 (81)   67 (81)   58 (81)   61 (81)   320
cmr              20        24        20        16        18        99
comp             386 (41)  367 (41)  219 (41)  235 (41)  367 (41)  1574
hold             267 (10)  265 (10)  191 (10)  188 (10)  237 (10)  1147
leak             98        110       100       91        95        494
model            180       225       218       190       249       1063
pd               655       461       632       625       631       3005
prechg           23        32        34        29        25        143
rw               1888      745       1845      1721      1679      7878
screen           664       732       591       558       655       3199
seq              153       202       158       152       145       811
supply           351       --        --        --        --        351
bist_flow        189       --        --        --        --        189
bist and reset   10        --        --        --        --        10
all                                                                21850
===============  ========  ========  ========  ========  ========  =====

12.2 Tolerance trials
---------------------

The whole-macro decks run at gear integration with the KLU solver. Looser
settings were tried on rw and pd, each run by hand on one core of its own
with six to eight runs at a time, from the decks of this change (rw with one
idle cycle, 66 cycles in all) or of commit 10020ce (rw with six, marked
"old"). "ss, 1.2 V" is slow process at -40 C with VDD left at 1.2 V, a
stress case from a mistyped header; every other row is at a locked corner.

=================================  ==================  =========================
Deck and setting                   Corner              Result
=================================  ==================  =========================
rw old, reltol 3e-4 (as in CI)     tt                  512 bits, 1248 s
rw old, reltol 3e-4, abstol 1e-10  tt                  512 bits, 1207 s
rw old, reltol 5e-4                tt                  stopped at 273.4 ns
rw old, 3e-4, trtol 20             tt                  stopped at 372.9 ns
rw old, trap, 3e-4                 tt                  512 bits, 940 s
rw old, trap, 3e-4                 ss, 1.2 V           stopped at 323.5 ns
rw old, trap, 3e-4, trtol 10       ss, 1.2 V           512 bits, 928 s
rw old, trap, 3e-4, trtol 20       tt                  512 bits, 735 s
rw old, trap, 3e-4, trtol 20       ss, 1.2 V           stopped at 364.0 ns
rw old, all above with itl4 100     as above            stopped at the same time
rw, reltol 3e-4                    tt                  512 bits, 1323 s
rw, reltol 3e-4                    ss_cold             stopped at 214.7 ns
rw, reltol 2e-4                    ff, sf, fs_hot      512 bits, 1385 to 1432 s
rw, 1e-4, trtol 20                 tt                  512 bits, 1381 s
rw, 1e-4, trtol 20                 ss_cold             stopped at 184.6 ns
rw, 1e-4, trtol 40 (adopted)       tt, ss_cold         512 bits, 1138 s, 1192 s
rw, 1e-4, trtol 40 (adopted)       sf_hot, fs_hot      512 bits, 1008 s, 1023 s
rw, 1e-4, trtol 40 (adopted)       ff_hot              512 bits, 1055 s
rw, 1e-4, trtol 40, step to 2 ns   tt                  stopped at 273.4 ns
rw, 1e-4, trtol 80                 sf_hot              stopped at 193.7 ns
access, 1e-4, trtol 40             sf_hot, -40 C       stopped at 21.4 ns
pd, reltol 1e-4 (as in CI)         tt, ss_cold, fs     all figures, 616, 693, 616 s
pd, trap, 3e-4, trtol 20           tt                  all figures, 249 s
pd, trap, 3e-4, trtol 20           ss, 1.2 V; ss_cold  stopped at 52.8 and 139.3 ns
pd, 1e-4, trtol 20                 ss_cold             stopped at 44.2 ns
pd, 1e-4, trtol 40                 tt, ss_cold, ff     all rows met, 384 to 408 s
pd, 1e-4, trtol 40, widened band   all five            all rows met, wake 42.4 to 44.0 ns, 334 to 388 s
pd, 1e-4, trtol 40, step to 2 ns   tt                  all rows met, 347 s against 384 s
pd, 1e-4, trtol 40, step to 2 ns   ss_cold             stopped at 43.4 ns
supply, trap, 3e-4, trtol 20       tt                  idd_ma 0.6526 against 0.6503, 199 s against 430 s
supply, trap, 3e-4, trtol 20       tt, this change     idd_ma 0.6526, 256 s (with other jobs running)
seq, time step up to 0.5 ns        tt                  figures within 1 ps, 69 s against 116 s
rw to 12 ns, noopiter              tt                  same transient, 6.5 s less operating point
rw to 63 ns, abstol 1e-10          tt                  1.7 % fewer transient iterations
rw to 63 ns, also vntol 1e-5       tt                  2.8 % fewer transient iterations
screen, noopiter (adopted)         all five            figures equal to the last digit, 8 to 12 % less
screen, noopiter, 0.1 ns step      ff_hot              decisions up to 4.8 ps later, 9 % less again
=================================  ==================  =========================

A stop is deterministic: the same deck stops at the same time to six
digits, with 1 pF or a clamp diode on the reference node mref that ngspice
names, with the default solver, and with itl4 = 100. A setting that runs at
one corner stops at another, and a setting that ran at every corner in one
CI run (rw at 3e-4) stopped at ss_cold once the deck changed, so a setting
is adopted only after it has run at every corner. rw takes trtol = 40 at
reltol = 1e-4, which keeps the Newton tolerance and loosens only the step
control, and which ran at all five corners. pd takes the same setting: its
first trial at trtol = 40 moved the wake from 42.5 to 52.4 ns at tt, but
those runs still compared VBN with the rounded band (section 10). With the
widened band it met every row at all five corners, with the wake at 42.4 to
44.0 ns (`signoff sim ... pd`, hand run of this change). seq takes a time
step of up to 0.5 ns between its 50 ps output points. supply, which runs at
tt alone and averages current over whole cycles, takes trapezoidal
integration at reltol = 3e-4 and trtol = 20, which read idd_ma within
0.34 % of gear at 1e-4 in both trials.

The operating points of rw, pd, supply, access and the screen never
converge by plain Newton iteration from their start: the CI run of commit
955a7d8 logs dynamic gmin stepping in every one of them. ngspice's noopiter
skips the 100 direct iterations that fail first. On rw at tt it gave the
same transient (505 iterations in 12 ns) with 6.5 s less spent on the
operating point, and on the screen, with nine operating points a run, the
same figures to the last digit at all five corners (hand runs of the CI
run's decks with the option added). These decks take it from commit
887c06d. With the io's wake reset, pd's operating point at ss_cold fails
in gmin stepping (singular node in the CE latch). Plain Newton iteration
first found it in a short hand run of the deck but not in the full deck,
and at ff_hot it found a power-down state that leaked 1.14 uA, so pd keeps
noopiter and its ss_cold rows stand in signoff/pending. rw's Newton iterations barely depend on the absolute tolerances:
in 63 ns at tt, abstol = 1e-10 took 1.7 % fewer and vntol = 1e-5 with it
2.8 % fewer, so neither was adopted. A 0.1 ns longest step in the screen's
decision runs saved another 9 % at ff_hot but moved the decision times by
up to 4.8 ps and the thresholds by up to 0.3 mV; not adopted.

13 Timed model
==============

13.1 Equations
--------------

model/lugcellmargin.sv models a read as the datasheet's section 9 gives it:
the wordline at T_WL_NS, the differential growing at I_CELL_UA times the
cell's scale over C_BL_FF, the decision when it has built the code's
threshold plus T_COMP_NS (and T_RECOVER_NS in test mode for a cell holding
the expected data), and a capture if the decision comes at least
T_CAPTURE_NS before CLK falls. tests/test_model.tcl holds it to known
answers: the shortest high phase for two parameter sets within 5 ps, a weak
cell at a twentieth of the read current right at code 0 and wrong at code 3
only when MPOL equals its data, stuck cells, power-down, the wake window,
setup and hold violations, and a $fatal for unusable parameters.

13.2 Characterisation
---------------------

scripts/model_bench.tcl runs six decks at each corner behind the corner's
header and the extracted leaves:

==============  ==============================================================
Deck            Parameters
==============  ==============================================================
model_cell      I_CELL_UA: one bitcell holding 0, BL and BLB at VPRE, WL at VDD
model_bitline   C_BL_FF: the slice with every wordline off, a 10 uA sink on
                BL, charge over the BLB - BL differential built from 1.1 to
                1.6 ns, with the comparator on its inputs
model_comp      THR_*: the comparator's DC sweeps at each code and polarity,
                nominal, as the comp bench makes them
model_column    T_COMP_NS, T_RECOVER_NS: the slice, its io and 15 cells on
                each wordline, a read after a read of the opposite data, to
                the io master's crossing
model_path      T_WL_NS, T_CAPTURE_NS, T_CQ_NS: control, decoder and io with
                the access deck's loads, COUT driven 1 ns after CLK rises
access          the transistors' access time, as the access bench runs it
==============  ==============================================================

The model's access time is then searched in Icarus by the access bench's
definition (benches/model_access_tb.sv): the shortest high phase that reads
a 0 and a 1 after a warm-up read of the opposite data, to 1 ps, plus one
0.1 ns step, plus Q's delay at that phase. The capture time is negative,
because a read is taken if the io's master crosses before CAPCLK rises,
which follows CLK falling by 0.09 to 0.17 ns.

13.3 Agreement
--------------

The model's access time against the transistors' at each corner is in the
datasheet's section 9, from the run that the shipped sets come from (make
model-params at commit 7724be4): 0.5 to 8.0 % at tt, ss_cold, sf_hot and
fs_hot, and 22.1 % at ff_hot (1.024 against 0.839 ns), where
model_agreement and model_shipped_agreement stay open in signoff/pending.
The model reads 0.01 to 0.12 ns fast at the first four corners and 0.19 ns
slow at ff_hot. The cause at ff_hot was not traced. The own row
model_access_budget holds the model's access time at ss_cold to the access
budget's total of 3.25 ns (2.579 ns in the same run).

Before the comparator's output reset, three attempts led to the column
deck. A comparator deck driven by an ideal ramp at the nominal slope, with
the decision taken at OUT crossing VDD/2, gave T_COMP_NS = 0.44 ns at tt and
a model access time of 1.076 ns against 1.511 ns (29 %). Taking the decision
at the io's master through the real io gave 0.65 ns and 21 %. The
transistors' read of a 0 followed a read of a 1 and the comparator's output
started from that read's side, so the column deck reads the opposite data
first, which gave 1.02 ns and 3.1 %.

13.4 Planted fault
------------------

tests/faults/model_wl_driver.patch types the wordline driver's pull-up
0.6 um wide instead of 4 um. By hand at ss_cold, the wordline's delay rose
from 0.444 to 0.650 ns and the model's access time from 3.103 to 3.309 ns,
past model_access_budget, and the transistors' from 2.971 to 3.309 ns. In
the CI run of commit 0ba02c5 the fault's run read 3.3047 ns and was caught. At
1 um and 0.7 um the model read 3.201 and 3.269 ns. At 0.4 um the access
search itself stopped, because the high phase taken from the decision time
read wrong, which would make the fault's run an error rather than a caught
fault.

13.5 Run time
-------------

By hand at ss_cold the decks took 0.4 s (cell), 3.7 s (bitline), 9.6 s
(comp), 82 s (column) and 53 s (path) with a 5 ps time step, and 64 s for
the access deck. A 0.1 ns longest step brought the column deck to 10 s at
tt (T_COMP_NS 1.0214 against 1.0240 ns) and the path deck, one transient in
place of two, to 16 s (clock to Q 0.2770 against 0.2771 ns). In the CI run
of commit 0ba02c5 the whole bench took 93 to 127 s a corner, 64 to 93 s of
it in the access deck.

13.6 Shipped parameter sets
---------------------------

model/parameters.tsv holds the parameters of the five corners from one run
of the model bench (make model-params), and scripts/model_params.tcl types
out of it the corner files in model/corners, the model's defaults (the tt
column) and the datasheet's table. make netlists runs it, so CI fails when
any of them disagrees with the table. In every sign-off run the model bench
characterises its corner afresh and counts the shipped parameters that
stray from that by more than 1 % (and 1 ps, 0.1 mV, 0.1 uA or 0.1 fF) in
stale_parameters, row model_shipped_current. It also runs the access search
on the shipped set, row model_shipped_agreement. A change to any block that
the model is characterised from therefore needs make model-params before
it lands. The access search on the sets in model/corners, run by hand
with tclsh scripts/model_bench.tcl access, gives the access times of the
run of commit 7724be4 to the picosecond at every corner.

14 Self-test controller
=======================

rtl/lcm_bist.sv runs March C- at codes 0 to 3 as the datasheet's section 10
gives it. Commands leave at CLK falling, which gives the macro half a cycle
of setup and hold with no hold buffers, and Q is checked at the next CLK
rising, 4.5 ns after it is valid. The expected value, word and code of each
read ride one pipeline stage. The kit's library has no falling-edge
flip-flop, so synthesis puts one inverter on the clock of the 11 launching
flip-flops.

The benches are command benches on no corner:

==========  ==================================================================
Bench       What it runs
==========  ==================================================================
bist        the controller around the model at its tt defaults, once for each
            case in tests/cases/bist (clean, a weak cell failing from code 3,
            one from code 2, a stuck cell, and a mix in three words); a weak
            cell sits at the geometric mean of the current scales at which
            it would pass the code below and the code itself; then the
            clean case at each corner's shipped set and the datasheet's
            screen high phase for its supply and temperature, 10 ns period
bist_reset  the flow's synthesis, then Icarus on the RTL and on the netlist
            with the kit's cell models: every output checked for X or Z each
            cycle for 220 cycles after reset
bist_flow   the kit's OpenROAD flow on a 180 by 180 um die, then one
            OpenROAD session per corner on the routed design with the flow's
            parasitics and the SDC with a 5 % derate
==========  ==================================================================

In the CI run of commit 0ba02c5, bist read every case's map right,
bist_reset found no unknown output on either view, and bist_flow routed
with no violation and slack of 2.34 and 0.44 ns (setup and hold, slow) and
2.75 and 0.19 ns (fast). The planted fault tests/faults/march_drop.patch
skips up (r1, w0) and gave 79 wrong map entries over the five cases. The
flow took 409 s there; by hand it took 373 s of CPU on one core, 255 s of
it in pin access, which the flow runs in global routing and again in
detailed routing.

The router's pin access works once for each unique instance, a cell master
in one orientation at one offset to the routing tracks. The platform's
track script lays the vertical Metal2 and Metal4 tracks at 0.42 um against
the 0.48 um site and the horizontal ones at 0.48 um against the 3.78 um
row, where the technology LEF gives Metal2 a pitch of 0.48 um and Metal1 one
of 0.42 um, so the offsets repeat only every seven sites and eight rows and
390 of the 572 instances were unique. Commit f5ae45b gives the flow
flow/bist/tracks.tcl through the flow's MAKE_TRACKS: make_tracks with no
options, which takes each layer's pitch and offset from the technology LEF.
By hand on one core the whole flow then took 135 s of CPU (120 s user,
14 s system) with 55 unique instances and 16 and 17 s of pin access, and
`signoff sim signoff/lugcellmargin.toml bist_flow` (hand run of that
commit) read 0 route violations and slack of 2.37 and 0.45 ns (setup and
hold, slow) and 2.75 and 0.19 ns (fast). The CI run of commit c0633ea read
the same four slacks (2.3686, 0.4483, 2.7519 and 0.1888 ns) with 0
violations, and the bench took 117 s there against 386 s in the CI run of
commit 955a7d8.

15 Open items
=============

Every part that the specification names is built. What stays open:

- The screen's rows are not met (section 9.3): the timed threshold and the
  polarities' agreement are bounded by the output's recovery at the sink
  current, and the sag and the VBN excursion wait for the next steps named
  there (a wider NMOS clamp drawn, and a bias line of its own for M7). Each
  carries its three attempts' records in doc/attempts.
- The screen's operating points depend on the runs before them (section 10):
  it runs at every corner with columns 2 to 15 as one copy, but dynamic gmin
  stepping fails in some runs at tt and fs_hot before true gmin stepping
  succeeds, and the cause is not known.
- The screen's code-0 reference at ss_cold with expected data 0 is the
  wordline itself, since the output's kick does not cross VDD/2 there
  (section 9.2).
- The comparator misses comparator_cmr at the crossing of slow process,
  1.08 V and 125 C with its extracted netlist (0.74 V); the schematic
  comparator reads 0.68 V there, and the drawn D and X nodes carry about
  11 fF of wire each (section 6.6 and signoff/pending).
- VDS1 at fs_hot is 0.22 V against the plan's 0.3 V (section 3.3).
- CPU time: the whole CI run took 233 and 235 CPU-minutes on eight cores
  with the model and the self-test, and 237.6 CPU-minutes and 121.7
  minutes of wall time held to two cores (commit c0633ea), above the
  budget of 200 and past CI's 120-minute stop on a two-core machine
  (section 12.1). rw alone takes 98 to 106 of them against the plan's 80;
  no looser setting has yet run at every corner.
- Every macro bench stops with 'timestep too small' at some corner when its
  tolerances are loosened, at a point that the node ngspice names does not
  locate (section 12.2).
- The decoder, control, io and bias are not drawn, so the macro's area and
  the periphery's extracted figures are not known.
- The seq bench has two io bits. The other 14 are gate loads on LOPEN, SE,
  CAPCLK and PDS without their switching current on VDDP. The whole-macro
  benches carry all 16.
- VDDP reaches 90 % only 3.5 ns after the releasing edge at fs_hot, so the
  first low phase after a wake gives a short precharge. t_wake covers it.
- Both bitlines rise about 45 mV above VPRE when PREB rises (section 10).
