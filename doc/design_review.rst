========================================
Heasly TDC: review of the plan
========================================

1. Findings
===========

The plan was reviewed against the specification before any circuit was
designed. The table below lists each fault that the review showed, with its
failing case, its severity, the fix carried into the plan and the test or run
that covers it. "Corners" marks a cover that lands with the corner and
mismatch closure and the drawn core, "model" one that lands with the
real-number model, and "now" one that runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mirrors sized for gm/Id of 5 /V needed 0.41 V a source, so the up
       source idling at Vchg sat in triode at ss_cold and a 0.5 ns residual
       lost about 1 LSB.
     - serious
     - Mirrors near gm/Id 12 /V (0.13 V overdrive), matching bought with gate
       area (400 um2 NMOS units, 300 um2 PMOS mirror devices).
     - now: updown bench (30 samples) and stretch bench at ss_cold with
       residuals near 0.5 and 7.5 ns. Corners: a record of each source's
       drain-to-source margin over the Cf range at ss_cold.
   * - 2
     - Stretch-factor split counted 1 ns of comparator delay change as 0.1 %
       (it is 0.39 % of a 256 ns ramp) and had no line for offset change or
       for the random ratio of one stretch unit to eight down units.
     - serious
     - Split redone with the comparator held to 0.25 ns and 0.3 mV of change
       from 0.456 to 0.756 V, mismatch held apart at 400 um2 units.
     - now: stretch bench at three residuals and every corner, and the
       stretch_factor_mismatch row. Model: the comparator delay and offset
       record at 0.456, 0.6 and 0.756 V, from the block runs that feed the
       model.
   * - 3
     - A +5 LSB offset with a discard test of code below 32 let a 3.5 ns
       interval across a clock edge through as a valid code, and every
       interval from about 3.35 to 4 ns leaked.
     - serious
     - Calibration conversion after reset and on request stores the offset K;
       the code is the raw code less K and the discard test uses that.
     - now: main bench, sub-period case across an edge one LSB short of a
       period, every corner. Model: logic bench over the boundary.
   * - 4
     - A start at 0.25 ns and a stop at 1,023.75 ns gave N = 255 and F = 65,
       a raw code of 8,193 that wrapped to 1 and was discarded. The stretch
       limit was shorter than the budgeted ramp.
     - serious
     - Overrange at N of 252 or more and for a stretch over 80 periods, fine
       counter of at least 80 counts, stretch phase bounded at 280 ns.
     - now: the logic's own Icarus test (stop that never comes). Model: logic
       bench at 1,000 ns, 1,008 ns and a missing stop.
   * - 5
     - The models configuration runs no DRC, LVS or extraction, so an open
       Cst unit in the layout would go unseen and the stretch factor would
       stay a schematic figure.
     - serious
     - The drawn core gets its own configuration of kind analog, and the
       models configuration names its layout.
     - Corners: signoff run of the core's configuration (drc, lvs, pex, spec)
       and the planted open Cst unit failing its lvs.
   * - 6
     - The up source's idle node sat at Vchg and joined Cf 150 to 300 mV
       lower at the stop edge, 0.4 to 0.8 LSB that moved with the interval.
     - serious
     - The idle up current goes into a node that a follower holds at the cf
       voltage, with its own stability row.
     - now: follower bench, and the stretch bench's front and back stretch
       factors, each swept with the other fine time held.
   * - 7
     - A 5 fF input pair has about 31 mV of offset at 3 sigma, which either
       gives missing codes below 0.43 ns or pushes the decision under the
       pair's common-mode floor at ss_cold.
     - serious
     - Output offset storage in the preamplifier during precharge, no designed
       offset, replica loads on cst for the 1 to 4 balance.
     - now: noise bench. Corners: stretch bench under mismatch (20 samples)
       at a residual near 0.5 ns.
   * - 8
     - The back window ends on the flop that samples the asynchronous stop,
       which at ss_cold adds about 110 ps (0.9 LSB) for a stop 5 ps before
       the edge, while the front window ends on a settled stage.
     - costs margin
     - Both window-ending flops are of one kind and load, and the error is a
       metastability term of the model and a known limit in the datasheet.
     - Model: code-density run with the term on, and the datasheet note.

