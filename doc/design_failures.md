# Design failures

Each note gives what went wrong while the channel was built, its cause and the fix. Unless a note says otherwise, its figures come from `signoff sim` runs at the typical corner of the block bench named in its section (input, shaper, pdh, ramp, comparator, trigger), or of the whole-channel bench for the last section, made while the fault was being fixed.

## Input stage

**Cascode bias from a diode.** A fixed cascode bias put the input-side cascode in triode at low current, because the mirror gate sits at only 0.62 V there, and the mirror was 0.66% off. The cascode bias now follows the mirror gate through a PMOS follower and a resistor drop.

**Cascode drain-induced barrier lowering.** The input cascode ran at 0.15 V drain-source while the output cascode ran near 3 V, which put 20 to 40 mV between the mirror drains and cost 0.8% at 1 mA at the fast corner. The cascodes moved to L = 2 um with twice the width.

**Regulation loop with the sensor's 320 pF.** The input node's pole sits near 2 MHz at idle, and the amplifier integrating on the large common-gate gate left 24 degrees of margin. A lead-lag network (RZ with CZ) on the amplifier output fixed it.

**Gate slew.** CZ made the common-gate gate slew-limited, so IN rose 0.25 V at 20 mA and the 20 mA to 5 mA peak ratio was 4.5. An AC-coupled pull-down (MF, with CFF from IN) now helps the gate on fast edges.

**Cascode bias lagging in pulses.** The cascode bias followed through 13 kOhm and the cascode's gate capacitance, the input-side drain fell to 40 mV and the current clipped at 14 mA. CXV between the mirror gate and the cascode bias makes it track edges.

**Margin at 20 mA.** The input pole rises with the common-gate device's gm, and the margin fell to 29 degrees at typical. Source degeneration (RS), a wider common-gate device and VINREF raised from 0.55 to 0.60 of VDD brought it to 67 degrees at typical. The fast corner is still at 43 degrees.

**Shaper bench with two sensors.** The shaper bench placed two sensor instances on IN, each with its own 320 pF, so the front end ran with 640 pF. Only the first pulse now carries the sensor's capacitance and the others are bare pulses of the same sensor.

**Gate at its rail at 20 mA at the slow corner.** RS's drop of 0.2 V at 20 mA was taken from the common-gate device's gate drive, because the amplifier sensed IN above RS, and at the slow corner GATE reached VSS and the loop had no gain. The amplifier now senses SOURCE below RS, so IN rises by RS times the current and the gate drive keeps those 0.2 V. With the common-gate device at 875 um and a load mirror wide enough to stay saturated near 0.2 V, GATE sits at 0.26 V with 27 dB of loop gain at 20 mA at slow.

**Input loop without a sensor.** With only a bare pad on IN, the input pole sat next to the gate pole and the loop had 26 degrees at idle. A 10 pF cap_cmim through about 200 Ohm on IN keeps the input pole below the gate pole without a sensor, and it is small beside the sensor's 320 pF. The worst margin over both loads and all corners is now 49 degrees, with the bare pad at 20 mA at fast.

**Cascode bias lagging on large edges.** A mismatch sample of the transfer bench stopped with 'timestep too small' at MIRROR_GATE during the 10 mA event, and the transfer deck at typical with seed 1 reproduces the stop at 11.50 us. VB was driven through 13 kOhm and CXV (5.4 pF), while the input cascode MC1 (4000 um by 2 um) needs about 12 pC more gate charge at 20 mA than at idle. So VB fell by 0.15 V on a 10 mA edge while MIRROR_GATE rose by 1 V, DRAIN_IN and DRAIN_OUT collapsed to 70 mV, and both mirror devices ran in deep triode for the length of the pulse. There a few mV between the two drains move the ratio by several percent, which is how mismatch broke the linearity. VB is now the source of an NMOS follower (MVF, 800 um) whose gate LIFT sits 31 kOhm above a PMOS follower of MIRROR_GATE and takes MIRROR_GATE's edges through CB (2.4 pF). A PMOS (MVP) with its gate on MIRROR_GATE is off at rest and pulls VB back down as MIRROR_GATE falls. On a 20 mA edge the drains now dip to 0.18 V for about 3 ns and are back above 0.4 V within 10 ns (hand run at typical of a copy of the shaper bench that saves the mirror's nodes), and seed 1 runs to its end (hand run of the transfer bench with two samples).

**Gain bow from the input loop's speed.** With the cascode bias held ideal (a voltage source 0.61 V above MIRROR_GATE, in a hand run of a copy of the shaper bench at typical), SH's swing per mA fell from 86.2 mV at 1 mA to 78.0 mV at 20 mA (bow_pct 6.2), while the charge that TIA delivers within 400 ns was the same within 0.1% at every amplitude. The shape of the pulse changed: at 1 mA the input loop is slow, the 4.8 pF CZ's doublet near 6.6 MHz returned the charge parked on the sensor within 20 to 60 ns, and the shaper weighs charge there more than at the start. Fed with an ideal copy of the sensor's pulse (a hand run of the shaper alone at typical), the integrator's summing node swung 221 mV on the 20 mA pulse's 1 ns edge, past the input pair's linear range, which cost 1.2%. CZ at 38.9 pF moves the doublet below 1 MHz, where it settles far outside the shaping time, and 5 pF across RT slows TIA's edge to about 5 ns. On the shaper bench of the clean-clone CI run of the final circuits the bow is 0.23% at typical, 0.27% at slow and 0.58% at fast, and the peaking time is 51.9 ns at typical (47 ns before).

**Start-up with the slow doublet.** While IN charges after power-up, the amplifier drives GATE up to about 2.5 V and CZ follows. When IN reaches VINREF, GATE has to come down through CZ with the amplifier's 100 uA, so IN overshot by 80 mV at fast and SH settled over about 0.8 us. The pedestal that the first auto-zero after reset stored sat 8 mV high at fast, and low_err_pct read 27%. The whole-channel benches now release RST_N at 4 us instead of 3 us. The pedestal's held error at fast is then back to the 5.7 mV of the earlier input stage, and low_err_pct reads 11.5% (transfer at fast, schematic). The 2.3 mV between the pedestal's held error and a 0.2 mA pulse's at fast belongs to the peak detector.

**Mirror ratio under mismatch.** The 100/1 um output unit has a Vt sigma of 0.7 mV, and its gm/I falls from 13.6/V at 65 uA (1 mA in) to 4.2/V at 1.265 mA (25 mA in), so each mV of Vt between the legs moves the 1 mA point by 0.94% against the line over 1 to 25 mA. On the extraction 4 of 8 samples were over 0.5% (design review W4). Source degeneration cannot straighten this: with 175 mV across the output leg's resistor at full scale (138 Ohm), dI2/I2 = dVt·(gm2/I2)/(1 + gm2·R2) gives 1.21%/mV at 65 uA and 0.24%/mV at 1.265 mA, so the difference stays near 1%/mV, and a hand run of the alone bench at typical with ideal 140 Ohm and 7 Ohm in the legs gave 0.85%/mV. Strong inversion alone is limited by the common gate's headroom: a 100/4 um unit (W/L 25) put MIRROR_GATE at 1.64 V and GATE at 19 mV at 25 mA at slow (hand run of the alone bench). The unit is now 184/3.6 um (W/L 51, 662 um2, 0.27 mV), which reads 0.63%/mV at 1 mA (hand run at typical), and MM1 is one instance of 20 units, since the model draws its Vt from the instance's whole area. `signoff run signoff/input_stage.toml` on this branch, on the extraction: 0.058, 0.097, 0.376, 0.115, 0.065, 0.050, 0.140 and 0.262% over the 8 samples, and 0.042, 0.024 and 0.169% at typ, slow and fast without mismatch.

