# Artivo datasheet

Artivo is a voltage-to-current converter macro for the current-monitor output of a power-management chip, on IHP SG13G2 with the 3.3 V sg13_hv devices. It sources VIN/R into an output node held between 0.8 and 2.5 V, with R a 20 kOhm rppd resistor inside the macro, so 0.1 to 1.1 V at VIN gives 5 to 55 uA. The core is a current-feedback OTA: a CCII- forces VIN onto the resistor, a folded-cascode OTA drives the supply PMOS until the conveyor's buffer carries only its bias, and a cascoded PMOS mirror copies the supply current to the output together with the buffer's remaining current. A beta-multiplier bias cell with start-up and power-down completes the macro.

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD | 3.0 to 3.6 V | supply |
| VSS | 0 V | ground and substrate |
| RGND | 0 V | return of the conversion resistor, joined to VSS at the macro's edge |
| VIN | 0.1 to 1.1 V | input, no DC current |
| IOUT | 0.8 to 2.5 V | sources VIN/R into a held node with up to 5 pF |
| PD | 0 or VDD | high powers the macro down |

IOUT may be held only while VDD is up. With VDD at 0 V a held IOUT forward-biases the output PMOS drains into VDD.

## Operating range

| Quantity | Range |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |
| Input | 0.1 to 1.1 V |
| Output node | 0.8 to 2.5 V, up to 5 pF |
| Output current | 5 to 55 uA |

## Characteristics

Unless a row says otherwise, each figure is the worst over the corners of `signoff run signoff/vic.toml` in CI: tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C, wcs passives), slow_cold (ss, 3.0 V, -40 C, wcs) and fast (ff, 3.6 V, 125 C, bcs). The core (vic_ccii, vic_ota, vic_rconv, vic_mirror and Cg) is drawn and simulated as extracted, and vic_bias is simulated as a schematic beside it. signoff's own table labels these runs "on the schematic" because one of the two cells is.

The runs are those of `.ci/run` on a fresh clone of commit df77699 (build/signoff/vic/spec/values.csv, and the benches' logs in the same folder for the model's own figures and the rest current below range). Source gives what was simulated: "extracted" is the drawn core with vic_bias as a schematic, "model" the Python model.

| Row | Limit | Worst | Corner and condition | Source |
|---|---|---|---|---|
| func_tt, error of full scale after a PD release | 2 % | 0.0068 % | tt | extracted |
| func, the same at every corner | 2 % | 0.049 % | fast | extracted |
| gm, slope over 0.1 to 1.1 V against 1/R | 1 % | 0.143 % | fast, IOUT at 2.5 V | extracted |
| gm_mc, every one of 30 mismatch samples | 1 % | 0.329 % | fast, IOUT at 2.5 V, sample 14 | extracted |
| offset, mean and 3 sigma of 30 samples (reported, not gating) | none | -128 to 145 nA | fast, IOUT at 0.8 V (145 nA), and tt, IOUT at 2.5 V (-128 nA) | extracted |
| thd, 100 kHz, 500 mV peak about 0.6 V, IOUT at 1.6 V | -60 dBc | -62.7 dBc | slow | extracted |
| thd_stretch | -70 dBc | -62.7 dBc, missed | slow | extracted |
| noise at 10 kHz, VIN 0.6 V | 80 nV/rtHz | 75.2 nV/rtHz | tt | extracted |
| noise_stretch | 45 nV/rtHz | 75.2 nV/rtHz, missed | tt | extracted |
| pm, main loop, Tian's method at the OTA output | 55 deg | 58.0 deg | fast, VIN 1.1 V, IOUT at 2.5 V | extracted |
| buffer_pm, follower loop | 55 deg | 67.8 deg | fast, VIN 0.1 V, IOUT at 0.8 V | extracted |
| startup, bias cell after a supply ramp | 5 us | 1.02 us | slow_cold | extracted |
| wake, to 1% after PD falls, VIN 1.0 V | 5 us | 2.50 us | slow | extracted |
| idd at VIN 0.6 V | 0.5 mA | 0.297 mA | tt | extracted |
| ipd | 1 uA | 0.030 uA | fast | extracted |
| model_thd, model against transistors | 3 dB | 1.235 dB | fast | model and extracted |

Our own aims are rows of the same configuration:

