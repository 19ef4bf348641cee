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

The runs are those of `.ci/run` on commit ba5a937 (build/signoff/vic/spec/values.csv of a fresh clone). Source gives what was simulated: "extracted" is the drawn core with vic_bias as a schematic, "model" the Python model.

| Row | Limit | Worst | Corner and condition | Source |
|---|---|---|---|---|
| func_tt, error of full scale after a PD release | 2 % | 0.0069 % | tt | extracted |
| func, the same at every corner | 2 % | 0.038 % | fast | extracted |
| gm, slope over 0.1 to 1.1 V against 1/R | 1 % | 0.109 % | fast, IOUT at 2.5 V | extracted |
| gm_mc, every one of 30 mismatch samples | 1 % | 0.270 % | fast, IOUT at 2.5 V, sample 10 | extracted |
| offset, 3 sigma of 30 samples (reported, not gating) | none | 211 nA | fast, IOUT at 2.5 V | extracted |
| thd, 100 kHz, 500 mV peak about 0.6 V, IOUT at 1.6 V | -60 dBc | -63.5 dBc | slow | extracted |
| thd_stretch | -70 dBc | -63.5 dBc, missed | slow | extracted |
| noise at 10 kHz, VIN 0.6 V | 80 nV/rtHz | 75.5 nV/rtHz | tt | extracted |
| noise_stretch | 45 nV/rtHz | 75.5 nV/rtHz, missed | tt | extracted |
| pm, main loop, Tian's method at the OTA output | 55 deg | 57.0 deg | fast, VIN 1.1 V, IOUT at 2.5 V | extracted |
| buffer_pm, follower loop | 55 deg | 62.5 deg | fast, VIN 1.1 V, IOUT at 2.5 V | extracted |
| startup, bias cell after a supply ramp | 5 us | 1.04 us | slow_cold | extracted |
| wake, to 1% after PD falls, VIN 1.0 V | 5 us | 2.51 us | slow_cold | extracted |
| idd at VIN 0.6 V | 0.5 mA | 0.237 mA | tt | extracted |
| ipd | 1 uA | 0.027 uA | fast | extracted |
| model_thd, model against transistors | 3 dB | 1.23 dB | tt | model and extracted |

Our own aims for large signals are rows of the same configuration:

| Row | Aim | Worst | Corner and condition | Source |
|---|---|---|---|---|
| wake_peak, IOUT peak over final after PD falls | 1.2 | 1.26, missed | slow_cold | extracted |
| startup_iout, to 1% after a 1 us supply ramp | 5 us | 3.28 us | slow_cold | extracted |
| startup_peak, after the same ramp | 1.2 | 2.34, missed | slow_cold, VIN 0.1 V | extracted |
| below_reversal, 15 to 20 us after VIN steps to 0 V | 1 nA | 0 nA | every corner, IOUT at 0.8 and 2.5 V | extracted |
| below_glitch, any instant of a step 0.1 to 0 to 0.1 V | 1 nA | 0 nA | every corner, IOUT at 0.8 and 2.5 V | extracted |
| below_peak, IOUT peak over final after VIN returns to 0.1 V | 1.2 | 1.39, missed | fast, IOUT at 0.8 V | extracted |
| below_recovery, to 1% after VIN returns to 0.1 V | 5 us | 4.14 us | slow, IOUT at 0.8 V | extracted |

## Model against transistors

The Python model (the model notes give its equations) is built at each corner from block runs of the same extracted netlist, in the model bench of the same sign-off run. The transistor figures in this table come from the thd, gm, noise and wake benches of that run.

| Corner | THD, model | THD, transistors | Difference | Gain error, model | gm row, worst of three outputs | Noise at 10 kHz, model | Wake-up, model | wake row |
|---|---|---|---|---|---|---|---|---|
| tt | -68.4 dBc | -69.6 dBc | 1.23 dB | 0.023 % | 0.009 % | 75.5 nV/rtHz | 2.41 us | 2.04 us |
| slow | -64.5 dBc | -63.5 dBc | 0.99 dB | 0.010 % | 0.043 % | 89.0 nV/rtHz | 2.87 us | 2.34 us |
| slow_cold | -67.3 dBc | -67.8 dBc | 0.48 dB | 0.021 % | 0.010 % | 71.1 nV/rtHz | 2.41 us | 2.51 us |
| fast | -67.7 dBc | -67.3 dBc | 0.39 dB | -0.028 % | 0.109 % | 82.3 nV/rtHz | 2.41 us | 1.68 us |

