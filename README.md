# SHINE energy channel

SHINE is the energy channel of a SiPM readout ASIC for time-of-flight PET with monolithic crystals, on IHP SG13G2. It turns the anode current pulse of a SiPM into one logic pulse, TOT, whose width is a pedestal plus a time proportional to the collected charge. The design follows the linear time-over-threshold energy path of the HRFlexToT readout ("A High Dynamic Range ASIC for Time of Flight PET with monolithic crystals", section 2). The analog blocks run on 3.3 V with sg13_hv MOS, and the sequencer runs on 1.2 V with sg13g2_stdcell.

```
 IN ──┬─ input_stage ── TIA ── shaper ── SH ──┬── pdh ── HOLD ──┐
      │  (regulated CG,        (PZ + active   │   (two-phase)     ├─ comparator ── CMP ──┐
 injector  divide by 20, RT)    integrator)   │  ramp ── RAMP ────┘                      │
      │                                       └─ trigger (AC-coupled, auto-zeroed) TRIG ─┤
      │                                HOLD, VOVR ─ over-range comparator ───── OVER ─┤
 VCAL ┘    bias: IBIAS -> block currents, VREF VOVR VBL VTH VINREF, buffered VRS   level_up x5 <── FSM
                                                                   CLK RST_N MODE EXT_TRIG -> TOT BUSY OVF
```

The input stage holds IN at VINREF with a regulated common-gate PMOS and copies a twentieth of the anode current into a 1 kOhm resistor. The 20:1 mirror stays in strong inversion from the bias current to 25 mA, so that its devices' mismatch is a gain that does not change with amplitude. Its cascode bias follows the mirror's gate through an NMOS follower, so both mirror devices stay saturated on a 20 mA edge. The shaper cancels the crystal's 40 ns decay with a pole-zero network and integrates, so SH peaks about 52 ns after the pulse starts. The peak detector holds the peak, and after a fixed delay the sequencer starts a 1.38 V/us ramp from VRS. The ramp's current is steered into its capacitor by a transmission gate, and into VRS while the ramp is held, so the ramp is straight from its first nanoseconds. TOT rises with the ramp and falls when the comparator sees the ramp cross the held peak. The comparator decides with one input pair at one level: while the ramp is held, the bottom plate of its coupling capacitor sits on HOLD and the pair's input is closed onto its own drain, and when the ramp starts the plate moves to RAMP, so the pair crosses its stored level when RAMP equals HOLD, whatever the level. A pulse-free event on the external trigger reads the baseline through the same path and gives the pedestal.

The trigger compares SH with a threshold 8 mV above its own baseline. Its auto-zero closes the first stage in unity gain while the reference input sees VBL, so the comparator's offset is stored on the coupling capacitor, and the reference then moves to VTH. Hold RST_N low for at least 3 us after both supplies are up. If it rises earlier, the first auto-zero, in SETTLE 20 cycles after the release, can store an SH baseline that is still settling, and the channel can put out a TOT with no input. The whole-channel benches ramp both supplies in 1 us and release RST_N 3 us later. A second comparator in the trigger cell watches HOLD against VOVR, a ladder tap at 0.77 of VDD between full scale and the peak detector's top, and the sequencer sets OVF when HOLD lies above it at the end of READ. All nine cells are drawn in Magic from the kit's device generators (layout/), and every channel bench simulates them extracted; only the wire loads between blocks are estimated, in spice/shine_channel.spice.

The sequencer (rtl/shine_fsm.sv) has a self-checking SystemVerilog testbench around a behavioural model of the channel and a reset test in Icarus (doc/logic.md), and it goes through the stock OpenROAD flow on ihp-sg13g2 at 100 MHz (doc/flow.md). A Python model of the channel (model/, doc/model.md) takes its parameters from block simulations at each corner, and its ToT curve is compared with the transistors' in the same run. The datasheet, [doc/datasheet.md](doc/datasheet.md), is written by `make datasheet` from a sign-off run and the model that it fitted.

![Shaper layout](doc/shaper_layout.png)

The shaper's layout (`make layout`, drawn by layout/render.py from build/layout/shaper.gds). The transistors and resistors stand in one row with the input pair and the PMOS mirror in ABBA order, the capacitors lie below with their bottom plates on TIA and SH, and metal3 tracks in the channels above and below the row carry the nets.

![Input stage layout](doc/input_stage_layout.png)

