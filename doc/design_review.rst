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
       the low phase. The one-off search on 10 mismatch seeds at ss_cold is
       not run yet and stands in signoff/pending.
   * - R4
     - high
     - A DC check cannot see a tail pushed into triode.
     - cmr_low_v is a transient: a 20 mV step of either sign from balance must
       cross VDD/2 within 1.5 ns.
     - comp bench figure cmr_low_v, locked row comparator_cmr. The planted M5
       fault is not built yet (signoff/pending).
   * - R5
     - medium
     - Pair units for 5 mV of offset load the bitline with about 30 fF, more
       than a 40 fF total allowed.
     - The bitline is budgeted item by item at 60 fF and units are switched
       off, never added, so the load does not depend on the code.
     - prechg bench figure bl_cap_ff; the item-by-item table in the design
       notes, section "Bitline capacitance" (schematic; the extracted figure
       waits for the slice layout, pending).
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
     - access_time, read_snm and write_margin rows. The crossing runs before
       the corners close are not run yet (signoff/pending).
   * - R8
     - medium
     - With the skew on, reads of 0 and 1 started from opposite rails and a
       code screened a step harder on one polarity.
     - The balance of R3 makes both polarities start from the same state.
     - screen bench, not built yet (signoff/pending).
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
       (0.807 uA, CI run, schematic); leak bench, own rows
       retention_array_leak and retention_held; hold bench, own row
       retention_hold_snm at every corner; each part's leakage in the design
       notes.
   * - R11
     - high
     - Wordline, kickback and a slow D edge put the worst-corner access at 3.9
       to 4.5 ns.
     - The budget was re-split with a kickback segment and a sense gate
       before the capture flip-flop.
     - access bench, locked row access_time, 1.93 ns at worst (ss_cold,
       125 C, CI run, schematic); its segments against the budget in the
       design notes, section 6.3. At the shortest high phase the segment
       from CLK falling to Q is 0.69 ns against its 0.50 ns budget, inside
       the total.
   * - R12
     - high
     - 26 whole-macro transients needed over 40 minutes of CI.
     - access runs on one column with the rest of the array as loads; rw, pd
       and supply keep the whole macro.
     - CPU time per bench and corner in the design notes, section "CPU
       time", from the CI run. That run took 40 minutes on eight cores,
       so the 30-minute aim is not met.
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
     - seq bench (changes them just after the hold time of a read). The screen
       bench and the model are not built yet (signoff/pending).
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
