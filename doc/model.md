# Channel model

model/shine_model.py follows one event through the channel with a few equations, one for each block, and bench/model.py fits their parameters from block runs at one corner. At typical, where the model is judged, the same bench also runs the whole channel on transistors and compares the two ToT curves.

## Equations

A sensor pulse of peak current I carries the charge Q = 40.5 ns times I (half the 1 ns rise plus the 40 ns decay of bench/sensor.spice). SH's peak over its baseline is a low-order polynomial of that charge, fitted over SH's linear range (peaks up to VREF), and its shape is a CR-RC^n pulse:

    A(Q)  = a0 + g1 Q + g2 Q^2
    SH(t) = V_bl + A(Q) x^n exp(n (1 - x)),   x = (t - t0) / tp

The peak detector holds the peak with an error that depends on the level, fitted over the peaks up to 20 mA's, and it droops while the ramp runs. A pulse-free event holds the baseline with its own error, and that event gives the pedestal:

    H0      = min(V_bl + A + e(A), H_top),   e(A) = e2 A^2 + e1 A + e0
    H0(0)   = V_bl + e_ped
    HOLD(t) = H0 - droop t

The ramp starts from VRS when RAMP_RUN rises. Its voltage against time is the ramp block's own, kept as a table in 2 ns steps, so that its nonlinearity N(t) is the transistors'. The comparator's delay is interpolated between the levels at which it was run, and the output bridge adds its input delay:

    RAMP(t_x) = V_rs + S (t_x - t_d) + N(t_x) = HOLD(t_x)
    ToT       = t_x + t_cmp(HOLD(t_x)) + t_bridge
    reading   = ToT(I) - ToT(0)

ToT is zero when HOLD lies below VRS, and the FSM ends the ramp after RAMP_CYCLES periods. The ramp starts (SYNC + 1 + DELAY + READ) clock periods after the trigger, and the trigger fires when SH passes its baseline by VTH - VBL. These counts are read from rtl/shine_fsm.sv, the 10 ns period from bench/harness.spice and the bridge delays from spice/shine_fsm_cosim.spice. The noise's ToT spread is SH's rms noise over the ramp's slope at the crossing, since the peak detector holds the noise of the peak.

Above VREF (2.74 V at typical, 32 mA) the peak detector runs out of range, and the model clips HOLD at the highest value that it held. The channel flags such events with OVF. A pulse whose swing stays below the trigger's threshold (under about 0.1 mA) starts no event, and the model's records mark it.

## Block runs

Every deck includes the corner's models and the cells' netlists, as signoff gives them. All but the noise run take their supplies as bench/harness.spice does, at DC, while the noise run keeps the noise bench's own fixture so that it matches the noise row. VSS lies behind 1 Ohm and the sensor returns to ground, so the signal current flows through that resistor. That raises SH's swing by about 2% against an ideal VSS, which is why the decks do not use the block benches' ideal grounds.

| Run | Circuit | What it gives |
|---|---|---|
| frontend | Bias, input stage, shaper and peak detector, with the sensor, injector, trigger and wire loads. A pulse-free event, then 0.2 to 35 mA, each with the FSM's READ and RESET times | A(Q), the shape, V_bl, the threshold, VREF, e(A), e_ped, the droop and H_top |
| ramp | Bias, level shifter and ramp, loaded with the comparator's input and its wire | RAMP(t) from RAMP_RUN's edge, its line and nonlinearity |
| comparator | Bias and comparator, INP at 0.5 to 2.8 V through 1 kOhm, INN a ramp of the fitted slope from VRS, and RUN rising with each ramp as RUN_HV does in the channel | t_cmp at each level |
| noise | The noise bench's fixture (bench/noise.sp) and its .noise integration from 1 kHz to 1 GHz | SH's rms noise |
| channel | At typical only: the whole channel with the FSM in d_cosim, as bench/transfer.sp runs it, the pedestal on EXT_TRIG, then 1, 2, 5, 10 and 20 mA on the self-trigger | The transistors' ToT |

The channel run starts first and the block runs go beside it one after the other, so that at most two ngspice run at once. At slow and fast the block runs go alone. The sensor's pulse has corners at its start and 1 ns later that ngspice does not see. At the channel's reltol=1e-3 with 2.5 ns steps, a front-end run's swing at 1 mA came out 1.4% below a run in 0.05 ns steps, and with a step of at most 1 ns and breakpoints at the corners it came within 0.1%. The front-end deck therefore places a breakpoint every 1 ns for 150 ns from each pulse's start. In the whole channel the clock's edges keep the steps short, and a breakpoint at each of the two corners is enough: with the 1 ns grid the readings moved by 0.03 to 0.06%, and without any breakpoint by -0.08 to -0.13% (hand runs of the channel deck at typical).

