# Records

The tables below are build/records/records.md as `make records MODEL_RUN=FOLDER` wrote it, copied below this list without its title. FOLDER was the model bench's tt folder of `.ci/run` on a fresh clone of commit ba5a937, so the model's parameters come from the extracted core. Failed points are kept as the script printed them.

- The transistors hold -88 dBc at 20 kHz and -81 dBc at 50 kHz, and fall apart above the thd row's 100 kHz: -32 dBc at 200 kHz and -10 dBc at 500 kHz. In a transient of the schematic at tt and 200 kHz, the loop's residual current outgrows the follower's standing current of about 2 uA, so the follower, which can only source, carries under 50 nA for 23% of each period and x leaves VIN by up to 46 mV.
- The model agrees within 1.3 dB at 100 kHz and is 3.6 to 4.2 dB pessimistic at 20 and 50 kHz. It has no follower cut-off, so it stops converging near 200 kHz and fails at every point above it.
- The static deviation from a straight line is 1.4 to 1.6 nA at the three output levels in the model, 0.003% of full scale.
- The model's noise is the output noise of the core with g held, referred to VIN. Above the loop's crossover (about 1 MHz) the noise of g and of the OTA no longer cancels, which the model leaves out.


Made by `make records` from the model bench's run folder build/signoff/vic/spec/model/tt: the model built from its parameter file, and the thd bench's deck at four more frequencies on the same netlist.

## THD against frequency

500 mV peak about 0.6 V, IOUT at 1.6 V. The model fails where the gate leaves its mirror table or the harmonic balance does not converge; it has no follower cut-off, which a large loop error at high frequency brings.

| Frequency (kHz) | Model (dBc) | Transistors, extracted (dBc) |
|---|---|---|
| 10.0 | -87.52 |  |
| 14.7 | -85.72 |  |
| 20.0 | -83.86 | -88.02 |
| 21.5 | -83.37 |  |
| 31.6 | -80.66 |  |
| 46.4 | -77.63 |  |
| 50.0 | -76.98 | -80.56 |
| 68.1 | -73.81 |  |
| 100.0 | -68.38 |  |
| 146.8 | -61.78 |  |
| 200.0 | failed: gate voltage 2.146 to 2.611 V leaves the mirror table (2.218 to 2.818 V) | -31.51 |
| 215.4 | failed: gate voltage 2.058 to 2.633 V leaves the mirror table (2.218 to 2.818 V) |  |
| 316.2 | failed: gate voltage 2.194 to 2.469 V leaves the mirror table (2.218 to 2.818 V) |  |
| 464.2 | failed: gate voltage 2.353 to 4.078 V leaves the mirror table (2.218 to 2.818 V) |  |
| 500.0 | failed: the loop's harmonic balance did not converge in 20 steps (largest error 4.02e-11 uA) | -10.35 |
| 681.3 | failed: the loop's harmonic balance did not converge in 20 steps (largest error 3.14e-09 uA) |  |
| 1000.0 | failed: the loop's harmonic balance did not converge in 20 steps (largest error 21.4 uA) |  |

## THD against amplitude

100 kHz about 0.6 V, IOUT at 1.6 V, model.

| Peak (mV) | Model (dBc) |
|---|---|
| 50 | -93.60 |
| 100 | -87.33 |
| 150 | -83.61 |
| 200 | -80.96 |
| 250 | -78.89 |
| 300 | -76.72 |
| 350 | -74.21 |
| 400 | -71.96 |
| 450 | -70.06 |
| 500 | -68.38 |

## Linearity

Static IOUT less its best straight line, model, VIN 0.1 to 1.1 V in 10 mV steps.

| IOUT at (V) | Largest deviation (nA) |
|---|---|
| 0.8 | 1.56 |
| 1.6 | 1.51 |
| 2.5 | 1.37 |

## Noise

Input-referred, VIN 0.6 V, model.

| Frequency (Hz) | Model (nV/rtHz) |
|---|---|
| 100 | 422.35 |
| 1e+03 | 137.23 |
| 1e+04 | 75.50 |
| 1e+05 | 67.74 |
| 1e+06 | 67.69 |
| 1e+07 | 59.22 |