The noise row is held at tt alone (75.5 nV/rtHz from the noise bench). The model's gain error is static and takes the follower at its operating current, so it misses the follower copy's drain-voltage error at IOUT, which sets the gm row at fast with IOUT at 2.5 V. The model's wake-up adds the bias start-up, a slew of g at the OTA's full current and a one-pole settling at the loop's crossover. It ignores the follower's current limit and the pull-down during the slew, and lands within 0.8 us of the wake row.

## Curves

Every plot is drawn by `make plots` (artivo/plots.py) from the run folders that the sign-off leaves in build/signoff/vic and, for the model's curve, from build/records of `make records`. Each plot names its run in its footer.

![Error of IOUT against VIN/R at the three output levels and four corners](error_vs_vin.png)

![Harmonics of IOUT at 100 kHz](thd_spectrum.png)

![THD against frequency, model and transistors](thd_frequency.png)

![Input-referred noise density](noise_spectrum.png)

![Gain and phase of the main and follower loops](loop_gain.png)

![IOUT after PD falls](wake.png)

![Layout of the drawn core](vic_core.png)

## Area and power

- The drawn core is 739.86 um by 171.80 um, 127,110 um2 (vic_core.area_um2 from `signoff run signoff/vic_core.toml`). The bias cell is not drawn yet. Its wires to the core are estimated loads in the schematic.
- Supply current is 0.237 mA at VIN 0.6 V and tt, including the 30 uA that IOUT sources, or 0.78 mW at 3.3 V (supply bench).
- Power-down current is 0.027 uA at fast, 125 C (pd bench).

## Known limits

The figures here are those of the tables above (extracted, `.ci/run` on commit ba5a937) unless a sentence names another run.

- THD is met with 3.5 dB to spare at slow, but the stretch goal of -70 dBc is missed at every corner (-69.6 dBc at tt). In transients of the schematic at the four corners, with ammeters in a scratch copy of the cells, the harmonics come from the lag of the follower copy, which lets the loop's residual reach the output, and from the current drawn at x that the output does not see (capacitance, and at 125 C the pull-down's leakage less its copy).
- THD is a 100 kHz figure. At tt, 500 mV peak, the extracted core gives -88 dBc at 20 kHz, -81 dBc at 50 kHz and -69.6 dBc at 100 kHz, but -32 dBc at 200 kHz and -10 dBc at 500 kHz (records notes, `make records`). In a transient of the schematic at tt and 200 kHz (-32 dBc), the loop's residual current outgrows the follower's standing current of about 2 uA, the follower, which can only source, carries under 50 nA for 23% of each period, and x leaves VIN by up to 46 mV.
- The noise stretch goal of 45 nV/rtHz is missed (75.5 nV/rtHz). MS, MO and the follower copies set it.
- The untrimmed output offset is up to 211 nA at 3 sigma, mostly from the conveyor's input pair.
- After PD falls, IOUT overshoots its final value by up to 26% before settling within 2.6 us, which misses our aim of 20%. After a 1 us supply ramp it settles within 3.3 us, but at slow_cold and VIN 0.1 V a spike of about 10 ns near the ramp's end reaches 2.3 times the final value, when the bias comes up and the conveyor's follower overshoots x. The design notes record the attempts on both peaks.
- With VIN below its range (0 V), the output rests at a small positive current, 0.1 to 0.7 uA in the below bench on a scratch copy of the schematic, which the conveyor's follower keeps flowing into x. The output does not reverse at 0 V or on the steps into and out of it, and recovers within 4.2 us. About 2 us after VIN's return, when the mirror takes the current back from the follower, IOUT spikes to 1.3 to 1.4 times its final value for about 30 ns, which misses our aim of 20%.
- The model has no follower cut-off and no tracking error of x. It fails above about 150 kHz at full amplitude, where the loop's residual is large (records notes).
- The bias cell is a schematic beside the drawn core.
