# Logic bench

The sequencer (rtl/shine_fsm.sv) is checked in Icarus Verilog by a self-checking testbench, tb/shine_tb.sv, around a behavioural model of the analog channel, tb/channel_model.sv. The model closes the loop. The FSM's lines drive the peak detector, the ramp, the trigger's auto-zero and the injector in the model, and the model answers with TRIG, CMP and OVER. A second, short run, tb/reset_test.sv, checks that no output is unknown once reset is applied. Both benches take the FSM and its outputs from tb/shine_ports.svh.

## The channel model

Amplitudes are peak input currents in mA, and the numbers come from the architecture's budgets at typical.

| Part | Model |
|---|---|
| SH | CR-RC pulse that peaks 48 ns after it starts, clipped at 33 mA |
| TRIG | SH above the baseline stored by the last auto-zero by more than 0.1 mA (8 mV at 80 mV/mA); random while TRIG_AZ is high, and high for 12 ns after it falls |
| HOLD | Follows SH's peak while the peak detector tracks, frozen in READ and RAMP, below the ramp's start in RESET |
| OVER | HOLD above 30 mA |
| CMP | Low while the ramp is held. It rises 2 ns after RAMP_RUN (the comparator's start-up) and falls 43.5 ns + 58 ns/mA × HOLD + 5 ns after RAMP_RUN, so 20 mA reads 1.2 us |
| Injector | A pulse of the sensor's shape of Q / 40.5 ns at INJ's rise, and its negative at INJ's fall. The input then needs 700 ns to recover |

The model counts two faults of the sequence that the FSM's outputs alone would not show: an auto-zero that starts while the input recovers from INJ's fall, and an auto-zero that ends with SH away from its baseline.

## How the bench checks

A monitor cuts the outputs into busy periods, from BUSY's rise to the return to ARMED, and reads the phase of every cycle from the lines.

| Phase | BUSY | PDH_RESET | PDH_READ | RAMP_RUN | TRIG_AZ |
|---|---|---|---|---|---|
| ARMED | 0 | 0 | 0 | 0 | 0 |
| DELAY | 1 | 0 | 0 | 0 | 0 |
| READ | 1 | 0 | 1 | 0 | 0 |
| RAMP | 1 | 0 | 1 | 1 | 0 |
| RESET | 1 | 1 | 0 | 0 | 0 |
| SETTLE | 1 | 0 | 0 | 0 | 1 |

Any other pattern, an unknown output, or INJ outside DELAY, READ and RAMP fails at once. For each event the bench then checks the order of the phases and their lengths (DELAY 10, READ 10, RESET 20 or 100, SETTLE 10 cycles), BUSY 2 to 3 cycles after the trigger, one TOT pulse whose width matches the model's ToT for the amplitude within 0.5 ns, the end of RAMP 2 to 3 cycles after CMP falls, INJ's edges against BUSY's rise and RESET's start, and OVF in every phase. Every event that starts must belong to a case, so an idle trigger fails too. The bench reads the sequence's lengths and the MODE codes from the FSM (`dut.DELAY_CYCLES` and so on), so it cannot drift from the RTL; one check at power-up holds them to the architecture's values (and RESET's 80-cycle extension to the TRIG through SETTLE case below), so a wrong constant still fails, though as that one failure. Each failed check is printed with its case, and the last line gives the number of failures.

| Case | What is checked |
|---|---|
| Power-up | SETTLE starts at the 20th clock edge after RST_N rises, then ARMED; the FSM's constants are the architecture's |
| Self-trigger | 0.2, 1, 2, 5 and 20 mA events; no event for 0.05 mA, nor for EXT_TRIG in mode 0 |
| External trigger | TRIG alone starts nothing in mode 1; a 2 mA event and a pedestal on EXT_TRIG |
| Test injection | 3, 10 and 30 pC: INJ rises with BUSY and falls as RESET starts, RESET lasts 100 cycles, and no auto-zero falls in the input's recovery |
| Timeout | With CMP stuck high RAMP lasts 250 cycles, OVF rises with RESET and holds in ARMED, and the next event clears it |
| Over-range | OVF from RAMP's first cycle for 40 mA, with RAMP ended by CMP; none for 20 and 25 mA |
| MODE in every phase | MODE moved from 2 to 1 and from 1 to 2 in DELAY, READ, RAMP, RESET and SETTLE: the event keeps its mode and the next event takes the new one |
| MODE in ARMED | EXT_TRIG one cycle ahead of a change to mode 2 starts a mode 1 event; three cycles after a change to mode 0 only TRIG starts one; mode 3 takes no trigger |
| Idle refresh | RESET and SETTLE after exactly 1000 ARMED cycles, twice in a row; an event in the last ARMED cycles restarts the count |
| RST_N in RAMP | Every output takes its reset value at once, without a clock; SETTLE starts at the 20th clock edge after release; the next event reads correctly. Also in an injection, where INJ falls with RST_N |
| Trigger while busy | EXT_TRIG in each busy phase, EXT_TRIG held from SETTLE into ARMED, and a 0.5 mA pulse in RAMP start nothing and leave the event's ToT as it was |
| TRIG through SETTLE | A 20 mA pulse in RESET holds RESET until TRIG has been low for 10 cycles, so the auto-zero sees the baseline; TRIG stuck high ends RESET at 100 cycles and starts nothing in ARMED |
| Comparator start-up | CMP rising 9, 15 and 25 ns into RAMP gives a full ToT; CMP low from the third RAMP cycle ends RAMP at its fifth cycle |

The reset test drives every input, the clock included, as unknown, applies RST_N with the inputs still unknown, then gives them values, releases RST_N and runs through the idle refresh, an external event and a self-triggered event. Any output that is unknown at any time after RST_N falls is counted.

## Results

`signoff sim signoff/shine.toml logic --corner typ --samples 0 -j 1 --out build/runs/logic_typ` (a command bench with no corners, run once) printed:

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 0 | at most 0 |
| logic.reset_unknowns | 0 | at most 0 |
| logic.checks | 34859 | printed only |

The bench was then folded into shared tasks, with the constants taken from the FSM, and `python3 bench/logic.py` printed checks = 34860, failures = 0 and reset_unknowns = 0. The one added check is the FSM's constants against the architecture. Every busy period (phases, cycle counts, TOT and INJ) printed by the bench's `+list` option is the same as before the change. The sign-off run above was not repeated.

The planted fault tests/faults/logic_cmp_first_cycle.patch (CMP taken from the first RAMP cycle) was applied to a copy of the project with `git apply` and the bench run there by hand: failures = 5, all in the comparator start-up cases, and reset_unknowns = 0. The folded bench gives the same five failures.

## Changes to the FSM

The bench found one disagreement with the architecture. RAMP ended on the synchronised CMP from count 2, which is CMP as sampled at the end of RAMP's first cycle, because the synchroniser is two cycles late. A comparator still low after 10 ns therefore ended RAMP, the failing case of the design review's R6. The guard now adds the synchroniser's two cycles, so CMP counts from the third RAMP cycle as the architecture says. TOT is RAMP_RUN AND CMP, so the change moves no ToT whose CMP falls after the third RAMP cycle (the channel's pedestal is near 89 ns); only a CMP that falls earlier now ends RAMP later, at its fifth cycle. The clean-clone CI runs since the change ran the channel's benches with it, and the transfer bench's ToT at typical came out as before, to 0.1 ns at every amplitude. The RTL still passes Verilator's lint and Yosys maps it to 186 cells.

## Limits of the bench

RST_N clears the flag that selects the long RESET, so RST_N during an injection is followed by the 20-cycle RESET, and the model reports an auto-zero within the input's recovery. The bench accepts this, because a reset that remembered the injection would hold every power-up RESET for 100 cycles. After such a reset the next event should wait as long as the long RESET, 1 us. A pulse whose peak falls inside SETTLE can still blind the trigger until the next refresh (design failures, A pulse inside SETTLE), and the bench does not run that case. The model is behavioural, so timing comes from the FSM alone; the analog timing is judged by the channel's benches.

## Tool trap

In Icarus 13, `$isunknown` returned 1 for a concatenation of known bits. The testbench and the reset test test a vector with reduction XOR (`(^vector) === 1'bx`) or bit by bit instead.
