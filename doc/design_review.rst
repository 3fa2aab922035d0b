Design review findings
======================

The plan of the channel was reviewed before design work started. The table keeps each
finding with its failing case, its severity, the fix that was taken and the test or run
that covers it. Where a finding is not covered yet, the reason is given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trigger threshold taken from the ladder misses the real SH baseline, which carries
       (1+G) times the integrator offset: TRIG high at rest at slow, 0.2 mA never triggers at fast.
     - Blocks the low-end rows and the self-trigger.
     - The trigger is AC-coupled. Its inner node is set to VBL during SETTLE, so the threshold is
       VTH - VBL (8 mV) above the real baseline. The FSM refreshes it after 1000 idle cycles.
     - transfer: idle_triggers and missed_triggers at typical, slow and fast and over the 8
       mismatch samples, and the low-end rows. The trigger's own offset is stored by its
       auto-zero since V2 below.
   * - R2
     - A gate-level power run clocked from power-up needs more than the 30 minutes of a run.
     - Blocks the power row by time-out.
     - The power bench clocks only its last 0.6 us.
     - power; its run time is in the README.
   * - R3
     - With RI = 20 kOhm the integrator amplifier and RI alone exceed 2% of the 0.2 mA peak.
     - Cuts the noise margin.
     - RI at most 5 kOhm with CD near 24 pF, a low-noise integrator amplifier.
     - noise, which prints each source's contribution.
   * - R4
     - Tian's probe at the idle point misses the 20 mA operating point, where the common-gate
       device's gm is 4 to 8 times higher.
     - Stability rows blind to the worst case.
     - The stability bench runs every loop at idle and at 20 mA DC into IN (the pdh track loop
       with 1.8 uA and 180 uA drawn from HOLD) and prints the worst.
     - stability (pm_input_deg, pm_shaper_deg, pm_pdh_deg, pm_reference_deg). The shaper's loaded
       point is 6.5 mA DC, not 20 mA: its DC gain is about 5, so 20 mA DC drives SH into the rail,
       and 6.5 mA puts SH near 2.4 V, the top of its linear range. The pdh track loop's loaded
       point is the largest current it delivers on the 20 mA edge (V6 below), and the input
       loop also runs on a bare pad (V5).
   * - R5
     - With only the output cascoded the mirror's ratio drifts by 1 to 2.6% at 1 mA.
     - Cuts the linearity margin.
     - Long-L mirror devices with both drains held at the same voltage.
     - input (mirror_dev_pct) and transfer (lin_dev_pct).
   * - R6
     - The pdh amplifier slews from a rail in READ, so CMP is still low at the first RAMP cycle.
     - Blocks linearity and the low end.
     - READ lasts 10 cycles, and the FSM takes CMP low only from the third RAMP cycle on,
       counting the synchroniser's two cycles (the logic bench found them missing).
     - pdh block bench (bench/blocks.toml): pdh_settle_ns from either rail, and transfer. The
       logic bench starts CMP 9, 15 and 25 ns into RAMP, and holds it low from the third cycle.
   * - R7
     - The resets dump about 10 pC into soft ladder taps that VBL and VTH share.
     - Blocks pile-up.
     - The pdh resets to VSS and reacquires the baseline in SETTLE. VRS comes from a unity-gain
       buffer. The ramp current is steered to a dump while the ramp is held.
     - pileup and stability (pm_reference_deg).
   * - R8
     - RESET's length followed the live MODE, and MODE was not synchronised.
     - Injection row and tester pedestal depend on the order of the sequence.
     - MODE passes two flip-flops. Every decision on MODE is taken as the event leaves ARMED,
       and RESET's length comes from a flag set with INJ.
     - injection, and the logic bench, which moves MODE in every phase of an injection and of
       an external event.

Review of the first cut
=======================