**Mirror area against the front end's speed.** MM1's gate is most of MIRROR_GATE's capacitance, so a larger mirror slows the input of the mirror at low current. With a 250/5 um unit the shaper bench's bow rose from 0.19% to 1.76% and the peaking time from 51.6 to 54.9 ns (schematic, typical). The bow grows quickly above about 600 um2 (0.30% at 662 um2 on the extraction, 0.58% at 800 um2 on the schematic), so the unit stops there. The price is margin: one sample in 32 (hand runs of the alone bench on the schematic, seeds 1 to 32) draws a Vt of 2.7 sigma and reads 0.53%.

**Common gate at slow after the larger mirror.** MIRROR_GATE at 25 mA at slow rose from 1.18 V to 1.35 V, so MCG runs at 0.47 V source-drain against a saturation voltage of 0.66 V there (0.52 V against 0.56 V at 20 mA) and GATE sits at 86 mV, 0.22 V at 20 mA (hand run of the alone bench's operating point at slow). The loop still regulates: IN's shift at 20 mA at slow is 256.5 mV against 255.0 mV before, and Zin 36.4 against 36.1 Ohm (input bench at slow on the schematic; limits 300 mV and 50 Ohm).

## Peak detector

**Floating resistor body.** An rppd body on `sub!` is a floating local net inside a subcircuit, and ngspice stopped with a singular matrix. Resistor bodies are on VSS in every cell.

**Lead-lag compensation on the first stage.** A 20 kOhm and 0.5 pF network slowed the first stage's output, so the hold capacitor overshot to 1.85 V after reset and READ slewed at 20 V/us. The capacitor was removed and the first stage is loaded by a resistor into a replica of the output transistor.

**Hold mirror ratio above one.** With the hold device 2 to 3 times its diode, the pole at the track node scales with the hold current over the ratio, and the margin at 1.8 uA fell below 6 degrees. The mirror is 1:1.

**Folded-cascode poles.** Mirrors and cascodes at L = 2 um cost about 30 degrees at mid input level, where both input pairs conduct. They are at L = 1 um, the input pairs at 0.5 um.

**Pedestal that follows the amplitude.** The held value sat 27 mV above a pulse-free reading at 0.5 V and 12 to 14 mV above at 1.3 to 2.1 V. The read-side transistor ran at a different drain voltage from the track-side one, so the first stage's output differed between phases, and the input stage's gain changes with level. A cascode on the read transistor (MNC2), a read transistor four times wider and a low-saturation bias for the standing sources cut the error to 0.9 mV at typical. The phase margin of both loops fell below 45 degrees with this change, which is still open.

**Cascode on the track transistor.** A cascode on MN1 starved the track path at large current, and the 1.6 V peak lagged by 85 mV. MN1 has no cascode.

**Level-dependent residual.** In the whole channel the held value sat 4 mV above the true peak at SH levels near 0.5 V, about 0 between 0.9 and 1.8 V and 8 mV above at 2.2 V, which broke the linearity at 1 mA. The rail-to-rail input stage's gain ran from 8.6 to 35 over that range, and the track stop left a different first-stage output in each phase. The peak detector was redrawn with one PMOS input pair, a first stage with a current output, and track and read stages that stop where the first stage gives zero current.

**HOLD preset at VDD.** READ had to slew HOLD down by 2.8 V through a class-A stage and was not settled 95 ns into READ. A follower now holds HOLD one gate voltage above CH outside READ, and it turns itself off in READ. Settling fell from 99 ns to 29 ns.

**Overshoot after reset.** CH reacquired the baseline from VSS with 10 to 30 mV of overshoot, which swallowed the 0.2 mA peak. A 16 nA bleed on CH in track removes it during the armed time. The 1.8 uA of the stability bench's operating point would drain CH by 80 mV before READ, so it is used only there.

**Narrow input pair.** A 10 um by 2 PMOS pair ran its tail out of saturation near 2.2 V and lost 115 mV on the 20 mA peak. The pair is 40 um by 8.

**Hold mirror ratio.** A 2:1 mirror to the hold device left the track loop at 38 degrees, because of poles between 100 and 300 MHz. A 4:1 mirror gives 60 degrees at 48 MHz.

The next five notes belong to a second peak detector, with an NMOS pair beside the PMOS pair, which was taken back (see the last of them).

**Bleed droop after a peak.** The 16 nA bleed pulled CH down by 0.7 mV in the 90 ns between a peak and READ, while in a pulse-free event the loop supplied it, so the pedestal sat 0.7 mV above a small pulse. Its switch sat on CH and injected a level-dependent charge at the end of track as well. The bleed is now 4 nA and is switched at the source of its current source (MNBS), away from CH.

**Top of the range at slow.** At 2.97 V and -10 C the PMOS pair's tail left saturation near 2 V on SH, and the 2.1 V peak was held 3 to 4 mV low. The tail got its own wide diode, and an NMOS pair (20 uA tail) whose currents fold into X and the mirror diode now covers the top of the range.

**Track and read stop at different currents.** The track transistor MN1 runs at a far higher drain voltage than its diode MND, so the track stage stopped with 3.9 uA in MND while the read stage stopped with 5.7 uA. This left about 5 mV between the phases, and with the NMOS pair it changed with level as the pair transconductance changed. MN1 at 5.4 times MND stops both stages at the same current.

**Read margin with both pairs.** With a 40 uA NMOS tail both pairs together raised the read loop's crossover to 115 MHz and its margin to 42 degrees at typical. A 20 uA tail with 10 um devices gives 50 to 54 degrees over the corners, at the cost of 1.9 mV at 2.1 V at slow.

**Pedestal at fast.** At fast the loop held CH 5.9 mV above SH while it supplied the bleed, against about 3 mV above the peak for a pulse, so the pedestal read 2.9 mV above a small pulse on the block bench. On the drawn and extracted second peak detector the whole channel at fast held the pedestal 3.6 mV above SH's baseline and small pulses 4.7 mV below their peaks, and the 0.2 mA event read 37.7% low (limit 15%), while the first cut met that row. The channel is back on the first-cut peak detector, and its layout waits for a peak detector that holds the pedestal and a small pulse alike at every corner.

**Thin track-loop margin on the extraction.** The drawn first-cut peak detector's track loop crossed at 50 MHz with 49.7 degrees at fast. Its two inner poles sat near 150 MHz at X (52 uS against 58 fF, 27 fF of it wiring) and near 180 MHz at D (105 uS at 7.2 uA in MPD against 95 fF, 46 fF of it wiring), and together they took 40 degrees at the crossover (hand runs of the stability bench's 1.3 V deck at fast on the extraction, with the widths changed in its netlist). Attempt 1, twice the X standing current (MPX0, MPS and MPL doubled, 55 uA more), gave 54.4 degrees. Attempt 2, MN1 at 6 times MND, gave 56.3 degrees, but the hold device's largest current fell from 160 to 120 uA, below the 144 uA that the 20 mA edge draws at fast. Attempt 3, a 680 Ohm rppd (RZERO) from CH to the hold capacitor's top plate PLATE, put a zero near the crossover: 57.7, 59.6 and 62.4 degrees at fast, typical and slow (the read loop, which the resistor does not touch, then being the worse), but the charging current through it took the hold device's headroom at the top of the range at slow, where the block bench held a 1.6 V pulse 12.0 mV low against 3.3 mV before. RZERO is now 300 Ohm (2 by 2 um), which drops 39 mV at 130 uA: the stability bench reads 58.0, 60.0 and 62.8 degrees at fast, typical and slow, and the block bench at slow holds 1.6 V 7.1 mV low and 1.2 V 1.2 mV low (`signoff sim` of each at each corner, on the extraction). In the channel the 20 mA peak is held 10.5 mV low at slow against 7.5 mV before, 5.4 against 3.4 mV at typical and 3.4 against 1.8 mV at fast, and linearity reads 1.09, 1.45 and 1.08% at slow, typical and fast against 1.18, 1.46 and 1.47% (transfer bench, `--samples 0`). In READ and after the peak no current flows in RZERO, so CH equals PLATE, and the benches take the hold current from PLATE's slope.