The input stage's layout (build/layout/input_stage.gds, 1.65 mm by 0.37 mm with its capacitors), drawn with the same row and channels and with its sizes read from the schematic's netlist. From the left: bias, the resistors off the signal path, GATE's devices (the amplifier's load mirror and input pair as ABBA), the common-gate device and RS, then the 20:1 mirror in one diffusion with MM2's fingers spread evenly through MM1's, between the two halves of the cascodes, whose 2-finger MC2 pieces stand evenly among the MC1 pieces, and a dummy device on VSS at each end. IN, SOURCE, MIRROR_GATE and VSS, which carry up to 25 mA, have 4 um tracks, wider stubs and a row of vias on each stub. The capacitors lie below as arrays of 30 um units at most.

![Peak detector layout](doc/pdh_layout.png)

The peak detector's layout (`make layout`, from build/layout/pdh.gds). The input pair stands in ABBA order with shorted dummies at its ends and its sources on the outer stripes, the NMOS mirror in ABBA and the 4:1 hold mirror as A B A. The mirror, MN2, MND and MN1 sit between the pair and the track stage, so X stays short, and the bleed source MNBL sits beside its switch, so BL is short too. The hold capacitor (four units) and the output capacitor lie below with their bottom plates on VSS.

![Ramp layout](doc/ramp_layout.png)

The ramp's layout (build/layout/ramp.gds). The current source and its bias mirror are four 8 by 4 um units each, interdigitated as ABBAABBA between shorted dummies. The switches and the reset stand left of them, above the capacitor, whose four units have their bottom plates on VSS and whose size the script reads from the schematic's netlist.

![Comparator layout](doc/comparator_layout.png)

The comparator's layout (build/layout/comparator.gds). The switch-phase logic stands at the left. The input pair stands in ABBA order between shorted dummies, next to its coupling capacitor's reset switch and followed at once by its loads and the second stage, with D1 and D2 on tracks apart. The coupling capacitor lies below with its bottom plate, the switched side, on its own node.

![Trigger layout](doc/trigger_layout.png)

The trigger's layout (build/layout/trigger.gds). Its three input pairs (the first stage's, the latch's and the over-range comparator's) stand in ABBA order between shorted dummies, and the cross-coupled loads as dummy, diode, cross, cross, diode, dummy. The coupling capacitor lies below the auto-zero switch and the first pair as four units with its bottom plate on SH, and the delay capacitor below the switch drive with its bottom plate on VSS.

![Bias cell layout](doc/bias_layout.png)

The bias cell's layout (build/layout/bias.gds). The NMOS input mirror stands in ABBA order, and the PMOS mirror as twelve 8 by 4 um units on one gate line with the diode in the middle and the VRS buffer's four pull-up units spread around it, between shorted dummies. The buffer's pair is six units a side in ABBA order three times. The reference ladder is 107 units of 2 by 4.8 um rppd in one direction, joined head to head, with four units in parallel for the 8 mV between VTH and VBL, and every tap is a whole number of units. The decoupling capacitors lie below in units with their bottom plates on VSS.

![Injector layout](doc/injector_layout.png)

The injector's layout (build/layout/injector.gds): the 10 pF as nine 27.13 um units with their bottom plates on PLATE, VCAL's side, and their top plates on IN, the 4 kOhm rppd, and the switches beside IN's side of the array.

![Level shifter layout](doc/level_up_layout.png)

The level shifter's layout (build/layout/level_up.gds), drawn once and placed five times in the channel.

## Results

