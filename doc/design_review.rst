=========================================
lugcellmargin design review: findings
=========================================

1 Scope
=======

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it. A second
review of the plan found four more cases. Each finding is kept below with its
failing case, its severity, the fix as built and the test or run that covers
it. Severity is high where a locked row fails or data is lost, and medium where
a budget or a measurement is wrong. Where a part is not built yet, the row says
so and names the part that will cover it. Every run named here is a schematic
simulation unless it says otherwise.

2 First review
==============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - high
     - BL on M1, the inverting input, read a stored 1 as 0 and put the skew on
       the side of the expected data.
     - BL drives the M2 units (INP), BLB the M1 units (INN). The output is
       high when BL is above BLB. MPOL = 1 switches off M2 units, MPOL = 0
       M1 units.
     - comp bench, figure polarity_ok, own row comp_polarity at every corner;
       rw at every corner.
   * - R2
     - high
     - A one-sided offset sweep left half of the seeds untripped and a clipped
       sigma.
     - comp sweeps one input through VPRE from +50 to -50 mV and prints the
       signed trip point.
     - comp bench figures plant_p10_mv and plant_m10_mv (a planted +10 and
       -10 mV source in the BL lead), own rows comp_plant_p10 and
       comp_plant_m10 at every corner.
   * - R3
     - high
     - A real offset parked the comparator at a rail, so the access search
       missed up to 1.5 ns of first-stage slew.
     - The balance switch ties the first-stage output to the diode node while
       BAL is high, in the precharge phase.
     - access bench prints cout_low_v, the comparator output at the end of
       the low phase; the one-off access run on 10 mismatch seeds at
       ss_cold (`make access-seeds`, design notes section 6).
   * - R4
     - high
     - A DC check cannot see a tail pushed into triode.
     - cmr_low_v is a transient: a 20 mV step of either sign from balance must
       cross VDD/2 within 1.5 ns.
     - comp bench figure cmr_low_v, locked row comparator_cmr; the planted
       fault tests/faults/tail_m5.patch (bias units drawn 0.3 um wide) must
       fail that row.
   * - R5
     - medium
     - Pair units for 5 mV of offset load the bitline with about 30 fF, more
       than a 40 fF total allowed.
     - The bitline is budgeted item by item at 60 fF and units are switched
       off, never added, so the load does not depend on the code.
     - prechg bench figure bl_cap_ff on the extracted leaves; the
       item-by-item table of the extracted slice in the design notes,
       section 8.3 (32.4 fF against 60 fF at tt).
   * - R6
     - high
     - PD falling in a high phase fired a wordline onto unprecharged
       bitlines.
     - An always-on flip-flop releases power-down only at a CLK falling edge,
       CE and WE latches are held at 0 in power-down, and the first access
       follows a full precharge phase.
     - pd bench, runs a (PD falls in a high phase) and b (late in a low
       phase, bitlines at VSS), figure held_bits, locked row
       powerdown_retention at every corner.
   * - R7
     - high
     - Slow process at 1.08 V and 125 C was not among the corners.
     - The access and bitcell rows run each corner at -40 and 125 C.
     - access_time, read_snm and write_margin rows; the crossing runs
       (`make crossings`, design notes section 6).
   * - R8
     - medium
     - With the skew on, reads of 0 and 1 started from opposite rails and a
       code screened a step harder on one polarity.
     - The balance of R3 makes both polarities start from the same state.
       It does not make them recover alike: the output rises through M6 and
       falls at the sink current.
     - screen bench figure polarity_mv, own row screen_polarity, unmet and
       pending (design notes, section 9).
   * - R9
     - medium
     - Recharging the tail and sink gates from IBIAS took longer than the
       five cycles planned for wake.
     - t_wake counts from the first CLK falling edge after PD falls, with a
       200 ns budget, and IBIAS is chosen with it.
     - pd bench figure wake_ns at every corner, own row pd_wake.
   * - R10
     - high
     - Drivers and an unstacked header leaked 1.45 uA at ff_hot.
     - Every driver is behind the periphery header, NMOS clamps hold the
       wordlines and Q low, and the PREB driver is always on. The array alone
       still leaked 1.27 uA at ff_hot, so its ground VSA is raised by a footer
       with a retention diode in power-down.
     - pd bench figure leak_ua, locked row powerdown_leakage at ff_hot
       (0.641 uA, CI run of commit 10fc6c6); leak bench, own rows
       retention_array_leak and retention_held; hold bench, own row
       retention_hold_snm at every corner; each part's leakage in the design
       notes.
   * - R11
     - high
     - Wordline, kickback and a slow D edge put the worst-corner access at 3.9
       to 4.5 ns.
     - The budget was re-split with a kickback segment and a sense gate
       before the capture flip-flop.
     - access bench, locked row access_time, 2.97 ns at worst (ss_cold,
       -40 C, CI run of commit 10fc6c6, extracted leaves); its segments
       against the budget in the design notes, section 6.3. Q comes 0.474 ns
       after CLK falling at the shortest high phase (own row
       clock_to_q_short).
   * - R12
     - high
     - 26 whole-macro transients needed over 40 minutes of CI.
     - access runs on one column with the rest of the array as loads, the
       15 load columns as one copy whose line currents are drawn 15 times;
       the screen likewise stands one copy for 14 neighbours; rw, pd and
       supply keep the whole macro, rw and pd at trtol = 40, supply at
       trapezoidal integration.
     - CPU time per bench and corner in the design notes, section "CPU
       time", from the CI run of commit 10fc6c6 (215 CPU-minutes). The CI
       run of commit da225e3 took 30.0 minutes on eight cores and
       197.4 CPU-minutes (303 before these changes). With the model and
       the self-test, the CI run of commit 0ba02c5 took 33.2 minutes and
       232.9 CPU-minutes, and that of commit d1e53d1 33.5 minutes and
       235.4 CPU-minutes. The CI run of commit c0633ea, held to two cores
       as on a two-core CI machine, took 121.7 minutes and 237.6
       CPU-minutes, past that machine's 120-minute stop. The 30-minute aim
       and the 200 CPU-minute budget are not met: rw alone takes 98 to 106
       CPU-minutes against the plan's 80 (design notes, section 12.1), and
       the finding stays open on CPU time, listed in signoff/pending. The
       model's reference run is the access deck on one column.
   * - R13
     - high
     - Sized for 0.7 V at ss_cold, M1 left saturation at 0.8 V at fs_hot.
     - M3 and M4 are sized for VDS1 of at least 4kT/q at 0.8 V at fs_hot.
     - cmr bench figure cmr_high_v, own row cmr_high at every corner.
   * - R14
     - medium
     - Minimum cell devices left no read SNM at mean minus three sigma.
     - The cell is sized from the kit's mismatch coefficients with 20 mV to
       spare at the binding corner.
     - read_snm and write_margin rows, 40 seeds, both temperatures.