**Low end at fast after the margin.** The larger margin removed the reacquisition overshoot (CH now settles from below in SETTLE), but low_err_pct at fast stayed at 14.0% with 680 Ohm and reads 13.9% with 300 Ohm (transfer at fast). All held errors rose by about 1.1 mV together, and the pedestal still sits 2.2 mV above the 0.2 mA event. On the block bench at fast the loop holds CH 8.18 mV above SH at idle, where it supplies the 16 nA bleed, so MPD runs at 64 nA and D is slow. On a 15 mV pulse CH stands 6.7 mV above the peak when SH turns, stops charging 1.05 mV short of the idle offset 20 ns later, and the bleed takes 0.7 mV more before READ. The low end is set by this slow start of the hold mirror from its idle current and by the bleed, not by the margin at 1.8 uA.

## Ramp

**Steering switch as a source follower.** The PMOS switch into the capacitor had its gate on VSS and its well on VDD, so it could not pass the ramp's low end in triode. It held SS about 1 V above RAMP until RAMP came near 1.2 V, and from there SS followed RAMP. The slope fell by 0.65% at that point (1.3671 to 1.358 V/us), and the ramp stood 0.58 ns from its best line at the 1 mA level and 0.84 ns at the 20 mA level (`signoff sim signoff/ramp.toml ramp --corner typ --schematic` with the new bench on the old schematic). The old bench could not see it: its nonlinearity started 100 mV above VRS and was 0.14%. The switch is now a transmission gate, so SS follows RAMP from the start.

**Switch channels on RAMP.** With a 4 um PMOS and a 2 um NMOS in the gate, the ramp still read 0.23 ns at 1 mA, because each device's channel appears or vanishes as RAMP passes its threshold: the slope stepped by 0.22%, about 9 fF on 4 pF. Switches of 1 um and 0.5 um read 0.07 ns. The figures of this note and the next one come from hand runs of the ramp bench at typical on copies of the netlist with the sizes changed.

**SS step from the dump.** The dump diode held SS at 0.63 V, so SS fell by 0.23 V as the ramp started, which pulled the cascode gate VCP by 10 mV, and the first 25 ns ran up to 0.07% slow. The held current now flows into VRS through its own NMOS switch, which opens after the ramp's switch closes, so SS already sits within about 10 mV of RAMP's start level. The slope is the same within 0.01% from 2 ns on.

**Reset through 20 kOhm.** With 80 ns of time constant, RAMP was still 375 mV off VRS at the end of RESET after a ramp to the timeout (528 mV at slow). With the bias cell's VRS buffer it was still 2.2 mV off 525 ns after RUN fell, the shortest time before the next ramp, which is 1.6 ns at the start. RR is 3 kOhm: RAMP is 0.03 mV off at the end of RESET at typical and 0.18 mV at slow (ramp bench, schematic), and 0.16 mV off 525 ns after RUN fell with the bias cell (hand run at typical). The VRS buffer then takes a 0.6 mA peak: VRS rises by 0.6 V and is 42 mV low 200 ns later, so the buffer, not the ramp, sets how soon VRS is back.

**Less drop across the source.** Moving the drop across MPS from 0.25 V to 0.2 V lifted the slow corner's knee by about 50 mV, but at fast MPS came to the edge of saturation: the slope fell by 1.9% and the time error at 1 mA rose from 0.078 to 0.118 ns (hand runs of the ramp bench at slow and fast). The drop stays at 0.25 V, and at slow the ramp's local slope is 0.12% low at 2.5 V and falls steeply above 2.55 V (ramp bench at slow, schematic).

## Comparator

**Tail steering during the crossing.** The current between the NMOS and PMOS input pairs was steered by the PMOS pair's own source node, which moves as the pair leaves balance, so the tails changed while the ramp crossed and the delay had a 1 ns bump mid-range. A separate steering cell now looks at INP alone.

**Steering reference too high.** A long, narrow diode stack put VREF at 2.1 V, and the NMOS pair never turned on. Wider diodes (10 um by 1 um) put it near 1.5 V.

**Fold diode starved.** Where the PMOS pair fades out, the fold-mirror diode ran at almost no current, its pole became slow and the delay grew by 0.4 to 0.7 ns. Each fold diode now carries 2.5 uA of standing current.

**Decision offset.** The high-impedance second-stage node was sensed by an inverter whose trip point was not the stage's balance point, so the delay depended on the input gain. A decision device at the same current density as the stage's output device now trips where the two sides balance.

**Supply current.** The second-stage mirror copied the whole unbalanced load current, and the comparator drew 140 uA. With a 1:1 mirror, a 5 uA bias diode and a 16 uA tail it draws 95 uA.

**Offset with mismatch.** With a 6 um by 0.5 um NMOS pair the delay spread over 8 mismatch samples had a sigma of 5.4 ns. A 16 um by 1 um pair and 4 um by 1 um fold mirrors halved it, which is still far over the 1 ns budget. That spread was the constant difference between three instances, which the pedestal removes (review finding W2); the comparator bench now judges how one instance's trip moves with the level.