| Row | Aim | Worst | Corner and condition | Source |
|---|---|---|---|---|
| wake_peak, IOUT peak over final after PD falls, VIN 1.0 V | 1.2 | 1.24, missed | tt | extracted |
| wake_peak_bottom, the same at VIN 0.1 V | 1.2 | 2.09, missed | fast | extracted |
| wake_glitch, reversed IOUT from 10 ns after PD falls, VIN 1.0 V | 1 nA | 281 nA, missed | tt | extracted |
| wake_glitch_bottom, the same at VIN 0.1 V | 1 nA | 440 nA, missed | tt | extracted |
| wake_recovery_bottom, to 1% after PD falls, VIN 0.1 V | 5 us | 2.74 us | slow | extracted |
| pulse_peak, IOUT peak over final after a 50 ns PD pulse, VIN 0.6 V, IOUT at 1.6 V | 1.2 | 1.41, missed | slow_cold | extracted |
| pulse_glitch, reversed IOUT from 10 ns after the pulse ends | 1 nA | 100 nA, missed | slow_cold | extracted |
| pulse_recovery, to 1% after the pulse | 5 us | 2.81 us | slow_cold | extracted |
| startup_iout, to 1% after a 1 us supply ramp | 5 us | 3.40 us | slow_cold | extracted |
| startup_peak, after the same ramp | 1.2 | 1.97, missed | slow_cold, VIN 0.1 V | extracted |
| below_reversal, 15 to 20 us after VIN steps to 0 V | 1 nA | 0 nA | every corner, IOUT at 0.8 and 2.5 V | extracted |
| below_glitch, any instant of a step 0.1 to 0 to 0.1 V | 1 nA | 0 nA | every corner, IOUT at 0.8 and 2.5 V | extracted |
| below_peak, IOUT peak over final after VIN returns to 0.1 V | 1.2 | 1.35, missed | fast, IOUT at 0.8 V | extracted |
| below_recovery, to 1% after VIN returns to 0.1 V | 5 us | 4.03 us | slow, IOUT at 0.8 V | extracted |
| loop_gm, main loop gain margin | 10 dB | 15.3 dB | slow_cold, VIN 1.1 V, IOUT at 0.8 V | extracted |
| buffer_gm, follower loop gain margin | 10 dB | 11.2 dB | slow_cold, VIN 0.1 V, IOUT at 2.5 V | extracted |

## Model against transistors

The Python model (the model notes give its equations) is built at each corner from block runs of the same extracted netlist, in the model bench of the same sign-off run. The transistor figures in this table come from the thd, gm, noise and wake benches of that run.

| Corner | THD, model | THD, transistors | Difference | Gain error, model | gm row, worst of three outputs | Noise at 10 kHz, model | Wake-up, model | wake row |
|---|---|---|---|---|---|---|---|---|
| tt | -68.4 dBc | -69.0 dBc | 0.601 dB | 0.024 % | 0.012 % | 75.3 nV/rtHz | 2.40 us | 2.05 us |
| slow | -63.4 dBc | -62.7 dBc | 0.679 dB | -0.022 % | 0.071 % | 89.2 nV/rtHz | 2.85 us | 2.50 us |
| slow_cold | -67.1 dBc | -67.3 dBc | 0.113 dB | 0.022 % | 0.010 % | 70.9 nV/rtHz | 2.39 us | 2.40 us |
| fast | -67.6 dBc | -66.3 dBc | 1.235 dB | -0.048 % | 0.143 % | 83.7 nV/rtHz | 2.40 us | 1.80 us |

The noise row is held at tt alone (75.2 nV/rtHz from the noise bench). The model's gain error is static and takes the follower at its operating current, so it misses the follower copy's drain-voltage error at IOUT, which sets the gm row at fast with IOUT at 2.5 V. The model's wake-up adds the bias start-up, a slew of g at the OTA's full current and a one-pole settling at the loop's crossover. It ignores the follower's current limit and the pull-down during the slew, and lands within 0.6 us of the wake row.

## Curves

Every plot is drawn by `make plots` (artivo/plots.py) from the run folders that the sign-off leaves in build/signoff/vic and, for the model's curve, from build/records of `make records`. Each plot names its run folder in its footer. The error, harmonics, noise, loop and wake plots come from the run of the tables above (`.ci/run` on commit df77699). The plot of THD against frequency comes from `make records` on commit ba5a937 (records notes), an earlier circuit without the conveyor's faster gain stage and the window clamp's change, and has not been redrawn on the shipped one, so its transistor point at 100 kHz differs from the thd row above.