The table is the one that `signoff run signoff/shine.toml` wrote (build/signoff/shine/spec/table.md) in the clean-clone CI run of commit 3579811, at the typical, slow and fast corners and over 8 mismatch samples at typical. All nine cells are simulated from their layouts, extracted by Magic with each device's fingers merged; only the wire loads between blocks are estimated. signoff calls the power row "met on the schematic", since that bench also runs the sequencer's standard cells from the kit's SPICE netlists, which are not drawn here. The noise row is estimated on the input stage and shaper alone, with the 320 pF sensor on IN, ideal 10 uA bias currents, references from ideal sources through 5 kOhm and 5 pF, and 3 pF on SH in place of the peak detector and the trigger, integrated from 1 kHz to 1 GHz, so it leaves out the noise that the peak detector and the trigger add at SH. The model rows compare the Python model with the transistors, the logic rows come from the sequencer's RTL in Icarus, and the flow rows from the sequencer routed by OpenROAD. That run ended in SIGNOFF PASS with 21 of 21 rows met, and no item of signoff's own is on the pending list: its rows are the project's own, which gate nothing: the trigger's first auto-zero after power-up, which leaves the threshold at 19.5 mV until the first idle refresh, and the peak detector's idle point, which the stability bench does not reach and which sets the low end at fast (doc/design_failures.md). The nine drawn cells' own sign-offs (signoff/CELL.toml for input_stage, shaper, pdh, ramp, comparator, trigger, bias, injector and level_up: DRC, LVS, extraction and rows on the cell alone, and the shaper's planted layout fault) each ended in SIGNOFF PASS, and the channel's three planted faults (the reference buffer's compensation, which now reaches the bias cell's layout, the ramp capacitor and the sequencer's CMP count) were each caught. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures by corner with their plots, and each block's area and share of the power.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: raw ToT at 20 mA | at least 1, at most 1.4 | 1.1739 | us | typ | 1.1739 | 1.1739 | met |
| Main function at every corner: raw ToT at 20 mA | at least 0.9, at most 1.5 | 1.042 | us | fast | 1.042 | 1.3017 | met |
| Deviation from the best-fit line, 1 to 20 mA, of reading | at most 3 | 1.4526 | % | typ | 1.0809 | 1.4526 | met |
| Deviation from the best-fit line, 1 to 20 mA, of reading, with mismatch | at most 3 | 1.7877 | % | typ sample 6 | 0.99935 | 1.7877 | met |
| ToT at 0.2 mA against 0.2 mA times the line's slope | at most 15 | 13.852 | % | fast | 2.2057 | 13.852 | met |
| ToT at 0.2 mA against 0.2 mA times the line's slope, with mismatch | at most 15 | 5.7671 | % | typ sample 6 | 3.7547 | 5.7671 | met |
| Shaper peaking time, pulse start to peak at 5 mA | at least 35, at most 65 | 57.89 | ns | slow | 50.377 | 57.89 | met |
| Second 20 mA event 1 us after the first ToT ends, against a lone one | at most 2 | 0.10551 | % | fast | 0.0043975 | 0.10551 | met |
| Shaper output rms noise from .noise, of the 0.2 mA peak | at most 2 | 1.5284 | % | fast | 1.1924 | 1.5284 | met |
| ToT of 3, 10 and 30 pC through the cap_cmim against an exact capacitor, worst | at most 15 | 8.1804 | % | fast | 2.0822 | 8.1804 | met |
| Power from both supplies, armed with the clock running | at most 5 | 4.4961 | mW | typ | 4.4961 | 4.4961 | met on the schematic |
| Phase margin of the input stage's regulation loop | at least 45 | 55.28 | deg | fast | 55.28 | 56.52 | met |
| Phase margin of the shaper's integrator | at least 45 | 59.99 | deg | fast | 59.99 | 69.74 | met |
| Phase margin of the peak detector's amplifier, worse of its two phases | at least 45 | 58.04 | deg | fast | 58.04 | 62.83 | met |
| Phase margin of the VRS reference buffer | at least 45 | 56.6 | deg | fast | 56.6 | 69.46 | met |
| Model against the transistors' ToT curve, of reading | at most 2 | 1.1796 | % | typ | 1.1796 | 1.1796 | met |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 | 5.5671 | ns | typ | 5.5671 | 5.5671 | met |
| Worst hold slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 | 0.1118 | ns | typ | 0.1118 | 0.1118 | met |
| Violations left by the router | at most 0 | 0 |  | typ | 0 | 0 | met |
| Linearity from 0.5 to 20 mA, on the model | at most 1.5 | 2.2395 | % | typ | 0.0058677 | 2.2395 | missed (stretch) |
| Input impedance at 10 MHz | at most 50 | 44.486 | ohm | fast | 35.578 | 44.486 | met (stretch) |