**Input pairs handing over inside the held range.** The tail was steered between the PMOS and NMOS pairs by HOLD against a 1.3 to 1.7 V reference, so 1 to 10 mA crossed on one pair and 15 and 20 mA on the other, and under mismatch the trip point stepped by -7.6 to +9.7 mV at the handover (review finding W1). The comparator now has one NMOS pair behind a 0.25 pF coupling capacitor. While RUN is low the capacitor's bottom plate sits on HOLD and the pair's gate is closed onto its own drain, which stores the offset; when RUN rises the reset opens, then the bottom plate moves to RAMP, so the gate returns to the stored level when RAMP equals HOLD, whatever the level. The gate's reset level is a replica of the load at balance, 2.1 V at slow to 2.9 V at fast, so the gate stays near or above VSS over the range, and the reset switch is a PMOS, whose junction stays reverse-biased. Over 8 samples at typical the trip's largest distance from its line is 0.012 to 0.015 mV on the schematic and 0.020 to 0.028 mV on the extraction (signoff sim signoff/comparator.toml comparator --corner typ --samples 8, with and without --schematic, on this branch). At the slow corner a 2.9 V level takes the gate to -0.32 V (a hand run of the bench on the schematic that saved the gate).

**1.2 V devices in the row.** At the minimum length of 0.13 um the 1.2 V devices' stripes stand 0.51 um apart, too close for the row's metal2 stubs and metal1 pads (M1.b, M2.b), and the hv PMOS ring offset of layout/rows.tcl put the ring's stub on the first stripe of a 1.2 V PMOS, which shorted OUT to VDDD. The 1.2 V devices are 1 um by 0.3 um, and only the hv PMOS keeps the wider ring offset.

**Slow first stage in the layout.** The first extraction ran D1 and D2 on neighbouring tracks along a third of the row, with 8 fF between them and about 35 fF on each, and the first stage with a 10 uA tail then settled with a time constant near 10 ns. The pedestal's ramp reaches HOLD about 36 ns after RUN rises, so it tripped up to 0.9 mV early, and trip_dev_mv read 0.10 to 0.70 mV over 8 samples (signoff run signoff/comparator.toml on the first layout). The tail is now 20 uA with loads twice as wide, the pair is 0.5 um long, the loads and the second stage sit next to the pair, and D1 and D2 have VSS between their tracks (1.2 fF between them). trip_dev_mv now reads 0.020 to 0.028 mV over 8 samples on the extraction.

**Slow second stage on the extraction.** With the second stage's mirrors at half the load current, the delay at 1.3 V on the extraction was 7.7 ns at typical and 8.4 ns at slow, and up to 12.5 ns in mismatch samples, whose trip offsets add to it. The mirrors now carry the load current 1:1, and the delay is 5.3, 6.0 and 4.2 ns at typical, slow and fast (signoff sim signoff/comparator.toml comparator --corner typ,slow,fast --samples 0 on this branch), and 0.9 to 9.8 ns over 8 samples at typical.

**No operating point at slow.** With the supplies on from the start, ngspice found no operating point for the cell's latches at the slow corner and the run stopped. The bench ramps both supplies and IB over 200 ns before the first level.

**Two devices in one generated cell.** The kit's generator named the cell of a 6.4 um PMOS and that of a 2.4 um by 2 PMOS alike, so both were drawn into one cell and LVS found floating gates and VR shorted to VDD. The replica is 6.5 um wide.

## Trigger

**Hysteresis.** A cross-coupled load at 1.3 times the diode load gave an 18 mV threshold, and the 16 mV pulse of 0.2 mA did not fire. A ratio of 0.95 gives 9.2 mV.

**Switch charge.** The auto-zero switch alone put about -5 mV on the coupling node. A half-size dummy switch driven by the inverted AZ cancels it to about -0.01 mV.

**Offset with mismatch.** The threshold ranged from 4.7 to 11.9 mV over 8 samples, mostly from the NMOS loads, and in the whole channel two samples missed low-amplitude events, because the auto-zero set the coupling node to VBL and stored none of the comparator's offset. A first stage now closes in unity gain during the auto-zero with its reference input on VBL, so its offset is stored on the coupling node, and its reference input moves to VTH afterwards. The latch follows as a second stage that compares the first stage's output with VBL, so its own offset is divided by the first stage's gain of about 13. The threshold spans 8.8 to 9.6 mV over 8 samples at typical, and reads 8.2 mV at slow and 9.4 mV at fast.

**Reference switched with the feedback still closed.** If the reference input moves from VBL to VTH before the feedback switch has opened, the loop follows for part of the step and takes that part off the 8 mV threshold. The switches on the reference input are driven through a weak inverter loaded by a small cmim, so they change about 4 ns after the feedback switch opens.

**Over-range comparator output.** The over-range comparator's NMOS pair sits near VREF, so its output falls only to the tail node at about 1.7 V, and an inverter on it never switched. A PMOS common-source stage with a 2.5 uA pull-down follows the pair now.