3 Second review
===============

The four cases of the second review were each checked by the shortest run
that shows them. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - C1
     - high
     - Input latches that reopen at CLK falling let a new address or data
       reach the decoder and write drivers while the wordline of a write is
       still falling, and overwrite another word.
     - The latches open only when CLK is low and the replica wordline WLR has
       fallen, so every wordline and write driver is off first.
     - rw, where every input changes 0.5 ns after CLK rises and writes are
       followed by reads of other words; seq bench figure glitch_mv.
   * - C2
     - high
     - TM, MC and MPOL were not sampled, so the skew could change during the
       read it belongs to.
     - TM, MC and MPOL are latched with the address.
     - seq bench (changes them just after the hold time of a read); the
       screen bench sets them through the control path. The model latches
       them with A and checks their 1.0 ns setup (tests/test_model.tcl: a
       TM change 0.7 ns before CLK rising gives X on Q).
   * - C3
     - high
     - With CLK stopped low, PD falling never released power-down, and the
       first write was lost.
     - t_wake counts from the first CLK falling edge after PD falls, and CE
       must stay low until then (datasheet).
     - pd bench run c, figure stopped_bits, own row pd_stopped_clock.
   * - C4
     - medium
     - PREB had no driver in power-down, so the precharge turned back on and
       tied the bitlines to VPRE.
     - PREB is driven by an always-on NAND on VDD whose PMOS holds it at VDD
       in power-down.
     - pd bench figures preb_pd_v and vpre_leak_ua, own row pd_preb.