2. Review of the changes after the first cut
============================================

The first cut was measured, the plan was changed (scale, capacitor balance,
the up-idle node, the stretch bench and overlapping windows), and the changes
were reviewed by reading. The table below lists those findings with the run
that now covers each. "CI" marks a bench that `signoff run signoff/tdc.toml`
runs at tt, ss_cold and ff_hot; "record" marks a make target outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - At tt cf carried about 28 fF and cst about 49 fF of MOS and wire
       parasitics, so the capacitor ratio was 3.72 and the stretch factor
       29.8 with the currents exactly 8 to 1. The MIM corner moved the units
       and not the MOS parasitics, and the replica gates on cst were
       bootstrapped by the comparator's tail.
     - serious
     - Capacitors and currents scaled by 2.5 (250 fF units, 18.75 and 2.34 uA),
       every device on cf copied four times on cst in the same bias state,
       the bootstrapped replicas removed, a 14 fF MIM make-up for the
       comparator's own input load.
     - CI: stretch bench (stretch_factor) at every corner. Record: `make
       ledger`, the end-state ledger at tt, ss_cold with cap_wcs and ff_hot
       with cap_bcs (doc/capacitor_ledger.rst).
   * - 10
     - The two-stage up-idle follower lagged cf by 83 to 191 mV when the back
       window opened, which added 0.6 to 3.8 LSB that depended on the
       interval.
     - serious
     - Every source is steered at its cascode gates, so the node that touches
       cf is always at cf and the follower is gone.
     - CI: stretch bench (front and back factors) and the main bench's
       conversion with its stop 0.75 ns after the front window. The
       follower's phase-margin row has no circuit left to judge and stays
       in the pending list.
   * - 11
     - The calibration and offset conversions (N = 1) overlap their windows
       and longer intervals do not, and at tt intervals from 17 to 250 ns
       read +4 to +5 LSB after the offset.
     - serious
     - Cascode steering leaves no node that jumps when a window opens, so both
       kinds of conversion see the same charge.
     - CI: main bench, conversions of 17.5 ns and 249.875 ns beside the
       offset conversion, at every corner.
   * - 12
     - A ledger taken from slopes overstates cf by 3.5 to 5.5 fF, because the
       down switch's channel and the comparator's overlap return their
       charge before the decision.
     - serious
     - The ledger triangles each node between its two end states, so only
       charge that stays counts.
     - Record: `make ledger`. CI: the stretch bench, whose fitted stretch
       factor is the end-state figure.
   * - 13
     - MIM make-up moves with the cap corner while MOS parasitics do not, and
       65 fF of it would move by 6.5 fF.
     - serious
     - Make-up limited to the 14 fF that stands for the comparator input; the
       rest is balanced by copies of the same kind. The make-up was removed
       later, when the stretch path's gates took its place (case 17).
     - Record: `make ledger` at ss_cold (cap_wcs) and ff_hot (cap_bcs).
   * - 14
     - A follower's lag differs between a stop during the front ramp and a
       stop long after it.
     - costs margin
     - No follower (finding 10).
     - CI: main bench, as finding 11.
   * - 15
     - The stretch-factor split had no reserve once 4 fF of untracked
       parasitic was counted.
     - costs margin
     - Untracked budget of 0.3 % of Cst, 6 fF at the new scale.
     - Record: `make ledger`; CI: the stretch bench at every corner.

3. Cases found later
====================