ToT against peak current in the same run (transfer bench, typical corner, raw ToT from TOT's rising to falling edge):

| Peak current (mA) | 0 (pedestal) | 0.2 | 1 | 2 | 5 | 10 | 15 | 20 | 40 (over range) |
|---|---|---|---|---|---|---|---|---|---|
| ToT (ns) | 84.2 | 94.6 | 138.4 | 192.2 | 354.8 | 628.0 | 900.9 | 1173.9 | 1694.4 |

The slope of the fitted line is 54.5 ns/mA. All 8 mismatch samples ran to their end and lie within 1.00 to 1.79% of the line. OVF was set for the 40 mA event and for none of the others, at every corner and sample. The over-range comparator now compares HOLD with VOVR, a ladder tap at 0.77 of VDD between full scale and the peak detector's top, where it compared with VREF, which a clipped pulse passed by only 6 to 35 mV. The model agrees with the transistors within 1.18% at typical, where it is judged. Its linearity from 0.5 to 20 mA, a stretch row, reads 2.24% at typical, 0.51% at slow and 0.01% at fast. The power figure comes from a run with the clock's edges listed in four 125 ps steps (tools/clock_pwl.py); the cause of its earlier stops, a NaN in the transistor model's junction at a rejected Newton attempt, is not cured (doc/design_failures.md, Timestep in the power run).

Run times in that CI run, with the runs sharing the eight cores: the transfer bench took 578 s at typical (608 s at slow, 583 s at fast), pile-up 342 s at typical (361 s at slow), injection 381 s at typical (384 s at slow), power 633 s, the model bench 314 s at typical (317 s at slow, where it runs its block runs alone), the flow 187 s and the logic bench 14 s. Every ngspice run has one thread, so these are one-thread times with the cores shared. The clean clone's `.ci/run` took 37 minutes with 193 CPU-minutes of user time. The whole-channel benches make their 100 MHz clock in the event domain, where an analog clock cut the time step at each edge, run on KLU, where Sparse factored the bias cell's extraction eleven times slower, and hold the step near 0.5 ns with a guide from each trigger while the pulse peaks and READ settles (bench/step_guide.spice; doc/design_failures.md, Run time of the whole-channel benches).

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make sim CORNER=typ` | Builds the netlists and the FSM library, runs the whole channel over the amplitude sweep and prints ToT against peak current |
| `make check` | Builds everything, runs the tests and `signoff run` on each configuration in signoff/ (this is what CI runs) |

Further targets: `make corners` and `make mismatch` repeat the sweep at slow and fast and over 8 mismatch samples, and `make testmode CORNER=slow` runs the tester sequence on the tester's bare pad and prints gain, pedestal, IN's overshoot and a verdict against the limits of doc/testmode.md. `make layout` draws the nine cells into build/layout, and `make pex` extracts each, signs it off alone, prints its extracted device count against the schematic's and runs the transfer at typical on the extraction. `make model CORNER=typ` fits the Python model of the channel from block runs, prints its ToT beside the transistors' and writes its long records into build/model (doc/model.md). `make blocks CORNER=typ` runs the block benches of bench/blocks.toml, and `make crossed` runs them at the crossed corners of bench/crossed.toml. `make logic` builds the FSM's self-checking testbench and its reset test in Icarus, and `python3 bench/logic.py` runs both and prints their figures (doc/logic.md). `make flow` takes the FSM through the stock OpenROAD flow on ihp-sg13g2 and prints its worst setup and hold slack at the slow and fast corners with a 5% derate and the router's violations (doc/flow.md). `make datasheet` writes doc/datasheet.md and its plots from the last sign-off run in build/signoff/shine and the model that its model bench fitted, and runs the sign-off first where there is none.

The project needs these tools on the machine: signoff (the project's sign-off tool), ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus Verilog (iverilog and vvp), Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), a Python with the klayout module (PYTHON_EXE), and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). `signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | The nine leaf cells as xschem schematics |
| spice/ | The channel (`shine_channel`) and the FSM in d_cosim with its bridges |
| rtl/ | The FSM in SystemVerilog and its d_cosim wrapper |
| synth/ | Yosys script that maps the FSM to sg13g2_stdcell for the power bench |
| tb/ | The FSM's SystemVerilog testbench, its behavioural model of the channel, and the reset test |
| flow/ | ORFS configuration and constraints of the FSM, the script that runs the flow and reads its slack and violations, and its timing check |
| bench/ | ngspice benches and their measurement scripts |
| model/ | The channel's Python model, whose parameters the model bench fits from block runs |
| layout/ | Magic Tcl of the drawn cells, their shared row placement and channel wiring, and the GDS finishing and picture scripts |
| tools/ | Gate-level netlist to SPICE, the merge of an extraction's parallel fingers, the power bench's clock listing, and the datasheet's generator and template |
| signoff/ | The sign-off configurations (the channel, and each drawn cell alone), the locked limits and the pending list |
| tests/ | Tests of the measurement scripts, the model and the datasheet's generator, with their cases, and the planted faults |
| doc/ | Design review tables, design failures, test mode limits, crossed corners, the model, the logic's bench, the OpenROAD flow, the datasheet, pictures of the nine drawn cells |