4 Review of the first circuit
=============================

The landed first circuit was reviewed by reading its netlists, benches and
results, with three short simulations. Its findings and their fixes as built
are listed below. Runs named here simulate the drawn leaves from their
extraction unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F1
     - high
     - Every read of a 1 cut M1 off, X and T fell to VSS, the inverted M2
       units pulled the bitline that should stay high from 0.84 to 0.60 V,
       and 16 comparators kicked the shared VBN by +21 and -27 mV.
     - Clamps on X (NMOS from D, PMOS to D, zero VDS at balance) biased from
       replicas of D in lcm_bias, the mirror widened to 12/0.3 um in two
       fingers (VDS1 0.22 V at fs_hot, against the plan's 0.3 V, design
       notes section 3.3). X now stays within 0.3 V below and 0.2 V above D.
       The sag and VBN rows are not met (sag 88 mV at code 0 and up to
       208 mV at code 3, VBN up to 30 mV); three attempts each are recorded
       in the design notes, section 9.3.
     - screen bench figures sag_mv and vbn_mv, own rows screen_sag and
       screen_vbn at every corner, unmet and pending.
   * - F2
     - high
     - In test mode the read started with OUT at a rail and a timed read at
       code 3 needed 92 to 130 mV at fs_hot against a DC threshold of
       76 mV; groups of 4/3/1 gave a one-unit step from code 2 to 3.
     - Groups of 3/3/2 units (thresholds 21, 49 and 74 mV at fs_hot, even
       steps); the screen bench measures the timed threshold of a 4 uA weak
       cell against the DC threshold of the same comparator. The 10 mV
       agreement is not met: the output recovers from the wrong rail at the
       sink current, which analysis and three attempts show out of reach
       within the supply current limit (design notes, section 9.3).
     - screen bench figure thr_error_mv, own row screen_threshold (out of
       reach, pending); comp bench thresholds of codes 1 to 3.
   * - F3
     - high
     - The pd bench started with VSA pinned near VSS, so retention and wake
       were judged in a state the array never has.
     - The pd bench starts from the operating point of the power-down state,
       with the array ground VSA settled, and runs as one transient that
       enters once with CLK running and once with it stopped low, and wakes
       once in a high phase and once late in a low phase with the bitlines
       at VSS. It prints VSA at entry and before the wake.
     - pd bench figures vsa_entry_v and vsa_wake_v, own row
       pd_vsa_settled; held_bits and stopped_bits rows at every corner.
   * - F4
     - medium
     - No bench drove the comparator from floating bitlines with real cells
       and neighbours, so no bench could see F1 or F2.
     - The screen bench: 16 columns on the real control path, a weak cell
       on floating bitlines and 15 neighbours reading solid data on the same
       VBN.
     - screen bench, every corner.
   * - F5
     - medium
     - At the shortest high phase Q came 0.69 ns after CLK fell at slow
       125 C against the datasheet's 0.5 ns.
     - The access bench prints q_ns, CLK falling to Q at the shortest high
       phase that reads, and the datasheet's t_cq of 0.5 ns is held there.
     - access bench figure q_ns, own row clock_to_q_short at every corner
       and both temperatures.
   * - F6
     - medium
     - A cell seed that flipped when released reported a write margin of
       800 mV, which passed.
     - benches/write_post.tcl takes the write margin only from a cell that
       holds its 1 until the ramp starts, and prints 0 otherwise.
     - tests/test_write_post.tcl (a cell that flips before the ramp reads
       0); write_margin row, 40 seeds.
   * - F7
     - low
     - VSA carried different wire loads in different benches, wake was judged
       against a VBN that moves in operation, and the 92 mV VDDP droop was
       never applied to a comparator.
     - Every bench takes the macro's VSA wire load (48.64 fF) from
       macro/lugcellmargin.spice through scripts/macro_loads.tcl, and access
       and the screen take the macro's wire on every line across the slices
       from there too; lcm_bias no longer carries 32 fF of its own on VBN,
       VCL and VCH, which had doubled the macro's wire. wake_ns runs from the releasing edge to the
       last time VBN leaves the band that it holds over the reads that
       follow. The comp bench finds the code-0 trip point again with the
       comparator's supply 92 mV low.
     - leak, hold, pd, access and screen benches; pd figures vbn_band_mv and wake_ns, own
       row pd_wake; comp bench figure droop_shift_mv, own row comp_droop
       (0.5 mV at most, hand runs).