## Parameters

From the model bench at typical in the clean-clone CI run of commit 3579811 (`signoff run signoff/shine.toml`; all nine cells extracted). `make model CORNER=typ` gives the same figures.

| Parameter | Value | Run |
|---|---|---|
| g1, SH's gain | 1.898 mV/pC (76.9 mV/mA) | frontend |
| a0, offset at the peak | 0.39 mV | frontend |
| g2 | 1.03e-05 mV/pC^2 (bow +0.44% at 20 mA) | frontend |
| Largest residual of A(Q), peaks up to VREF | 0.27% | frontend |
| V_bl, SH's baseline | 0.5068 V | frontend |
| n, tp, t0 | 1.04, 41.7 ns, 12.5 ns (peak 54.2 ns after the pulse's start) | frontend |
| Trigger threshold, VTH - VBL | 7.69 mV | frontend |
| e_ped, held error of the pedestal | 1.87 mV | frontend |
| e(A) at 0.1 V and at 1.5 V, fitted up to 20 mA | 1.07 mV and -5.36 mV | frontend |
| Droop | 0.07 mV/us | frontend |
| H_top | 2.761 V | frontend |
| V_rs | 0.4002 V | ramp |
| S, the ramp's slope | 1.3967 V/us | ramp |
| t_d, the ramp's delay | 2.27 ns | ramp |
| Ramp nonlinearity, 0.42 to 3.10 V, of the span | 0.25% | ramp |
| t_cmp at 0.5, 1.6, 2.0 and 2.8 V | 5.39, 5.46, 5.50 and 5.48 ns | comparator |
| SH's rms noise | 208 uV | noise |
| DELAY, READ, RAMP cycles, synchroniser stages, period | 10, 10, 250, 2, 10 ns | rtl/shine_fsm.sv, bench/harness.spice |
| t_bridge | 0.05 ns | spice/shine_fsm_cosim.spice |

## Model against transistors

The same run. The reading is ToT less the pedestal's ToT, and the difference is in percent of the transistors' reading.

| Peak current (mA) | Model ToT (ns) | Transistors' ToT (ns) | Model reading (ns) | Transistors' reading (ns) | Difference (%) |
|---|---|---|---|---|---|
| 0 (pedestal) | 85.74 | 84.18 | | | |
| 1 | 140.49 | 138.51 | 54.75 | 54.33 | +0.78 |
| 2 | 195.32 | 192.48 | 109.58 | 108.30 | +1.18 |
| 5 | 359.89 | 355.35 | 274.15 | 271.17 | +1.10 |
| 10 | 634.56 | 628.78 | 548.82 | 544.60 | +0.77 |
| 20 | 1185.44 | 1174.90 | 1099.70 | 1090.72 | +0.82 |

model_err_pct, the worst difference from 1 to 20 mA, is 1.18% at 2 mA (limit 2%). model_lin_pct, the largest deviation of the model's reading from its best line over 0.5 to 20 mA in 0.5 mA steps, is 2.24% against the stretch limit of 1.5%. In the same CI run its linearity read 0.51% at slow and 0.01% at fast, where the model is not compared with the transistors. At typical the held-error fit now bends more (-5.36 mV at 1.5 V against -3.43 mV in the CI run of 8cf5a02), since the peak detector's new series resistor holds the top of the range a little lower. In the CI run of b070543, whose held-error fit still took in the 25 mA peak, model_lin_pct read 0.66% at typical and 51% at slow: at slow the peak detector holds that peak 95 mV low near the top of its range, and the fit bent over the whole range. The bench took 314 s at typical in the CI run of 3579811, with the channel run beside the block runs, and 317 s at slow with the block runs alone.

## Records

`make model CORNER=typ` runs the bench, prints the parameters and the table above, and writes two records from the model into build/model: transfer_typ.csv, a 100-point transfer curve from 0.1 to 35 mA (charge, SH's peak, HOLD, ToT, reading, and whether the pulse triggers), and noise_spread_typ.csv, the ToT's rms spread from noise at 0.2, 1 and 20 mA. `Channel(parameters).sh(current, time)` gives SH(t) for plots.