The cases below were raised after the plan's review: case 16 by reading the
plan, checked against the circuit as built, cases 17 to 19 by
measurements of the built core, case 30 by a conversion half an LSB
short of a period (doc/failures holds a note on each of these), case 31
by reading the README against the benches' conditions, and case 32 by
sweeping each fine time with the other held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - About 170 pF of gate on vbn charges from 10 uA, so a reset released
       soon after power-up runs the calibration with the sources still
       settling and stores a wrong K. A short reset in a conversion left no
       precharge ahead of calibration.
     - serious
     - After reset the logic holds ready low while the sources settle, then
       runs a full precharge, the calibration conversion and a precharge
       before ready, and retries a calibration that ends in overrange. An
       earlier fix that only asked for reset to be held 10 us failed when
       reset came early (K = -28, errors of tens of LSB). The wait was 2048
       periods (8.2 us) until the vbn buffer of case 22 brought the settling
       within 1.5 us, and is now 384 periods (1.54 us).
     - CI: main bench, reset released when the supplies reach their final
       values, at every corner; the settle bench (bias_settling row); the
       logic's Icarus test that ready stays low through the wait.
   * - 17
     - The stretch source's twin steering cascodes (W 0.625u) differ in Vt by
       about 14 mV at one sigma, so ist and its 0.8 pF of balance junctions
       moved at every ramp start and settled over about 30 ns. Early
       decisions saw part of that charge and late ones all of it, and the
       stretch factor spread by 0.37 to 0.49 (sigma) over mismatch samples.
     - serious
     - One stretch cascode that never switches, steered at its drain by a
       transmission gate to cst (W 4u, PMOS well on the drain) and one to
       vchg. Cst lost its wiring balance and MIM make-up to the gates' added
       capacitance.
     - CI: the stretch_factor_mismatch row (20 samples at tt) and the
       stretch bench at every corner, both on the extracted core. Record:
       `make ledger` (the stretch path).
   * - 18
     - The stretch bench closed its ramp window 250 ns after the ramp start,
       before the 7.5 ns residual's decision, and took the preamplifier's
       continuous zero crossing, which the latch's reset kick bends by up to
       2 ns with its phase. Both moved the fitted stretch factor by tenths
       from sample to sample and from corner to corner.
     - serious
     - Each window held 64 ns past its nominal decision, as the logic holds
       it open until the decision, and decision times from the
       preamplifier's outputs at the falling clock edges, where the latch
       compares them.
     - CI: the stretch bench at every corner and under mismatch.
   * - 19
     - The steering gate drivers kick the cascode bias lines vcn and vcp by
       about 2.5 mV at every window edge, and they recover over a few
       hundred ns, so the stretch factor depends on how long the core
       precharged before the conversion: 32.042, 32.081 and 32.117 after 84,
       128 and 228 ns at tt on the extracted core.
     - costs margin
     - Bias lines driven by buffers (case 22), and the down twins' gate
       drivers on a line of their own, vcd (case 23). The remaining change
       is in signoff/pending (precharge_history).
     - CI: the history bench at every corner (precharge_history row), and
       the stretch bench, which precharges the least the logic gives,
       112 ns.
   * - 30
     - 3.9375 ns read valid code 32 at ss_cold, because the calibration
       gives one period code 32 and only lower codes were discarded.
     - serious
     - Code 32 is discarded too.
     - CI: main bench at every corner, logic bench.
   * - 31
     - The README's settling held only after a 1 us ramp, left the
       reference's timing open, and its ss_cold ready time missed a large
       residual.
     - serious
     - The README states each condition.
     - Documents only.
   * - 32
     - The stretch factors of the front and back fine times read 31.38 and
       32.92 at tt, from idn's charge.
     - serious
     - Not mended after three attempts.
     - CI: stretch bench, both factors.

4. Review of the changes after the drawn core
=============================================

