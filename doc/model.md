# Artivo model

The model (artivo/model.py) predicts the converter's gain error, distortion, noise and wake-up from block runs of the same netlists that the rows use, at the same corner. The model bench (benches/model.py, bench `model` of signoff/vic.toml) makes those runs on the extracted core and the schematic bias cell, writes the parameters to parameters.json in its run folder, builds the model from that file, and runs the thd bench's deck in the same command. It prints the model's THD and `thd_delta_db`, the magnitude of its difference from the transistors', which the row model_thd holds to 3 dB.

## Equations

With I(MSC) the current that the supply mirror delivers to x and I(F) the follower's share of the resistor current,

    I(F)  = VIN/R - I(MSC)
    IOUT  = M(Vg, Vx) + (k - T1(jw)) I(F) + Ie(Vx)

- M is the static copy of the mirror, the output current against the gate and x voltages, and k its slope at the operating point.
- T1 is the residual transfer of a current moved from MS to the follower. It holds the follower copy's ratio error and its lag, about 19 ns at tt (T1 of 0.0117j at 100 kHz in the table below, extracted).
- Ie is the part of the current drawn from x that does not come back at the output: capacitance, and the pull-down's leakage less its copy at IOUT. It is taken at 100 kHz as a conductance and a capacitance against VIN.

The loop sets Vg. The follower's excess over its operating current leaves Z as iz = I(F0) - I(F). At zz, the node of Cz, iz charges the node's admittance Yzz and feeds the static current of the window clamp. Z sits the series impedance Zs above zz, the OTA turns Z into its output current Gm Z, and the gate bus takes that current through its admittance Yg and the floor clamp's static current. These are solved by harmonic balance over nine harmonics, with Newton's method from the quasi-static gate.

| Parameter | Block run | Extracted, tt |
|---|---|---|
| M, I(MSC) against Vg and Vx, gate current | DC sweep of g with x forced, VIN 0.2 V above x, MS off at VDD for the zero, at IOUT 0.8, 1.6 and 2.5 V | MS 232 uA/V at VIN 0.6 V |
| T1, Gm, Zs, Yzz, Yg | AC current into g with the loop closed through an ammeter between GO and GM, VIN 0.6 V, Z and zz probed | Gm 9.17 uS, Zs 49.5 kOhm, Cz 13.7 pF, Yg 16.6 pF, T1 0.0117j at 100 kHz |
| Window clamp | DC current into x with g held, zz probed | |
| Ie | AC at VIN with the loop closed, VIN 0.1 to 1.1 V | |
| I(F0), R | operating points at VIN 0.1 to 1.1 V | 2.26 uA, 20.0 kOhm |
| OTA slew current | the mirror sweep, with the follower driven fully on | 6.4 uA |
| Noise | `.noise` of the core with g held, output current times R | |
| Bias start-up | vic_bias alone after PD falls, outputs within 2% | 1.11 us |

The extracted figures in the last column come from the parameter file of `signoff sim signoff/vic.toml model --corner tt`.

The noise of g and of the OTA reaches MS and MO alike and cancels in the output, so the model takes the output noise current of the core with g held, referred to VIN by R. The wake-up time is the bias start-up, then the OTA slewing g at its full current from where the floor clamp hands over to the gate at VIN 1.0 V, then the loop settling to 1% at its crossover as one pole.

## Agreement

The model bench in `.ci/run` on a fresh clone (commit df77699, extracted core) gave:

| Corner | Model THD | Transistors | Difference |
|---|---|---|---|
| tt | -68.4 dBc | -69.0 dBc | 0.601 dB |
| slow | -63.4 dBc | -62.7 dBc | 0.679 dB |
| slow_cold | -67.1 dBc | -67.3 dBc | 0.113 dB |
| fast | -67.6 dBc | -66.3 dBc | 1.235 dB |

On the schematic of an earlier circuit (the bench run outside CI with the schematic core, before the thd deck's step went to 10 ns, and before the below-range repairs of the design notes) the differences were 0.26 dB at tt, 2.0 dB at slow, 0.04 dB at slow_cold and 0.97 dB at fast. The datasheet sets the model's gain error, noise and wake-up beside the transistor rows.

The first version of the model had a linear Z network and missed the transistors by 3.5 dB at tt on the schematic, with its second harmonic 17 dB too high. A transient of the schematic at tt, with ammeters in a scratch copy of the cells, showed that Z carried four times the second harmonic that the follower's current gives through Rz and Cz. The lower window clamp leaks about 0.2 uA at zref and grows exponentially below it, and zz swings by about 0.14 V at 100 kHz, so the clamp takes part in every cycle. It supplies most of the gate's second-harmonic current, which the follower would otherwise carry. With the clamp's static curve in the loop the second harmonic agrees.

## The planted mirror fault

The circuit fault tests/faults/mirror_unit_on_wrong_side.patch moves one MO unit to the MS side in the schematic and in the layout script alike, so the copy is 7 units against 9. The gm row catches it in CI. The model bench run outside CI on a patched copy (`signoff sim signoff/vic.toml model --corner tt`, extracted core) reads a gain error of -21.5% against 0.023% without the fault, where the gm bench on the same copy reads 22.2%. THD falls to -41.3 dBc in the model and -44.6 dBc in the transistors.

## Limits

- The model ignores the conveyor's tracking error (x against VIN). In a thd transient of the schematic at tt, outside CI, x carries a second harmonic of -80 dBc, which partly cancels the x node's own.
- Ie is taken from small signals at 100 kHz. Its harmonics scale with the signal's slope, which holds for the capacitance and not for the pull-down's exponential leakage at 125 C.
- The gain error is static and takes the follower at its operating current. It omits the follower copy's drain-voltage error at IOUT, so it reads lower than the gm row.
- The wake-up time is a sum of three phases and ignores the pull-down and the follower's current limit during the slew.

## Long records

`make records` runs the model bench at tt on the extracted core and, from its parameter file, the model's THD against frequency (10 kHz to 1 MHz) and amplitude, its static linearity at the three output levels, and its noise spectrum from 100 Hz to 10 MHz, with the thd deck at four more frequencies on the same netlist beside the THD curve. It writes build/records/, and the last run is copied in the records notes.