**First auto-zero after power-up.** The coupling node X starts near 0 V and slews at the 20 uA tail into about 1.9 pF, so at the end of the first auto-zero after power-up it is still about 9 mV short, and the threshold reads 19.5 mV at typical until the next refresh (signoff sim signoff/trigger.toml at typical, on the drawn cell's branch). Events of 0.2 mA (16 to 18 mV at SH) are missed until then. The cell's own bench measures after the second auto-zero, as the refresh gives it. Not fixed; it stays open in signoff/pending.

## Bias cell

These notes come from `signoff sim signoff/bias.toml bias` runs, on the schematic and then on the extraction, while the cell was drawn.

**VRS offset under mismatch.** A 10/1 um pair with 2/2 um loads gave up to 7.25 mV of VRS error over 8 samples at typical, half from the pair and half from the loads. The pair is now six 12/2 um units a side, common-centroid, with 12/6 um loads; the extraction reads at most 1.29 mV over 8 samples at every corner.

**Output device out of saturation.** With long loads and a narrow output NMOS (W/L 2 to 5), MNO left saturation at VRS of about 0.4 V and the buffer's error rose to 5.7 to 27 mV. MNO is W/L 16, eight times MNR.

**Fast corner at 2.97 V.** With the ramp's 5.5 uA into VRS, 6/6 um loads left the pair 0.1 V of drain headroom and 2.8 mV of error. The loads are 12/6 um.

**Ladder rounded away from VREF's ratio.** The first drawn ladder, 100 units with taps at whole units, put VREF 0.16% low, about 5 mV at 3.3 V. SH's baseline follows VREF about six times, so it fell by 26 mV, the pedestal by 18 ns (84 to 66 ns), and the low end at typical read 6.0% against 4.0% with the bias cell's schematic (hand runs of the transfer bench at typical). 107 units put every tap that matters within a unit's rounding and VREF within 0.6 mV (layout/bias.tcl gives each tap's move), and the pedestal reads 83.6 ns again.

**Ladder units in LVS.** Series rppd segments are compared by their summed length, so the schematic gives each ladder resistor as n times 4.8 um and leaves out the heads between units. Its taps sit up to 2 mV from the drawn ones; the extraction is exact.

## Injector

**Capacitor over the generator's size.** One 81.6 um cap_cmim is beyond the kit generator's 30 um. Nine units of the same area add 26 fF of edge capacitance, and Magic extracts another 28 fF between IN and PLATE inside the array, so the slow corner read over 10% against an exact 10 pF. Units of 27.13 um bring the capacitor back to 10.00 pF (signoff run signoff/injector.toml: 0.04%, 9.96% and 9.88% at typical, slow and fast, where the kit's cap_cmim corners alone move it by 10%).

## Level shifter

**Slow fall at 1.08 V.** With 0.5/2 um cross-coupled loads and an hv input inverter on 1.08 V, A to Y took 3.5 ns at slow on the schematic. The hv inverter raised AB in about 1 ns, and the weak load then needed 2.6 ns to raise SA. A thin-oxide input inverter and 1/1 um loads give 1.53 ns at slow on the extraction (signoff run signoff/level_up.toml).

## Whole channel

**d_cosim bit order.** The FSM did nothing in d_cosim: d_cosim assigns a vector's nodes from its highest bit down, so the clock landed on the external trigger's bit. The wrapper now takes the clock on the top bit and the deck lists the nodes in that order.

**Clock pin capacitance.** A 1 pF on the clock pin behind 50 Ohm gave a 50 ps time constant at every clock edge, and the transfer run took about 60 s per simulated microsecond. Without it the clock pin is still driven through 50 Ohm with 0.5 ns edges, and the run is about four times faster.

**Start-up of the input.** IN charged at 0.33 V/us instead of about 0.9 V/us after power-up. The input's rise, coupled through CFF, kept the gate pull-down MF on, so the common-gate device took part of the bias current. RFB went from about 100 kOhm to 20 kOhm, which shortens the coupling's time constant from 240 ns to 50 ns and keeps the fast edges.

**Slow reference ladder.** The ladder at 17 uA with 45 pF of decoupling settled with a time constant of about 2 us, so VINREF and VREF, and with them IN and the SH baseline, were still moving at the first event. The ladder now carries 50 uA and settles within 3 us of power-up.

**First auto-zero after power-up.** The trigger's coupling node started far from VBL, and the first auto-zero dumped about 0.5 pC into VBL through the switch. The kick moved every ladder tap by up to 36 mV and the SH baseline for about 1 us, and after the pedestal's auto-zero it halved the next threshold. The coupling node is now charged by the trigger's own first stage, so VBL, VTH and VREF drive only gates, and the trigger bench sees at most 0.44 mV on VBL and VTH and 0.05 mV on VREF at an auto-zero over the three corners.

**A pulse just before SETTLE.** A 20 mA pulse 100 ns before SETTLE lost its TRIG edge, the peak detector tracked up to SH's 0.75 V in SETTLE, and the auto-zero stored a threshold of about 100 mV. The idle refresh skipped RESET, so the held value bled away only over 10 us. RESET now lasts until the synchronised TRIG has been low for 10 cycles, at most 80 cycles beyond its normal length, and the idle refresh passes through RESET.

**A pulse inside SETTLE.** TRIG is blind while the auto-zero runs, so a pulse whose peak falls inside SETTLE can be stored as the baseline, and then the trigger misses events until the next idle refresh, at most 10 us later. The refresh's RESET also clears the held peak, so the first event after it reads correctly. In the pile-up run at typical, a 20 mA pulse starting 30 ns into SETTLE still fired TRIG just after the auto-zero, and the FSM read it as an event. Nothing in the channel detects the blind case earlier.

**TRIG at the end of the auto-zero.** At fast the channel triggered itself every 640 ns after its first event (20 idle triggers). During the auto-zero the second stage compares O1, which equals the coupling node, with VBL, and the first stage's systematic offset put O1 4 mV below VBL, so TRIG was high in SETTLE and fell about 12 ns after it. The synchronisers carried that high into ARMED, where it looked like a rising edge. The FSM now takes a self-trigger only from the sixth ARMED cycle on.

**SH baseline after power-up.** At fast the SH baseline rose from 0.49 V to 0.56 V between 2.2 and 3 us, after the first auto-zero at 2.2 us, so TRIG stayed high until the pedestal's RESET. The whole-channel benches hold RST_N low until 3 us (4 us since the start-up note of the input stage), and the transfer bench prints whether TRIG fires between the first auto-zero and the pedestal.

**Over-range without a flag.** Above about 33 mA SH clips near the rail, and the ToT came out shorter with no flag, because the 250-cycle timeout is longer than any clipped ToT. The trigger cell now also compares HOLD with VREF, the top of the linear range, and the FSM sets OVF when that comparator is high at the last cycle of READ, where HOLD has settled.

**Timestep at the sequencer's edges.** The whole-channel runs stopped with 'timestep too small' at a PDH_RESET edge from the d_cosim bridge at reltol=1e-4, with gear and with trapezoidal integration alike. The whole-channel benches run at reltol=1e-3, which passes, and the bridge edges are 200 ps.

**Timestep at slow in the 0.2 mA event.** With the first-cut peak detector back, the transfer bench at slow stopped with 'timestep too small' at 6.04 us, as the 0.2 mA event crossed the trigger's threshold, in a hand run and in a clean-clone CI run alike. Second-order gear (maxord=2) and trapezoidal integration each ran through that point in hand runs to 6.6 us, and the transfer bench now integrates at second order, with which the CI run of this commit reached the end at every corner.

**Timestep in the power run.** The power bench stopped with 'timestep too small' and 'trouble with node vdd' at 3.46 us, the first clock edge after RST_N rises. Earlier attempts (slower clock edges, a 1 ns maximum step, KLU, trapezoidal and second-order integration, abstol=1e-10, 1 mOhm supply resistors, the sequencer's own 1 Ohm ground) each moved the stop by a few cycles, and with the first-cut peak detector back every one stopped again. The stop is a NaN, not a short timestep. With `set ngdebug` ngspice reports "node vdd is nan", and vdd is only the lowest-numbered node that the NaN reaches. The first attempt after the accepted point at 3.46 us takes 0.34 ns of the clock's rising edge, and its Newton iteration diverges in the flip-flops of the gate-level sequencer: at the third iterate CLKPOS of the count, quiet and CMP synchroniser flip-flops swings to 3.2 V, at the fourth their NET1 to -3.9 V, and the swing grows with each iterate, to megavolts by the time the NaN appears. PSP103 has no junction limiting, and at such a bias the SRH term of its JUNCAP2 junction model takes the square root of 1 - two_psistar/(vbi - vjsrh) (so its operands say), which rounding leaves at -2.7e-9, and the model returns NaN (in xfsm.x_281_.xp3, the clock inverter of a state flip-flop, and in xfsm.x_259_.xn4 in a run with the clock 2 us earlier). ngspice then retries with steps of 42 ps down to 6e-21 s, but the OSDI devices start each retry from the last Newton iterate, which is NaN in 5809 of its entries, so no step size recovers. The probes were a trap for the first invalid floating-point operation preloaded into ngspice, which names the OSDI instance, and a wrapper of the model's evaluation that writes the solution vector of each iterate. None of these changed the outcome: itl4 of 4 or 50, rshunt=1e12, a clock without breakpoints (tanh edges), clock edges drawn in ten 50 ps steps (the same clock 3.3 ns later stopped at 3.47 us, and written as a repeating pwl at 3.47 us), the Liberty wire loads of the kit on the sequencer's nets, and the sequencer on a supply of its own. The cure lies outside the bench: ngspice restarting a rejected step from the last accepted solution also for OSDI devices, or a PSP103 build whose JUNCAP2 square root is guarded. The same restart may lie behind the other 'timestep too small' stops of the whole-channel runs. The power bench now lists its clock's 50 ps steps cycle by cycle, and with that list the run reached the end (4.45 mW), which is luck of this trajectory rather than a cure. The run took 16 to 17 minutes on one thread at reltol=1e-4 (hand runs of the bench at typical), over its 15-minute budget. With the transfer bench's options (reltol=1e-3, second-order gear, gminsteps=100) it took 12.5 minutes and read 0.03% less power. With reltol=1e-3 alone and the sequencer's netlist after the change of the CMP guard, it stopped at 0.48 us, during the supply ramp, so these options, too, rest on the trajectory. On KLU with every cell drawn, a clock with tanh edges stopped again at 3.45 us, while edges listed in four 125 ps steps (tools/clock_pwl.py) reached the end with 4.487 mW in 639 CPU-seconds, against 4.484 mW in 996 s for the ten-step list (hand runs at typical on the netlists of 34298a6), and the bench now uses them.

**A stop at fast with the cascodes in 25 um fingers.** With the input cascodes redrawn in 25 um fingers and the peak detector still a schematic, the transfer bench at fast stopped with 'timestep too small' at 8.23 us, 30 ns into the 1 mA event, with no node named (hand run). The same circuits with the drawn peak detector ran to their end at fast (hand run, and the clean-clone CI run). The cause was not found; it may be the restart from a NaN iterate that the power run's note describes.

**Linearity over the mismatch samples.** The row linearity_mismatch (8 samples at typical, at most 3%) stayed open through three recorded attempts and was met in the fourth, each a hand run of the transfer bench with `--samples 8`:

| Attempt | What was changed | What it gave |
|---|---|---|
| 1 | Cascode bias driver, CZ and CTIA in the input stage (V8, V1); input stage drawn | All 8 samples ran, 0.20 to 2.25%; low end 2.59 to 6.21% |
| 2 | Peak detector drawn, input cascodes in 25 um fingers | Samples 3 and 4 stopped with 'timestep too small' at the ramp's reset; the other six 0.57 to 1.80% |
| 3 | Ramp returns to VRS through 20 kOhm | All 8 ran; seven 0.50 to 2.56%, sample 2 3.35% (the clean-clone CI run of the same circuits gave the same figures) |
| 4 | Comparator with one input pair behind a switched coupling capacitor (W1), ramp straight from its start (W3), input mirror in strong inversion with 6.6 times the area (W4); comparator and ramp drawn | All 8 ran: 1.59, 1.10, 1.20, 1.27, 1.04, 1.33, 1.07 and 1.22% for samples 1 to 8, so the row is met. Sample 2 went from 3.35 to 1.10% |

In attempt 3 sample 2's SH swing and held error at every amplitude equal those of attempt 2 within 0.01 mV, but its ToT moved by -2.4 ns at low amplitude and +3.0 ns at high amplitude. The new resistor comes before the comparator in the netlist, and the mismatch draws appear to follow netlist order, so that sample's comparator and trigger are most likely other draws than before. The comparator block bench of that time gave a delay spread of 3.2 to 10.5 ns over 8 samples at 0.4, 1.3 and 2.3 V, but it put each level on its own comparator instance, so under mismatch that spread was mostly the constant difference between three comparators, which the pedestal removes. Within one instance the change across level was 0.8 to 7.4 ns (design review W2). An attempt with four times the input pairs' area, twice the area of the fold mirrors and loads, and a delay slowed from about 7 ns to 11 to 15 ns was judged on the three-instance figure (1.3 to 5.8 ns) and not taken, so it says nothing about the level dependence. The cause of sample 2's figure is the hand-over between the comparator's PMOS and NMOS pairs inside the held range, which steps its trip point by -7.6 to +9.7 mV over the 8 samples (W1), together with the ramp's slow start (W3) and the input mirror's ratio under mismatch (W4).

**Over-range flag in one mismatch sample.** In the clean-clone CI run of commit b070543, OVF stayed low for the 40 mA event of the transfer bench in mismatch sample 4 at typical, while every corner and the other seven samples set it. The over-range comparator compares HOLD with VREF, and the peak detector holds a clipped pulse only a little above VREF: at typical HOLD reaches 2.76 to 2.78 V at the ramp's start against a VREF of 2.745 V, and at slow the peak detector's top is 2.476 V against 2.470 V (model bench of that run). The new comparator's coupling capacitor and switches on HOLD lowered the held 40 mA value by about 14 mV (held error -469 mV against -455 mV in a hand run of the transfer bench before the comparator was changed), so the over-range comparator's own offset now decides the flag in some samples. No row judges OVF. The fix is a threshold below the peak detector's top with margin for that offset, for example a lower tap of the bias cell's ladder, which belongs with the redraw of the trigger and bias cells. The over-range comparator now takes VOVR, a new ladder tap at 0.77 of VDD (2.54 V at typical, 2.29 V at slow), between the 20 mA peak and the peak detector's top at every corner. In the clean-clone CI run of 3579811 OVF was set for the 40 mA event at every corner and in all 8 samples, and for no other event; the trigger's own bench puts the over-range trip within -12 to +4.7 mV of VOVR over 8 samples.

**Ramp reset into VRS.** Two of the 8 mismatch samples of the transfer bench at typical (seeds 3 and 4) stopped with 'timestep too small' at 18.41 us and 21.68 us, each just after the 20 mA or the 40 mA event's ToT, and more NR iterations per timepoint (itl4=100) did not help. Saved around the stop, the run showed the ramp's reset switch dumping the 4 pF ramp capacitor from 2.07 V into VRS, which jumped from 0.40 to 1.23 V, while the comparator swung back and the peak detector left READ. The ramp now returns to VRS through 20 kOhm (RR), which takes 80 ns, and both seeds run to their end with linearity 1.11 and 1.99%.

**Input loop without a sensor.** With no capacitance on IN the input stage's regulation loop had only about 30 degrees of margin at idle, and the stability bench ran with the sensor's 320 pF only, so it did not show this. The bare-pad snubber of the input stage's section fixed it, and the stability bench now runs the bare pad as well.

**Injection bench on KLU.** With the whole-channel decks on KLU, the injection bench stopped with 'timestep too small' at 11.031 us at every corner, the end of the exact path's 1 V step drawn as a 1 ns pwl ramp (the 0.3 V step before it passed, and the 3 V one stopped too once the first was slowed to 2 ns). Sparse ran past that point but had not finished after 23 CPU-minutes, where KLU had reached it in under 2. Neither gmin=1e-10, rshunt=1e12, itl4=100, trapezoidal integration, moving the step guides nor moving the clock's edges by 0.25 ns helped (hand runs at slow). The exact steps now rise and fall as tanh edges of the same length, without pwl corners, and the bench ran at every corner: 2.1, 3.6 and 8.2% at typical, slow and fast in the clean-clone CI run of 3579811, against 1.9, 4.1 and 7.9% in that of 8cf5a02.

**Run time of the whole-channel benches.** These figures come from hand runs at typical of the transfer deck that the clean-clone CI run of 8cf5a02 wrote, on its netlists, each on one thread.
- The 100 MHz clock was an analog pulse source that fed only the sequencer's d_cosim. ngspice cut its step at each of the pulse's four corners a cycle, and 56,388 time points took 790 CPU-seconds. The clock is now made in the event domain (d_osc), which sets no analog breakpoint: 16,786 points in 277 s.
- The coarser steps moved the held levels by up to 1.5 mV, 2 ns of ToT at 15 mA, and linearity read 1.46% against 1.30%. A maximum step of 1 ns still read 0.91%, and 0.5 ns read 1.31% in 602 s. A damped sine on a dummy capacitor from each trigger (bench/step_guide.spice) holds the step near 0.5 ns while the pulse peaks and READ settles, and reads 1.33% in 382 s. Its ToTs lie 0.04 ns (0.2 mA) to 2.05 ns (20 mA) below the 0.5 ns run's, a gain 0.17% lower, and the analog clock's lay 1.03 ns below at 20 mA.
- reltol=3e-4 and 1e-4, with or without abstol=1e-10, stopped on a time step too small at 4.3 to 18.5 us.
- Drawn, the bias cell's extraction made Sparse's factoring eleven times slower (35.9 against 3.3 s in the first 3 us): its ladder and decoupling arrays add many small nodes. KLU factors the same matrix in 3.3 s, and the whole-channel decks use it. Plain resistors in place of the ladder's rppd cut the run only from 76 to 68 s, so the resistor model was not the cost.

## Sequencer

**CMP counted a cycle early.** The RAMP exit tested the synchronised CMP from the count of 2, but the synchroniser is two cycles late, so the first sample that counted was CMP at the end of RAMP's first cycle, and a comparator still low 10 ns into the ramp ended it, which is the case of R6. The logic bench caught it with CMP rising 15 and 25 ns into RAMP. The exit now waits for the third cycle plus the synchroniser's two stages.

## Layout

**Guard ring too close to hv gates.** The kit's MOS generator places its guard ring for the thin-oxide rules, so KLayout's deck found the ring's implant 0.04 um from the hv gates' poly ends (pSD.j1 asks for 0.40 um). The cells set `set_y_to_guard 1.2`. That left a ThickGateOx strip 0.84 um wide between the device and its ring (TGO.f asks for 0.86 um), so layout/finish_gds.py covers each hv device's ThickGateOx without holes.

**Stripe and gate-bar metal2.** With vias over the whole stripe, the generator's stripe metal2 ends 0.105 um from its gate-bar metal2 (M2.b asks for 0.21 um). The stripes' vias cover 80% of the finger. Below 1 um of finger width that is still too close, so narrow devices get no gate-bar metal2 and a via of their own, and their stripe metal1 is widened downwards to its minimum area.

**MIM arrays in columns.** The generator's `nx` by `ny` array joins the units of each column only, so LVS found five separate capacitors in CD. Straps in metal5 and TopMetal1 join the columns.

**Resistors without EXTBlock.** Magic writes rppd without its EXTBlock layer, so LVS saw no resistor. layout/finish_gds.py adds it over each rppd.

**READ settling on the extraction.** The extracted second peak detector settled in READ in 90 to 100 ns against 23 to 27 ns on the schematic. Every net in both channels had its metal4 link at the far end of the row, so the amplifier's nets ran the whole 400 um, and BA and X lay on neighbouring tracks with 37 fF between them. The links now stand beside each net's last stub, supplies and bias lines lie between the amplifier's nets, and the pdh's track pitch is 1.6 um. It then settled in 34 to 42 ns on its block bench. That peak detector and its layout were taken back (see the peak detector's notes).

**Probes by instance name.** The stability bench cut each loop at a named instance, and the noise and pdh benches probed named devices. An extracted cell renames its devices and splits them into fingers, so those benches found nothing once the shaper was drawn. The loops are now cut at every device of a model whose gate and drain nets match, the noise sources are grouped by what they connect, and the hold device's current is taken from CH's slope.

**Extraction in a clean build.** The drawn cell's configuration names its merged extraction, and `signoff extract` refused to run on it while that file did not exist yet, so a clean clone could not build it. layout/extract.toml lists the drawn cells for `signoff extract` alone, and the Makefile merges its output.

**Stale GDS after a stopped script.** While the input stage was first drawn, one dummy's gate had no track in the upper channel, and Magic stopped the script with an error before writing the GDS. make then took the GDS of the previous run, and LVS judged an old layout. The rule now removes the GDS before Magic runs.

**Dummy fingers inside a shared-gate device.** Dummy fingers with drain and source on a cascode piece's own net but their gate on VB are not shorted devices for LVS, which found 14 NMOS against 11 in the schematic. The dummies are now two devices at the ends of the mirror's row with every terminal on VSS, and LVS drops them.

**MIM size limit.** The kit's cap_cmim generator draws at most 30 um a side, so CXV, CZ, CFF and CC (squares of 60, 57, 40 and 82 um) could not be drawn as one device each. The schematic now gives each as an array of equal units with the same area: 4 of 30 um, 4 of 28.5 um, 4 of 20 um and 9 of 27.33 um.

**Wide stubs beside the guard ring's stub.** A 0.5 um stub on a device's first stripe stood 0.16 um from the ring's bulk stub, and KLayout's deck found 16 metal2 spacing errors (M2.b, M2.e). The first stripe's stub stays narrow. Where the ring and the first stripe share a wide net, the ring joins the stripe in metal1 and has no stub of its own.

**Mirror probed by name.** bench/input.sp read the mirror's output from MC2's drain current, and an extracted cell has no device of that name. Both input benches now take RT's current from a replica rppd that sees RT's voltage. On the schematic at typical it gives a mirror deviation of 0.046%, against 0.051% from MC2's drain current.

**Tracks that ran the row's length.** With each link beside the net's last stub in either channel, VB's lower track ran 1.8 mm to a link at the right end of the row, for stubs that all lie at its left end. In the input stage each link stands where the net's first channel ends. VB's wiring fell from 1.97 to 1.79 pF, and the cell's from 6.4 to 6.0 pF.

**Hold capacitor over the generator's size.** The first-cut peak detector's CHOLD is one 36.5 um cap_cmim, and the kit's generator draws at most 30 um a side. The hold capacitor is four 18.13 um units in parallel (2.03 pF, the same value within 0.1%), in the schematic as in the layout, since LVS compares a MIM's area and perimeter.

**Via pads of one net side by side.** KLayout's deck found M2.b at the pdh's dummies, whose guard-ring stub and first stripe stub both end on TP's track, with their 0.36 um metal2 pads 0.15 um apart. layout/rows.tcl now fills the gap between two pads of one net that lie closer than a metal2 space.

**Reacquisition overshoot of the drawn first-cut peak detector.** In the first placement of the first-cut peak detector, X ran 95 um in each channel, and its wiring came to 51 fF against the schematic's 10 fF estimate. The X pole slowed, and after RESET CH overshot its track level by 4.9 mV against 0.3 mV on the schematic (SH held at 0.515 V, fast corner). Without X's wiring capacitance the extraction overshot by 0.3 mV, and without that of D, BA and TP, or CH, it still overshot by 2.6 to 4.7 mV. In the transfer bench the pedestal's trigger comes 0.7 us after SETTLE ends, so the pedestal was read while the bleed was still taking the overshoot away. It sat 3.9 mV above the 0.2 mA event, against 2.5 mV on the schematic, and low_err_pct at fast rose from 3.1% to 12.2%. The NMOS mirror, MPX0, MN2, MND and MN1 now stand between the pair and the track stage, the read stage has moved to the row's right end, X takes the track nearest the row in both channels, and the pair's outer stripes are its sources on TP, so X and BA each have two of every five stripes. That brought X's wiring to 27 fF, the overshoot to 1.7 mV and low_err_pct at fast to 3.0%. The track loop's margin at fast is 49.7 degrees against 54.6 degrees on the schematic.

**Droop from the bleed node.** In the second placement MNBL stood with the bias devices at the row's left end and MNBE beside CH at the right, so BL ran the whole row with 22 fF. In READ the 16 nA bleed source discharges BL from CH's level to VSS over about a microsecond, and BL's 1.3 fF to CH carried CH down with it. The block bench read 0.37 to 0.56 mV/us of droop over the corners against 0.02 mV/us on the schematic. A hand run at typical with SH held at 1 V showed CH falling by 0.20 mV/us in READ, and by 0.0002 mV/us with that one capacitor taken out. MNBL now stands beside MNBE, and BL takes the track next to X's, clear of it, so BL has 3.6 fF with 0.5 fF to CH. The same hand run reads 0.012 mV/us, and the block bench reads 0.14 mV/us over its six levels at every corner.

**Coupling capacitor over the generator's size.** The trigger's 36 um coupling capacitor extracted as a 30 um one, since the generator stops at 30 um, and LVS found 900 um2 against 1296. It is four 18 um units. The bias cell's capacitors above 30 um are drawn in units alike; a larger one had both plates shorted, and LVS found the ladder's taps on VSS.

**Via pads beside narrow lv stripes.** On rows.tcl's narrow-finger path the gate's via1 pad came within 0.08 to 0.15 um of the stripe metal of 0.5 um lv devices (l 0.13) and of a 0.3 um switch, and KLayout's deck found 16 M1.b and 28 M2.b errors in the trigger. Its lv devices are 1/0.3 um, as in the comparator, and its auto-zero switch and dummy 1/0.5 and 0.5/0.5 um.

## Model

These notes come from hand runs of bench/model.py at the typical corner while the model was built, and from the model bench's `signoff sim` run at typical.

**Held-error fit through a peak at the top of the range.** In the clean-clone CI run of b070543 the model's linearity read 51% at slow. The model bench fitted the peak detector's held error over every peak up to VREF, which at slow takes in 25 mA, and there the peak detector, loaded by the new comparator's switched capacitor, holds the peak 95 mV low near the top of its range. The quadratic bent over the whole range. The fit now stops at 20 mA's peak, the channel's range, and the CI run of 8cf5a02 read 0.32% at slow, 1.22% at fast and 1.63% at typical.

**Block runs on an ideal ground.** The first front-end run had VSS on ground, as the block benches have it, and its SH swing came out 2.2% below the whole channel's (76.6 against 78.4 mV/mA at 1 mA, 1523 against 1556 mV at 20 mA), so the model read 1.7% low at 1 mA. The harness puts VSS behind 1 Ohm while the sensor returns to ground, so the signal current flows through that resistor, and with it the same front-end run gives 78.4 mV/mA. Every model deck now takes its supplies and decoupling as the harness does. Note that the shaper, noise and pdh block benches still run on an ideal ground, so their SH figures sit about 2% below the channel's.

**Ramp as a cubic.** A cubic in time fitted from 20 mV above VRS to 3.12 V missed the ramp by up to 4.6 mV, which is 3.3 ns against a reading of 55 ns at 1 mA. The model keeps the ramp's own voltage in 2 ns steps and reports the best line's slope and nonlinearity beside it.

**Held error from fitted pulses.** The first peak-detector run was the detector alone, fed with CR-RC^n pulses of the fitted shape through 1 kOhm on an ideal ground. It gave a held error of +3.5 mV at 1.5 V, where the channel held -3.7 mV at 20 mA. The held error is now taken in the front-end run, where the detector sees the shaper's own SH with the FSM's READ timing on the harness's supplies, and it gives -4.1 mV at 1.5 V. Both changes came in one step, so their shares are not known.

**Held error beyond VREF.** A quadratic fitted over every pulse ran far off in the linear range, because the peak detector holds at most about 2.77 V (30 mA held 71 mV under its peak, 35 mA 378 mV). The fit now takes only the peaks up to VREF, and the model clips HOLD at the highest value held.

**Steps across the sensor's corners.** The sensor's pulse bends at its start and 1 ns later, and ngspice takes no breakpoint there. At reltol=1e-3 with 2.5 ns steps a front-end run's swing at 1 mA came out 1.4% low against a run in 0.05 ns steps, and breakpoints at the corners with a step of at most 1 ns brought it within 0.1%. The model's front-end deck places a breakpoint every 1 ns for 150 ns after each pulse's start. In the whole channel the effect is small, because the clock's edges keep the steps short: hand runs of the model's channel deck at typical with that grid, with breakpoints at the two corners only, and with none read within 0.2% of each other from 1 to 20 mA, and the transfer bench's clean-clone CI run, without breakpoints, gives SH swings of 78.36 mV/mA at 1 mA and 77.79 mV/mA at 20 mA against the grid's 78.41 and 77.82.

**A stop at fast in the model's channel run.** In the first clean-clone CI run with the model bench, its whole-channel run stopped at fast with 'timestep too small' at 6.90 us, as SETTLE ended after the 1 mA event, with second-order gear as in the transfer bench. The same deck with every event 0.1 us later stopped at the same point of its event (7.00 us), and without the breakpoints at the sensor's corners at the same time. With trapezoidal integration it ran to its end at fast, typical and slow, and its readings lay within 0.05% of the gear runs at typical and slow and of the transfer bench at fast (hand runs of the decks from that CI run). The model's channel run now integrates trapezoidally. The cause was not found; it may be the restart from a NaN iterate that the power run's note describes.

**A(Q) fitted beyond the linear range.** The front end's quadratic was first fitted over every pulse up to 35 mA. At slow, SH clips at 35 mA (70 mV/mA against 78 mV/mA below), and the fit bent the gain down by 3.6% at 20 mA where the transistors show 1%, so the model read 1.7% low at 20 mA and its linearity from 0.5 to 20 mA came out 23% (clean-clone CI run of commit 15f55fa). The quadratic is now fitted over peaks up to VREF, as the held error is. Refitted from that run's records, the model then agrees within 0.57, 0.51 and 0.41% at typical, slow and fast, and its linearity reads 0.76, 1.75 and 2.59%.
