# Records

The tables below are build/records/records.md as `make records MODEL_RUN=FOLDER` wrote it, copied below this list without its title. FOLDER was the model bench's tt folder of `.ci/run` on a fresh clone of commit 329cc05, so the model's parameters come from the extracted core. Failed points are kept as the script printed them.

- The transistors hold -89 dBc at 20 kHz and -84 dBc at 50 kHz, and fall apart above the thd row's 100 kHz: -29 dBc at 200 kHz and -10 dBc at 500 kHz. In a transient of the schematic at tt and 200 kHz, the loop's residual current outgrows the follower's standing current of about 2 uA, so the follower, which can only source, is cut off for 28% of each period and x leaves VIN by up to 57 mV.
- The model agrees within 1.1 dB at 100 kHz and is 4 to 5 dB pessimistic at 20 and 50 kHz. It has no follower cut-off, so it stops converging near 200 kHz, and its point at 681 kHz is not to be trusted.
- The static deviation from a straight line is about 1.3 nA at every output level in the model, 0.002% of full scale.
- The model's noise is the output noise of the core with g held, referred to VIN. Above the loop's crossover (about 1 MHz) the noise of g and of the OTA no longer cancels, which the model leaves out.


Made by `make records` from the model bench's run folder /tmp/ci_clone/build/signoff/vic/spec/model/tt: the model built from its parameter file, and the thd bench's deck at four more frequencies on the same netlist.

## THD against frequency

500 mV peak about 0.6 V, IOUT at 1.6 V. The model fails where the gate leaves its mirror table or the harmonic balance does not converge; it has no follower cut-off, which a large loop error at high frequency brings.

| Frequency (kHz) | Model (dBc) | Transistors, extracted (dBc) |
|---|---|---|
| 10.0 | -88.15 |  |
| 14.7 | -86.61 |  |
| 20.0 | -84.96 | -89.25 |
| 21.5 | -84.51 |  |
| 31.6 | -81.99 |  |
| 46.4 | -79.08 |  |
| 50.0 | -78.45 | -83.69 |
| 68.1 | -75.23 |  |
| 100.0 | -69.38 |  |
| 146.8 | -62.16 |  |
| 200.0 | failed: the loop's harmonic balance did not converge in 20 steps (largest error 761 uA) | -29.47 |
| 215.4 | failed: gate voltage 1.862 to 2.637 V leaves the mirror table (2.218 to 2.818 V) |  |
| 316.2 | failed: gate voltage 2.374 to 3.285 V leaves the mirror table (2.218 to 2.818 V) |  |
| 464.2 | failed: gate voltage 2.360 to 2.857 V leaves the mirror table (2.218 to 2.818 V) |  |
| 500.0 | failed: the loop's harmonic balance did not converge in 20 steps (largest error 8.88e-09 uA) | -9.73 |
| 681.3 | -43.05 |  |
| 1000.0 | failed: gate voltage 2.526 to 2.864 V leaves the mirror table (2.218 to 2.818 V) |  |

## THD against amplitude

100 kHz about 0.6 V, IOUT at 1.6 V, model.

| Peak (mV) | Model (dBc) |
|---|---|
| 50 | -94.52 |
| 100 | -88.20 |
| 150 | -84.44 |
| 200 | -81.75 |
| 250 | -79.64 |
| 300 | -77.50 |
| 350 | -75.12 |
| 400 | -72.97 |
| 450 | -71.11 |
| 500 | -69.38 |

## Linearity

Static IOUT less its best straight line, model, VIN 0.1 to 1.1 V in 10 mV steps.

| IOUT at (V) | Largest deviation (nA) |
|---|---|
| 0.8 | 1.27 |
| 1.6 | 1.26 |
| 2.5 | 1.26 |

## Noise

Input-referred, VIN 0.6 V, model.

| Frequency (Hz) | Model (nV/rtHz) |
|---|---|
| 100 | 422.68 |
| 1e+03 | 137.33 |
| 1e+04 | 75.56 |
| 1e+05 | 67.80 |
| 1e+06 | 67.78 |
| 1e+07 | 60.00 |