The first cut was reviewed as netlists and waveforms, and its repair plan once more. The second
table keeps those findings. Figures name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - SH's swing per mA bowed by 2% over 1 to 20 mA, because the input stage's loop speed and
       the charge parked on the sensor's 320 pF changed with amplitude. The 1 mA point read 5.2%
       above the line at typical.
     - Blocks the linearity rows.
     - The regulation amplifier senses the common-gate source below RS, so RS's drop no longer
       takes the gate drive, and RS damps the 320 pF. With the cascode bias of V8 mended, the
       charge that TIA delivers is the same within 0.1% at every amplitude, and the bow came from
       the pulse's shape. CZ at 38.9 pF moves the loop's doublet below 1 MHz, so the charge parked
       on the sensor comes back far outside the shaping time, and 5 pF across RT slows TIA's edge,
       so the integrator's summing node stays in its input pair's linear range at 20 mA. The
       shaper bench's bow is 0.23% at typical, 0.27% at slow and 0.58% at fast (clean-clone CI
       run of the final circuits).
     - transfer: lin_dev_pct at typical, slow and fast, and over 8 mismatch samples, with SH's
       swing per mA, sh_bow_pct and HOLD's error at each amplitude printed. shaper: bow_pct over
       five amplitudes in one run.
   * - V2
     - The auto-zero stored none of the trigger comparator's offset. The threshold ran from 4.7
       to 11.9 mV over 8 samples, and 2 samples missed events.
     - Blocks the mismatch rows.
     - A first stage closes in unity gain during the auto-zero with its reference input on VBL,
       and the reference moves to VTH about 4 ns after the feedback opens. The latch compares
       the first stage's output with VBL, so its offset is divided by about 13.
     - trigger: the threshold over 8 samples at typical and at slow and fast. transfer:
       missed_triggers and idle_triggers over 8 samples.
   * - V3
     - The power bench stopped with 'timestep too small' at the gate-level sequencer's first
       clock edges.
     - Blocks the power row.
     - The stop is a NaN: a rejected Newton attempt at a clock edge diverges in the gate-level
       flip-flops, PSP103's junction model returns NaN there, and ngspice starts every retry from
       that iterate. No setting of the bench cures it. With the clock's edges listed in 50 ps
       steps the run reaches its end (4.63 mW at typical, hand run of the merged channel), which
       is this trajectory's luck, not a cure; the cure lies in ngspice or the model's build.
     - power: power_mw at typical.
   * - V4
     - At slow with 20 mA into IN the common-gate gate reached VSS and the loop had no gain, so
       pm_input_deg had no figure.
     - Blocks stability_input at slow.
     - The amplifier senses SOURCE below RS, the common-gate device is 875 um wide, and the
       load mirror is wide enough to stay saturated with GATE near 0.2 V. GATE sits at 0.26 V
       with 27 dB of loop gain there.
     - stability: pm_input_deg at 20 mA at slow.
   * - V5
     - The tester runs the test mode on a bare die, where the input loop had about 26 degrees.
     - Production test rings.
     - A 10 pF cap_cmim through about 200 Ohm on IN keeps the input pole below the gate pole
       without a sensor. The injection bench and `make testmode` run on a 4 pF pad and print
       IN's overshoot.
     - stability: pm_input_deg over the sensor and the bare pad, idle and 20 mA. injection:
       in_overshoot_mv.
   * - V6
     - 180 uA drawn from the hold capacitor had no operating point, so pm_pdh_deg had no figure.
     - Blocks stability_pdh.
     - A transient at the same corner finds the hold device's largest current on the 20 mA
       edge, as the hold capacitor's slope times its value, and SH's level then. The loaded point
       draws that current at that level.
     - stability: pm_pdh_deg, with pdh_track_peak_ua printed.
   * - V7
     - Each auto-zero kicked VBL and, through the shared ladder, VREF.
     - Halves the threshold after an auto-zero.
     - The coupling node is charged by the trigger's own first stage, so VBL, VTH and VREF drive
       only gates. RST_N is released at 4 us, after SH has settled.
     - trigger: the kick on VBL, VTH and VREF at an auto-zero. transfer: trig_powerup_fires.
   * - V8
     - A mismatch sample stopped with 'timestep too small' at the input mirror's gate.
     - A stopped sample fails its row.
     - On a 10 or 20 mA edge the input cascode needs about 12 pC more gate charge, which VB could
       not deliver through 13 kOhm, so both mirror drains collapsed to 70 mV and the mirror ran in
       deep triode, where a few mV between the drains move its ratio by several percent. VB is now
       an NMOS follower's source, its gate taking MIRROR_GATE's edges through CB, and a PMOS with
       its gate on MIRROR_GATE pulls VB back down as the pulse falls. Seed 1, which stopped at
       11.50 us, runs to its end.
     - linearity_mismatch and low_end_mismatch, where a stopped sample fails.
   * - V9
     - A pulse just before or inside SETTLE left a stored threshold of about 100 mV.
     - Events below about 8 mA read wrong for up to 10 us.
     - The idle refresh passes through RESET, and RESET lasts until the synchronised TRIG has
       been low for 10 cycles, at most 80 cycles more. A self-trigger counts from the sixth
       ARMED cycle. A pulse whose peak falls wholly inside SETTLE can still blind the trigger
       until the next refresh.
     - pileup: settle_before_err_pct and settle_inside_err_pct, each a 1 mA event after the
       pulse against a lone one. The logic bench holds TRIG high through RESET and SETTLE.
   * - V10
     - Above about 33 mA SH clips and the ToT shortens with no flag.
     - A clipped event reads as a valid one.
     - A comparator in the trigger cell compares HOLD with VREF, the top of SH's linear range,
       and the FSM latches it into OVF at the last READ cycle. Events between about 24 and
       29 mA, by corner, are not flagged.
     - transfer: overrange_ovf for a 40 mA event and inrange_ovf for the others. The logic
       bench checks OVF over each phase of a 40 mA event and of the timeout. In the clean-clone
       CI run of b070543 mismatch sample 4 at typical did not set OVF, because HOLD tops out
       only 15 to 35 mV above VREF. This is open in signoff/pending (overrange_flag).
   * - V11
     - Magic extracts every finger, so an extracted core could slow the slow transfer past its
       30 minutes.
     - Blocks the rows on the extracted core by time-out.
     - The input stage, the shaper and the peak detector are drawn. Every channel bench
       simulates Magic's extraction of them with each device's fingers merged into one device of
       ng fingers (tools/merge_parallel.py, signoff's extracted key), which matches the schematic
       and keeps all of Magic's capacitance: 651, 109 and 80 extracted devices become 36, 19 and
       45, against 35, 15 and 44 in the schematics (the extra ones are dummy transistors and the
       shaper's resistors drawn as series segments).
       The input stage's cascodes have 25 um fingers, 168 instead of 420.
     - `make pex`, which prints each drawn cell's device count against the schematic's, and
       the transfer's time in the CI log.

Review of the signed-off channel
================================

The channel with its core drawn was reviewed as netlists and waveforms, and one mismatch sample
of the transfer bench was taken apart block by block. The third table keeps those findings.
Figures name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The comparator steered its tail between a PMOS and an NMOS input pair by HOLD, so 1 to
       10 mA crossed on one pair and 15 and 20 mA on the other. Under mismatch the trip point
       stepped by -7.6 to +9.7 mV at the hand-over, and each mV moves the 1 mA reading by 0.16%.
     - Takes one sample of linearity_mismatch to 3.35%.
     - One NMOS pair behind a 0.25 pF coupling capacitor. While RUN is low the capacitor's
       bottom plate sits on HOLD and a PMOS switch closes the pair's input onto its own drain,
       which stores the offset. When RUN rises the reset opens, then the plate moves to RAMP,
       so the pair crosses its stored level when RAMP equals HOLD at every level. OUT is held
       high through the switch-over. The extracted comparator's trip lies within 0.020 to
       0.028 mV of its best line over 8 samples (signoff/comparator.toml in the clean-clone CI run of 8cf5a02).
     - comparator: trip_dev_mv from the pedestal's level to 20 mA's on one instance, with 8
       samples and at every corner (signoff/comparator.toml), and linearity_mismatch, which read 1.04 to 1.59% over
       its 8 samples in a hand run of the transfer bench at typical with the three fixes.
   * - W2
     - The comparator bench put its three levels on three instances, so under mismatch its
       delay spread was mostly the constant difference between instances, and an attempt with
       four times the pair area was judged on it.
     - Misled the search for the cause of the mismatch row.
     - One instance, HOLD stepped through the held range in one transient, and the trip's
       distance from its own best line printed. doc/design_failures.md and the pending reason
       no longer claim the old figure.
     - comparator: trip_dev_mv.
   * - W3
     - The ramp ran 1.6% slow in its first 50 ns, because its PMOS steering switch could not
       pass the low end of the ramp and held the cascode's drain near 1.43 V until RAMP reached
       about 1.2 V. The ramp bench's figures started 100 mV above VRS and could not see it.
     - About 1.1 points of linearity at 1 mA.
     - A transmission gate steers the current into the capacitor, the held current flows into
       VRS through its own switch, which opens last, so the cascode's drain does not step at
       the start, and the reset returns RAMP to VRS through 3 kOhm. The ramp bench times
       RAMP's crossings of 20 levels against their best line: 0.06 to 0.07 ns at the 1 mA
       level on the extraction at every corner (signoff/ramp.toml in the clean-clone CI run of 8cf5a02).
     - ramp: ramp_err_1ma_ns against the ramp's best line over VRS + 0.1 to 1.7 V, at every
       corner with 8 samples (signoff/ramp.toml).
   * - W4
     - The 20:1 input mirror ran in moderate inversion at low current and strong inversion at
       20 mA, so its Vt mismatch became a gain that changed with amplitude: 0.12 to 1.23% from a
       line over 8 samples, four over the 0.5% budget. CI judged it without mismatch only.
     - Up to about 1 point of linearity at 1 mA in a sample.
     - Both legs are held in strong inversion with 6.6 times the area: MM2 is one 184 by
       3.6 um unit and MM1 twenty (W/L 51). Degeneration was estimated first and left out,
       since 175 mV at full scale is only 7 mV at 1 mA, where the mismatch gain is largest.
       The extracted stage reads 0.05 to 0.38% over the 8 samples (signoff/input_stage.toml in the
       clean-clone CI run of 8cf5a02). The larger mirror slows MIRROR_GATE, so the shaper's bow rose from
       0.19 to 0.30%.
     - input_stage: mirror_alone with 8 samples (signoff/input_stage.toml).
   * - W5
     - No drawn block of the timing path had a row under mismatch, so the channel's mismatch
       row was the first to see the three faults above.
     - Faults found late, in a whole-channel run.
     - The comparator and the ramp are drawn, and each has a row on the block alone under
       mismatch, as the mirror now has.
     - signoff/comparator.toml and signoff/ramp.toml, each with its layout's DRC and LVS.