The changes after the drawn core (bias settling, bias-line kicks, window
charge, the stretch factor's centre and spread, and the time of the check)
were checked by one reviewer who read the specification, the plan and the
design as built, by hand and without simulation. The table below lists its
findings with their covering runs. Cases 20, 21 and 23 belong to the window
charge and the stretch factor's spread, which are built after the bias, and
their fixes and covering benches land with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A stop 0.1 ns before a rising edge, about one stop in forty, gives a
       0.1 ns runt on up_en. A chain of kit cells does not pass it, so a
       window padded after the logic stays near 0.1 ns and that conversion
       loses about 8 LSB. A stretch window started on the unpadded edge makes
       residuals below the padding over 32 late by up to 0.24 LSB.
     - serious
     - Padding is done in the logic: tdc_win closes each window on the
       falling clock edge after the rising edge that ends its fine time, and
       the stretch window opens on that same edge (the Icarus unit test
       checks both). Back fine times of 0 to 1 ns now read within 0.1 to
       0.2 LSB of the plane through all cases of the window bench at the
       locked corners (runs w3 by hand on the extracted core).
     - CI: the main bench's conversion with a stop 0.1 ns before a clock
       edge, and the window bench (window_charge row) from a back fine time
       of 0; `make crossings` runs the window bench at the crossings.
   * - 21
     - Padding does not remove the aftermath of the front window. Mirrored
       100 ps edges with both twins partly off for about 80 ps collect about
       1.5 fC on iup, which reaches cf with a 0.7 ns time constant, so a
       0.125 ns window gets a tenth and a 4 ns window all of it, 0.56 LSB
       apart against 0.25 LSB.
     - serious
     - The twins are make-before-break on both edges with a fixed skew:
       each enable and a copy one buffer later drive them, the incoming
       cascode following the enable and the outgoing one waiting for both,
       and the gate drivers end their swing within about 0.3 ns. The up
       cascode, which sat in its knee near cf = vchg, has 4 fingers and a
       matched bias (doc/failures, window_charge_up_cascode). A back window
       opening 0.25 to 1.5 ns after the front one now reads within 0.05 to
       0.21 LSB of the plane. Windows that overlap still read up to 1.15 LSB
       short, half of it from idn's wiring (doc/failures,
       window_charge_overlap; signoff/pending, tdc:spec:window_charge).
     - CI: the window bench's sweep of the gap after the front window and
       its two overlapping cases, and the main bench's stops 0.75 ns after
       the front window and inside the padding.
   * - 22
     - A vbn buffer near 70 uA, and vcn and vcp fed at 3 kOhm in their rhigh
       form at about 114 uA each, add about 0.36 mW to 0.186 mW, 0.54 mW
       against the specification's 0.5 mW. A bare diode instead leaves the
       bottom drains near 0 V.
     - costs margin
     - The generators stay and feed single-stage buffers: vbn at 58 uA
       (PMOS pair in weak inversion, gm 0.6 to 0.8 mS), vcn, vcd and vcp at
       12 to 24 uA, 131 uW together at tt. The generators hang on the
       reference node so that the cascode lines rise with vbn at power-up
       (doc/failures, bias_power_up_order).
     - CI: analog_power in the main bench; the bias bench, with a phase
       margin row for each buffer and the idle power of each block; the
       settle bench (bias_settling, reference_settling).
   * - 23
     - Centring alone cannot hold every corner. The locked corners read
       31.91 to 32.12 and the crossings 31.60 to 32.09, so moving tt within
       0.03 of 32 takes three crossings to 31.48 to 31.57, and the mismatch
       band at a centre 0.03 off is 0.33 wide against 0.32.
     - costs margin
     - The spread's cause is found and narrowed first, and the centre is set
       on the mean of the nine corners. The bias of case 22 moved the factor
       to 32.05, 31.80 and 32.26 at the locked corners. Most of the spread
       was the up cascode in its knee: iup followed cf by a corner-dependent
       0.05 to 0.3 V/V, and iup's charge went into the stretch. With the up
       path of case 21 the factor reads 31.94, 31.89 and 32.02 at the locked
       corners (runs st8 by hand), a spread of 0.13 against 0.46.
     - CI: the stretch bench at the locked corners. Record: `make
       crossings` (doc/crossings.md).
   * - 24
     - The time budgets did not agree: a 512-period wait leaves the main
       bench near 27.5 minutes a corner, 341 periods would calibrate before
       the bias settles, the rest of the check needs more than 70
       CPU-minutes, and the stretch bench's 20 samples about 100 of them.
     - costs margin
     - The main bench releases reset when the supplies reach their final
       values, waits 384 periods and gives each conversion a slot fitted to
       its ready time. The stretch bench keeps five conversions with 24 ns
       of window margin and 112 ns of precharge. Every bench that holds the
       drawn core simulates Magic's netlist with its parallel fingers merged
       (276 devices as 97), which halves each run and moves the stretch
       factor at the locked corners by 0.001 at most.
     - The clean-clone CI run's time, recorded in the README with the sum
       of its runs' CPU time.