5 Review of the plan change
===========================

The plan change that answers section 4 was reviewed by reading. Its cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - P1
     - high
     - A clamp of one threshold between X and D leaves M2 in triode at
       ss_cold, and at fs_hot VDS1 was only 0.17 V.
     - The clamps' gates sit on replica-biased lines, so each clamp starts
       near its onset with zero VDS at balance instead of a full threshold
       away. The mirror is widened to VDS1 = 0.22 V; 0.3 V took a 40/0.13
       mirror whose M6 failed comparator_cmr (design notes, section 3.3).
     - cmr bench at every corner (cmr_high 0.91 V at worst); screen bench
       sag rows (pending).
   * - P2
     - high
     - At fs_hot the DC threshold of 76.8 mV left 4 ps of recovery inside
       the code-3 window, and a search step was worth 32 mV.
     - The screen is specified for a weak cell of about 4 uA (access devices
       0.15/5 um), with one transient a code and polarity and the wordline
       held on, and a timed read at a screen high phase of 3.5 ns.
     - screen bench rows; the timed read's rows screen_weak_fails and
       screen_nominal_passes.
   * - P3
     - high
     - Entry at a falling edge never came with a stopped clock, and PD just
       before CLK could cut VDDP during a write.
     - PD passes through an always-on latch that is open while CLK and the
       replica wordline are low, as CE's is; its output forces CE and WE to 0
       and sets power-down. A stopped clock enters at once, and PD rising in
       a high phase waits for that access to end.
     - pd bench, entry with CLK running and with it stopped (figures
       entry_running_ns and entry_stopped_ns); seq bench, PD just before CLK
       rises on a write (own row pd_before_write) and during its high phase
       (own row pd_during_write).
   * - P4
     - high
     - rw, pd and access alone took 255 CPU-minutes, and a searched screen
       would add 270.
     - pd is one transient from the power-down state, access one
       decision-time transient and two confirming reads, the screen one
       transient a code and polarity with the wordline held on, the load
       columns of access and the screen one copy each with their line
       currents drawn 15 or 14 times, comp's mismatch runs without the
       nominal-only cases, and rw at reltol = 1e-4 with trtol = 40 (3e-4
       stopped at ss_cold once the deck changed), pd likewise at
       trtol = 40 and supply at trapezoidal integration. The CI run of
       commit da225e3 took 197.4 CPU-minutes (design notes, section 12).
     - CPU time per bench from the CI run, design notes section 12.

6 Review of the screen
======================