![Error of IOUT against VIN/R at the three output levels and four corners](error_vs_vin.png)

![Harmonics of IOUT at 100 kHz](thd_spectrum.png)

![THD against frequency, model and transistors](thd_frequency.png)

![Input-referred noise density](noise_spectrum.png)

![Gain and phase of the main and follower loops](loop_gain.png)

![IOUT after PD falls](wake.png)

![Layout of the drawn core](vic_core.png)

## Area and power

- The drawn core is 743.66 um by 170.60 um, 126,868 um2 (vic_core.area_um2 from `signoff run signoff/vic_core.toml` in the same CI run, and the bounding box of its GDS). The bias cell is not drawn yet. Its wires to the core are estimated loads in the schematic.
- Supply current is 0.297 mA at VIN 0.6 V and tt, including the 30 uA that IOUT sources, or 0.98 mW at 3.3 V (supply bench).
- Power-down current is 0.030 uA at fast, 125 C (pd bench), where the specification sets the power-down row. The pd bench solves the operating point with PD high, which at 125 C is the settled state, and does not enter power-down from operation. PD high cuts every branch once fl, the level of the conveyor's clamp on the follower's gate, has discharged. fl floats in power-down, so xmlc keeps conducting after PD rises, for microseconds at 125 C and for milliseconds below room temperature, when the supply current fails the 1 uA of the power-down row (transients of the extracted core outside the project's benches, design notes).

## Known limits

The figures here are those of the tables above (extracted, `.ci/run` on commit df77699) unless a sentence names another run.

- THD is met with 2.7 dB to spare at slow, but the stretch goal of -70 dBc is missed at every corner (-69.0 dBc at tt). Transients of the schematic at the four corners, with ammeters in a scratch copy of the cells of an earlier circuit (before the conveyor's faster gain stage), traced the harmonics to the lag of the follower copy, which lets the loop's residual reach the output, and to the current drawn at x that the output does not see (capacitance, and at 125 C the pull-down's leakage less its copy).
- THD is a 100 kHz figure and worsens steeply above it, where the loop's residual current outgrows the follower's standing current and the follower, which can only source, cuts off for part of each period. The records notes give THD against frequency for the earlier circuit of commit ba5a937. `make records` has not been run on the shipped circuit.
- The noise stretch goal of 45 nV/rtHz is missed (75.2 nV/rtHz). MS, MO and the follower copies set it.
- The untrimmed output offset, the mean and 3 sigma of 30 samples, lies within -128 and 145 nA, mostly from the conveyor's input pair (design notes).
- After PD falls at VIN 1.0 V, IOUT overshoots its final value by up to 24% before settling within 2.50 us, which misses our aim of 20%. At VIN 0.1 V it peaks at up to 2.09 times its final value and settles within 2.74 us, when the conveyor's follower overshoots x as the bias starts. When the follower starts, IOUT reverses for a moment, by up to 281 nA at VIN 1.0 V and 440 nA at VIN 0.1 V, which misses our aim of no reversed output. After a 50 ns PD pulse IOUT peaks at up to 1.41 times its final value, reverses by up to 100 nA and settles within 2.81 us. After a 1 us supply ramp it settles within 3.40 us, but at slow_cold and VIN 0.1 V a short spike near the ramp's end reaches 1.97 times the final value, when the bias comes up and the conveyor's follower overshoots x. The design notes record the attempts on the peaks.
- With VIN below its range (0 V), the output rests at a small positive current, 0.12 uA (slow_cold) to 1.16 uA (fast, IOUT at 0.8 V), which the conveyor's follower keeps flowing into x (the below bench's average over the last 5 us at 0 V, read in its run logs). The output does not reverse at 0 V or on the steps into and out of it, and recovers within 4.03 us. When the mirror takes the current back from the follower after VIN's return, IOUT spikes to 1.29 to 1.35 times its final value, which misses our aim of 20%.
- The model has no follower cut-off and no tracking error of x, so it fails where the follower cuts off, above the thd row's 100 kHz at full amplitude (records notes).
- The bias cell is a schematic beside the drawn core.
