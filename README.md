# SHINE energy channel

SHINE is the energy channel of a SiPM readout ASIC for time-of-flight PET with monolithic crystals, on IHP SG13G2. It turns the anode current pulse of a SiPM into one logic pulse, TOT, whose width is a pedestal plus a time proportional to the collected charge. The design follows the linear time-over-threshold energy path of the HRFlexToT readout ("A High Dynamic Range ASIC for Time of Flight PET with monolithic crystals", section 2). The analog blocks run on 3.3 V with sg13_hv MOS, and the sequencer runs on 1.2 V with sg13g2_stdcell.

```
 IN ──┬─ input_stage ── TIA ── shaper ── SH ──┬── pdh ── HOLD ──┐
      │  (regulated CG,        (PZ + active   │   (two-phase)     ├─ comparator ── CMP ──┐
 injector  divide by 20, RT)    integrator)   │  ramp ── RAMP ────┘                      │
      │                                       └─ trigger (AC-coupled, auto-zeroed) TRIG ─┤
      │                                     HOLD ─ over-range comparator ───── OVER ─┤
 VCAL ┘    bias: IBIAS -> block currents, VREF VBL VTH VINREF, buffered VRS   level_up x5 <── FSM
                                                                   CLK RST_N MODE EXT_TRIG -> TOT BUSY OVF
```

The input stage holds IN at VINREF with a regulated common-gate PMOS and copies a twentieth of the anode current into a 1 kOhm resistor. Its mirror's cascode bias follows the mirror's gate through an NMOS follower, so both mirror devices stay saturated on a 20 mA edge. The shaper cancels the crystal's 40 ns decay with a pole-zero network and integrates, so SH peaks about 52 ns after the pulse starts. The peak detector holds the peak, and after a fixed delay the sequencer starts a 1.38 V/us ramp from VRS. TOT rises with the ramp and falls when the comparator sees the ramp cross the held peak. A pulse-free event on the external trigger reads the baseline through the same path and gives the pedestal.

The trigger compares SH with a threshold 8 mV above its own baseline. Its auto-zero closes the first stage in unity gain while the reference input sees VBL, so the comparator's offset is stored on the coupling capacitor, and the reference then moves to VTH. A second comparator in the trigger cell watches HOLD against VREF, the top of SH's linear range, and the sequencer sets OVF when HOLD lies above it at the end of READ. The shaper, the input stage and the peak detector are drawn in Magic from the kit's device generators (layout/), and every channel bench simulates them extracted.

![Shaper layout](doc/shaper_layout.png)

The shaper's layout (`make layout`, drawn by layout/render.py from build/layout/shaper.gds). The transistors and resistors stand in one row with the input pair and the PMOS mirror in ABBA order, the capacitors lie below with their bottom plates on TIA and SH, and metal3 tracks in the channels above and below the row carry the nets.

![Input stage layout](doc/input_stage_layout.png)

The input stage's layout (build/layout/input_stage.gds, 1.27 mm by 0.37 mm with its capacitors), drawn with the same row and channels and with its sizes read from the schematic's netlist. From the left: bias, the resistors off the signal path, GATE's devices (the amplifier's load mirror and input pair as ABBA), the common-gate device and RS, then the 20:1 mirror in one diffusion with MM2's fingers spread evenly through MM1's, between the two halves of the cascodes, whose 2-finger MC2 pieces stand evenly among the MC1 pieces, and a dummy device on VSS at each end. IN, SOURCE, MIRROR_GATE and VSS, which carry up to 25 mA, have 4 um tracks, wider stubs and a row of vias on each stub. The capacitors lie below as arrays of 30 um units at most.

![Peak detector layout](doc/pdh_layout.png)

The peak detector's layout (`make layout`, from build/layout/pdh.gds). The input pair stands in ABBA order with shorted dummies at its ends and its sources on the outer stripes, the NMOS mirror in ABBA and the 4:1 hold mirror as A B A. The mirror, MN2, MND and MN1 sit between the pair and the track stage, so X stays short, and the bleed source MNBL sits beside its switch, so BL is short too. The hold capacitor (four units) and the output capacitor lie below with their bottom plates on VSS.

## Results