The landed screen, slice, model and self-test were reviewed by reading and by
short runs at one corner each. The findings on the comparator and the screen
(S1 to S5) are answered below; the findings on the drawn array (L1 to L5) and
on the model and the self-test (M1 to M5) are not built yet and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - S1
     - high
     - In test mode the skew current flowed through the balance switch, so
       X - D sat at -18.0 or +16.6 mV and OUT at 0.93 or 0.14 V before the
       wordline at code 3 (tt), and the polarities screened apart.
     - OUT is tied to VTR, the trip point of eight replicas of the io's
       sense gate, while BAL is on; the skew stays on through the balance;
       the balance PMOS is narrowed to 1.5 um so that its charge at the
       release moves X - D less (design notes, section 9.3). At ss_cold the
       balance switch still leaves X - D at tens of mV with the skew on, so
       OUT parks near VDD for MPOL 0 there.
     - screen bench figures out_wl and xd_wl for every code and polarity;
       rows screen_polarity and screen_order (pending at the corners they
       miss, with their attempts).
   * - S2
     - high
     - Only MPOL 0 was judged, and at the 3.5 ns screen phase a cell weak
       on its BLB side passed at code 3.
     - The screen bench reads a 4 uA cell weak on its BL side and another
       weak on its BLB side, in both polarities, with timed reads at the
       datasheet's screen high phase.
     - rows screen_weak_passes, screen_weak_fails and screen_nominal_passes
       at every corner.
   * - S3
     - high
     - At slow process, 1.08 V, 125 C, comparator_cmr read 0.74 V because
       the balance left OUT at 0.38 V against VDD/2 = 0.54 V.
     - The output reset of S1 starts every read on the trip point.
     - crossing run at ss_bcs_hot (design notes, section 6.6); cmr bench.
   * - S4
     - medium
     - After a wake Q read all ones before any read, or the old word after
       a short power-down.
     - Each io block holds a reset node, charged from PDS through a diode
       during power-down, that keeps the capture flip-flop's slave and Q low
       through the VDDP ramp after the release, since VDDP comes back only
       after PDS has fallen; the first read's SE clears it before CAPCLK
       rises. Q is low from the release until the first read.
     - pd bench figure q_wake_v, own row pd_q_after_wake.
   * - S5
     - medium
     - The timed threshold subtracted a code-0 decision that was 0 ns at
       one corner, and cmr passed one sign with OUT standing still.
     - The screen prints the decision time after the wordline and the
       bitline differential at decision per code and polarity; cmr passes a
       sign only when OUT is beyond both VDD/2 and VTR on its side.
     - screen and cmr benches.

7 Review of the plan change for section 6
=========================================

The plan change that answers section 6 was reviewed with a scratch run at tt.
Its findings are answered below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - P5
     - high
     - The first stage integrates the net input, so a timed threshold
       within 10 mV of the DC one is out of reach: the 4 uA cell decides
       near twice the DC threshold.
     - The 10 mV aim is left to the out-of-reach row screen_threshold, whose
       analysis now names this mechanism; the screen is specified by the
       symmetry of the differential at decision, one screening phase, the
       code order and no blind code.
     - screen bench rows; screen_threshold printed as unmet.
   * - P6
     - high
     - Releasing the skew with BAL made codes 1 and 2 blind for reads of 0.
     - The skew stays on through the balance. Skewing both sides during the
       balance and restoring one just before the release was tried as
       attempt 5 and also left low codes deciding at the wordline at
       ss_cold (design notes, section 9.3).
     - screen bench dead column, row screen_dead.
   * - P7
     - medium
     - A 3 sigma offset (12 mV) shifts the two polarities by plus and minus
       the offset, more than half a code step at ss_cold.
     - Columns with a planted +12 and -12 mV offset in the BL lead; the
       bench prints the cross-polarity margin and the spread they leave, and
       the datasheet gives it.
     - row screen_offset_order; datasheet section 6.2.
   * - P8
     - medium
     - No metal in the drawn bitcell can carry a wordline strap.
     - Not built: the array is drawn in a later change, and stands in
       signoff/pending.
     - signoff/pending.
   * - P9
     - medium
     - More screen transients and a model that re-runs them would add CPU
       to a run already over 200 CPU-minutes.
     - No transient runs twice; the screen's runs are the ones the model
       will be characterised from.
     - CPU per bench in the design notes, section 12.

8 Findings on the landed model
==============================

A finding raised against the landed model after the reviews above is
answered below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - N1
     - high
     - Shipped parameters predated the output reset: model 33 % slow at
       tt, and a clean array failed the self-test at ff_hot's screen phase.
     - Every corner's set generated from one characterisation run, and
       held to CI's own.
     - rows model_shipped_agreement, model_shipped_current,
       bist_screen_clean.
