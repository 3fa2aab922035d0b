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

The input stage holds IN at VINREF with a regulated common-gate PMOS and copies a twentieth of the anode current into a 1 kOhm resistor. The shaper cancels the crystal's 40 ns decay with a pole-zero network and integrates, so SH peaks about 47 ns after the pulse starts. The peak detector holds the peak, and after a fixed delay the sequencer starts a 1.38 V/us ramp from VRS. TOT rises with the ramp and falls when the comparator sees the ramp cross the held peak. A pulse-free event on the external trigger reads the baseline through the same path and gives the pedestal.

The trigger compares SH with a threshold 8 mV above its own baseline. Its auto-zero closes the first stage in unity gain while the reference input sees VBL, so the comparator's offset is stored on the coupling capacitor, and the reference then moves to VTH. A second comparator in the trigger cell watches HOLD against VREF, the top of SH's linear range, and the sequencer sets OVF when HOLD lies above it at the end of READ. The shaper is drawn in Magic from the kit's device generators (layout/), and every channel bench simulates it extracted.

![Shaper layout](doc/shaper_layout.png)

The shaper's layout (`make layout`, drawn by layout/render.py from build/layout/shaper.gds). The transistors and resistors stand in one row with the input pair and the PMOS mirror in ABBA order, the capacitors lie below with their bottom plates on TIA and SH, and metal3 tracks in the channels above and below the row carry the nets.

## Results

The table is the one that `signoff run signoff/shine.toml` wrote (build/signoff/shine/spec/table.md) in a clean-clone CI run of this commit's circuits, at the typical, slow and fast corners and over 8 mismatch samples at typical. Every figure is from the schematics with estimated wire loads; no layout is drawn yet. "Not measured" means that the run gave no figure, and signoff/pending says why.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: raw ToT at 20 mA | at least 1, at most 1.4 | 1.2935 | us | typ | 1.2935 | 1.2935 | met on the schematic |
| Main function at every corner: raw ToT at 20 mA | at least 0.9, at most 1.5 | 1.4115 | us | slow | 1.1676 | 1.4115 | met on the schematic |
| Deviation from the best-fit line, 1 to 20 mA, of reading | at most 3 | 5.2436 | % | typ | 2.6579 | 5.2436 | missed on the schematic |
| Deviation from the best-fit line, 1 to 20 mA, of reading, with mismatch | at most 3 |  | % |  |  |  | not measured |
| ToT at 0.2 mA against 0.2 mA times the line's slope | at most 15 | 10.731 | % | fast | 0.10121 | 10.731 | met on the schematic |
| ToT at 0.2 mA against 0.2 mA times the line's slope, with mismatch | at most 15 |  | % |  |  |  | not measured |
| Shaper peaking time, pulse start to peak at 5 mA | at least 35, at most 65 | 45.589 | ns | fast | 45.589 | 50.622 | met on the schematic |
| Second 20 mA event 1 us after the first ToT ends, against a lone one | at most 2 | 0.12249 | % | slow | 0.00058543 | 0.12249 | met on the schematic |
| Shaper output rms noise from .noise, of the 0.2 mA peak | at most 2 | 1.3189 | % | fast | 1.0881 | 1.3189 | met on the schematic |
| ToT of 3, 10 and 30 pC through the cap_cmim against an exact capacitor, worst | at most 15 | 13.108 | % | fast | 2.0633 | 13.108 | met on the schematic |
| Power from both supplies, armed with the clock running | at most 5 |  | mW |  |  |  | not measured |
| Phase margin of the input stage's regulation loop | at least 45 |  | deg |  |  |  | not measured |
| Phase margin of the shaper's integrator | at least 45 | 58.99 | deg | fast | 58.99 | 69.04 | met on the schematic |
| Phase margin of the peak detector's amplifier, worse of its two phases | at least 45 |  | deg |  |  |  | not measured |
| Phase margin of the VRS reference buffer | at least 45 | 69.01 | deg | fast | 69.01 | 73.38 | met on the schematic |
| Model against the transistors' ToT curve, of reading | at most 2 |  | % |  |  |  | not measured |
| Failed checks of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the router | at most 0 |  |  |  |  |  | not measured |
| Linearity from 0.5 to 20 mA, on the model | at most 1.5 |  | % |  |  |  | not measured (stretch) |
| Input impedance at 10 MHz | at most 50 | 43.747 | ohm | fast | 32.739 | 43.747 | met on the schematic (stretch) |

ToT against peak current in the same run (transfer bench, typical corner, raw ToT from TOT's rising to falling edge):

| Peak current (mA) | 0 (pedestal) | 0.2 | 1 | 2 | 5 | 10 | 15 | 20 |
|---|---|---|---|---|---|---|---|---|
| ToT (ns) | 97.8 | 109.8 | 157.9 | 215.4 | 390.6 | 691.3 | 992.7 | 1293.5 |

The slope of the fitted line is 59.9 ns/mA. Run times in that CI run, with eight runs sharing the eight cores: the transfer bench took 380 s at typical (497 s at slow, 370 s at fast), pile-up 272 s and injection 327 s. The power bench stopped after 147 s (see signoff/pending), so its full time is not known. A clean clone's `.ci/run` took 16 minutes in all.


## Using it

Two commands, from a clone:

| Command | What it does |
|---|---|
| `make sim CORNER=typ` | Builds the netlists and the FSM library, runs the whole channel over the amplitude sweep and prints ToT against peak current |
| `make check` | Builds everything, runs the tests and `signoff run` on each configuration in signoff/ (this is what CI runs) |

Further targets: `make corners` and `make mismatch` repeat the sweep at slow and fast and over 8 mismatch samples, and `make testmode CORNER=slow` runs the tester sequence on the tester's bare pad and prints gain, pedestal, IN's overshoot and a verdict against the limits of doc/testmode.md. `make layout` draws the shaper into build/layout, and `make pex` extracts it, signs it off alone, prints its extracted device count against the schematic's and runs the transfer at typical on the extraction. `make blocks CORNER=typ` runs the block benches of bench/blocks.toml, and `make crossed` runs them at the crossed corners of bench/crossed.toml.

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