The table is the one that `signoff run signoff/shine.toml` wrote (build/signoff/shine/spec/table.md) in a clean-clone CI run of this commit's circuits, at the typical, slow and fast corners and over 8 mismatch samples at typical. The shaper is simulated from its layout, extracted by Magic with each device's fingers merged. Every other block is simulated from its schematic with estimated wire loads, which is why signoff calls the rows "met on the schematic". "Not measured" means that the run gave no figure, and signoff/pending says why. That run ended in SIGNOFF FAIL only because the power row and the low-end mismatch row were not yet on the pending list. They are now, with the reasons that the run showed. The shaper's own sign-off (signoff/shaper.toml: DRC, LVS, extraction, its row on the shaper alone and its planted layout fault) ended in SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: raw ToT at 20 mA | at least 1, at most 1.4 | 1.2717 | us | typ | 1.2717 | 1.2717 | met on the schematic |
| Main function at every corner: raw ToT at 20 mA | at least 0.9, at most 1.5 | 1.3844 | us | slow | 1.1567 | 1.3844 | met on the schematic |
| Deviation from the best-fit line, 1 to 20 mA, of reading | at most 3 | 2.0468 | % | typ | 0.78387 | 2.0468 | met on the schematic |
| Deviation from the best-fit line, 1 to 20 mA, of reading, with mismatch | at most 3 |  | % |  |  |  | not measured |
| ToT at 0.2 mA against 0.2 mA times the line's slope | at most 15 | 4.5084 | % | slow | 3.1202 | 4.5084 | met on the schematic |
| ToT at 0.2 mA against 0.2 mA times the line's slope, with mismatch | at most 15 |  | % |  |  |  | not measured |
| Shaper peaking time, pulse start to peak at 5 mA | at least 35, at most 65 | 42.924 | ns | fast | 42.924 | 50.243 | met on the schematic |
| Second 20 mA event 1 us after the first ToT ends, against a lone one | at most 2 | 0.098561 | % | typ | 0.085368 | 0.098561 | met on the schematic |
| Shaper output rms noise from .noise, of the 0.2 mA peak | at most 2 | 1.2782 | % | fast | 1.0756 | 1.2782 | met on the schematic |
| ToT of 3, 10 and 30 pC through the cap_cmim against an exact capacitor, worst | at most 15 | 7.8664 | % | fast | 2.0867 | 7.8664 | met on the schematic |
| Power from both supplies, armed with the clock running | at most 5 |  | mW |  |  |  | not measured |
| Phase margin of the input stage's regulation loop | at least 45 | 49.02 | deg | fast | 49.02 | 58.46 | met on the schematic |
| Phase margin of the shaper's integrator | at least 45 | 57.62 | deg | fast | 57.62 | 66.55 | met on the schematic |
| Phase margin of the peak detector's amplifier, worse of its two phases | at least 45 | 54.63 | deg | fast | 54.63 | 64.91 | met on the schematic |
| Phase margin of the VRS reference buffer | at least 45 | 69.01 | deg | fast | 69.01 | 73.38 | met on the schematic |
| Model against the transistors' ToT curve, of reading | at most 2 |  | % |  |  |  | not measured |
| Failed checks of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the router | at most 0 |  |  |  |  |  | not measured |
| Linearity from 0.5 to 20 mA, on the model | at most 1.5 |  | % |  |  |  | not measured (stretch) |
| Input impedance at 10 MHz | at most 50 | 44.971 | ohm | fast | 36.824 | 44.971 | met on the schematic (stretch) |

ToT against peak current in the same run (transfer bench, typical corner, raw ToT from TOT's rising to falling edge):

| Peak current (mA) | 0 (pedestal) | 0.2 | 1 | 2 | 5 | 10 | 15 | 20 | 40 (over range) |
|---|---|---|---|---|---|---|---|---|---|
| ToT (ns) | 89.7 | 102.0 | 151.3 | 210.2 | 384.1 | 679.4 | 976.3 | 1271.7 | 1732.2 |

The slope of the fitted line is 59.0 ns/mA. OVF was set for the 40 mA event and for none of the others, at every corner and sample that ran. Two mismatch samples stop with 'timestep too small' in the input mirror (review finding V8), and three more lie over 3%. Run times in that CI run, with the runs sharing the eight cores: the transfer bench took 578 s at typical (1066 s at slow, 594 s at fast), pile-up 889 s at typical (1503 s at slow) and injection 614 s at typical. The power run stopped after 295 s (see signoff/pending). A clean clone's `.ci/run` took 37 minutes with 207 CPU-minutes of user time in that run, and 39 minutes with 215 CPU-minutes in a repeat on the final commit, which ended in SIGNOFF OPEN. Both are over the 200 CPU-minutes that a two-core machine allows.

## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make sim CORNER=typ` | Builds the netlists and the FSM library, runs the whole channel over the amplitude sweep and prints ToT against peak current |
| `make check` | Builds everything, runs the tests and `signoff run` on each configuration in signoff/ (this is what CI runs) |

Further targets: `make corners` and `make mismatch` repeat the sweep at slow and fast and over 8 mismatch samples, and `make testmode CORNER=slow` runs the tester sequence on the tester's bare pad and prints gain, pedestal, IN's overshoot and a verdict against the limits of doc/testmode.md. `make layout` draws the shaper, the input stage and the peak detector into build/layout, and `make pex` extracts each, signs it off alone, prints its extracted device count against the schematic's and runs the transfer at typical on the extraction. `make blocks CORNER=typ` runs the block benches of bench/blocks.toml, and `make crossed` runs them at the crossed corners of bench/crossed.toml.

The project needs these tools on the machine: signoff (the project's sign-off tool), ngspice 45 with d_cosim, xschem, Magic, Verilator, Yosys with read_slang, Python 3 with numpy and pytest (requirements.txt), a Python with the klayout module (PYTHON_EXE), and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). `signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | The nine leaf cells as xschem schematics |
| spice/ | The channel (`shine_channel`) and the FSM in d_cosim with its bridges |
| rtl/ | The FSM in SystemVerilog and its d_cosim wrapper |
| synth/ | Yosys script that maps the FSM to sg13g2_stdcell for the power bench |
| bench/ | ngspice benches and their measurement scripts |
| layout/ | Magic Tcl of the drawn cells, their shared row placement and channel wiring, and the GDS finishing and picture scripts |
| tools/ | Gate-level netlist to SPICE, and the merge of an extraction's parallel fingers |
| signoff/ | The sign-off configurations (the channel, and each drawn cell alone), the locked limits and the pending list |
| tests/ | Tests of the measurement scripts, with their cases, and the planted faults |
| doc/ | Design review tables, design failures, test mode limits, crossed corners, the shaper's layout |