5. Review of the changes after the padded windows
==================================================

The changes after the padded windows (window gain, overlap charge, the
window charge in the real-number model and the time of the check) were
checked by one reviewer who read the specification, the plan and the design
as built, with the window bench's saved node voltages and two trials on the
extracted core. The table below lists its findings with their covering
runs. Cases 25, 26 and 29 belong to the window work, whose cures come after
the model, so their rows stand in signoff/pending with the model bench's
figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - If nodes following cf load the down path more, an overlap of O ns
       leaves cf 0.34 O LSB low whichever edge ends it, so the padding
       cases should read -0.17 and -0.42 LSB, against -0.006 and -0.025
       measured. The ratio is also largest at ff_hot, where idn should
       follow cf least.
     - serious
     - The explanation is tested before the cure, and the overlap error has
       a budget of its own. 100 fF added on idn raised the ratio from 4.29
       to 5.15 % and the overlap cases by about 15 %, and the same on iup
       raised the ratio by 0.33 %. The DC sweeps of idn and iup against cf
       were run at the locked corners with case 32's attempts.
     - CI: the model bench's window deck, whose separate cases give the
       window_gain row at every locked corner; `make crossings` runs the
       model bench at the crossings (not rerun since the model bench was
       built).
   * - 26
     - With the ratio's share taken off, the stops inside the front fine
       time keep 0.44 to 0.60 LSB, so at a ratio of exactly 1 the
       calibration would still read about 0.55 LSB off the separate
       windows.
     - serious
     - Every overlapping case is held within 0.25 LSB of the plane through
       the separate windows, a row of its own beside the ratio's.
     - CI: the model bench's window_overlap row (six cases with the stop
       inside the padding, six inside the front fine time); the main bench's
       calibration, offset conversion and stop inside the padding.
   * - 27
     - A model table over the overlap interpolates the case tb 1 ns, overlap
       3 ns from overlaps of 2 and 4 ns that no conversion makes, and a
       code density with a random start averages the split error away.
     - serious
     - One table over tf and tb for each of three kinds (windows apart,
       stop inside the padding, stop inside the front fine time), filled
       only with cases a conversion makes, interpolated on triangles that
       keep to the filled part, the kind picked from the logic's edges. The
       code density runs again with the start tied to a clock edge, and the
       model prints its conversion error over the whole range.
     - CI: the model bench at every locked corner (model_dnl, model_inl,
       model_error and model_error_typical, with the tied-start DNL and INL
       printed); tests/test_model.py.
   * - 28
     - The padded-window check took 206 CPU-minutes against 200, and the
       model bench and its planted fault add more.
     - costs margin
     - The separate window bench is dropped and its row reads the model
       bench, which runs 27 window cases, the comparator record's deck and
       the stretch deck once a corner. The standalone comparator record
       left the check.
     - The clean-clone CI run's time, recorded in the README.
   * - 29
     - idn follows cf at about 0.04 V/V between 0.73 and 0.60 V at tt, while
       every padded front window at ss_cold ends below 0.57 V, so the down
       cascode's knee cannot simply be cleared, and a wider cascode adds
       capacitance to idn.
     - costs margin
     - A measured bound on each node's movement down to the lowest cf at
       ss_cold, with the cascode sized to it and its capacitance in the
       ledger. Not built yet.
     - DC sweeps of idn and iup against cf at the locked corners
       (schematic, by hand); the window_gain row at the crossings.
