# Crossings

The table below is build/crossings/table.md as `make crossings` wrote it on this landing, copied here unchanged. It runs every block bench and the macro's func, gm, loop, wake, startup, ramp and below benches of benches/blocks.toml on the schematic netlists (the drawn cells' estimated wire loads are gone, and the core's wiring is not in them) at the four crossings of the specification's ranges: ss at -40 C and at 125 C with bcs resistance and capacitance, ff at 3.0 V and 125 C, and ff at 3.6 V and -40 C. The rows repeat the specification's limits and our own aims; they gate nothing in CI.

Every limit of the specification holds at every crossing, and so do our own aims for the output below range. Our aims for the peaks after PD and after a supply ramp are missed at some crossings, as at the four corners, and stand on the pending list. The follower loop missed 55 deg at ff, -40 C (54.5 deg) on the first run of this table, before the Miller capacitor went from 0.77 to 0.94 pF. The run below is of the circuit with the below-range repairs and the 500 um output cascodes of the design notes.

| Corner | Bench | Row | Result |
|---|---|---|---|
| ss_cold_bcs | bias | bias_start | met on the schematic: 1.03038 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | bias | bias_wake | met on the schematic: 0.197508 us (at most 1) at ss_cold_bcs |
| ss_cold_bcs | rconv | rconv_r | met on the schematic: 17.8799 kOhm (at least 17, at most 23.5) at ss_cold_bcs |
| ss_cold_bcs | mirror | mirror_ratio | met on the schematic: 0.012285 % (at most 0.25) at ss_cold_bcs |
| ss_cold_bcs | ccii | ccii_track | met on the schematic: 0.00132176 mV (at most 0.1) at ss_cold_bcs |
| ss_cold_bcs | ota | ota_gm | met on the schematic: 9.93108 uS (at least 5.69, at most 11.99) at ss_cold_bcs |
| ss_cold_bcs | func | func | met on the schematic: 0.00212961 % (at most 2) at ss_cold_bcs |
| ss_cold_bcs | gm | gm | met on the schematic: 0.009493294 % (at most 1) at ss_cold_bcs vout=2.5; 3 values from 0.0016179 to 0.0094933 |
| ss_cold_bcs | loop | pm | met on the schematic: 61.015 deg (at least 55) at ss_cold_bcs vin=0.1 vout=2.5; 6 values from 61.015 to 61.961 |
| ss_cold_bcs | loop | buffer_pm | met on the schematic: 66.7 deg (at least 55) at ss_cold_bcs vin=0.1 vout=2.5; 6 values from 66.7 to 67.861 |
| ss_cold_bcs | wake | wake | met on the schematic: 1.911449 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | wake | wake_peak | missed on the schematic: 1.223359 (at most 1.2) at ss_cold_bcs |
| ss_cold_bcs | startup | startup | met on the schematic: 1.002617 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | ramp | startup_iout | met on the schematic: 2.74314 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | ramp | startup_peak | missed on the schematic: 1.238587 (at most 1.2) at ss_cold_bcs |
| ss_cold_bcs | below | below_reversal | met on the schematic: 0 nA (at most 1) at ss_cold_bcs vout=0.8; 2 values from 0 to 0 |
| ss_cold_bcs | below | below_glitch | met on the schematic: 0 nA (at most 1) at ss_cold_bcs vout=0.8; 2 values from 0 to 0 |
| ss_cold_bcs | below | below_peak | met on the schematic: 1.137398 (at most 1.2) at ss_cold_bcs vout=0.8; 2 values from 1.1293 to 1.1374 |
| ss_cold_bcs | below | below_recovery | met on the schematic: 2.22773 us (at most 5) at ss_cold_bcs vout=2.5; 2 values from 2.2244 to 2.2277 |
| ss_hot_bcs | bias | bias_start | met on the schematic: 1.06106 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | bias | bias_wake | met on the schematic: 0.270439 us (at most 1) at ss_hot_bcs |
| ss_hot_bcs | rconv | rconv_r | met on the schematic: 18.3703 kOhm (at least 17, at most 23.5) at ss_hot_bcs |
| ss_hot_bcs | mirror | mirror_ratio | met on the schematic: 0.0294088 % (at most 0.25) at ss_hot_bcs |
| ss_hot_bcs | ccii | ccii_track | met on the schematic: 0.00353386 mV (at most 0.1) at ss_hot_bcs |
| ss_hot_bcs | ota | ota_gm | met on the schematic: 8.90436 uS (at least 5.69, at most 11.99) at ss_hot_bcs |
| ss_hot_bcs | func | func | met on the schematic: 0.01857752 % (at most 2) at ss_hot_bcs |
| ss_hot_bcs | gm | gm | met on the schematic: 0.06602505 % (at most 1) at ss_hot_bcs vout=2.5; 3 values from 0.0056605 to 0.066025 |
| ss_hot_bcs | loop | pm | met on the schematic: 60.432 deg (at least 55) at ss_hot_bcs vin=0.6 vout=2.5; 6 values from 60.432 to 62.495 |
| ss_hot_bcs | loop | buffer_pm | met on the schematic: 75.644 deg (at least 55) at ss_hot_bcs vin=1.1 vout=2.5; 6 values from 75.644 to 77.319 |
| ss_hot_bcs | wake | wake | met on the schematic: 1.892562 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | wake | wake_peak | met on the schematic: 1.176636 (at most 1.2) at ss_hot_bcs |
| ss_hot_bcs | startup | startup | met on the schematic: 1.01333 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | ramp | startup_iout | met on the schematic: 2.708247 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | ramp | startup_peak | missed on the schematic: 1.201406 (at most 1.2) at ss_hot_bcs |
| ss_hot_bcs | below | below_reversal | met on the schematic: 0 nA (at most 1) at ss_hot_bcs vout=0.8; 2 values from 0 to 0 |
| ss_hot_bcs | below | below_glitch | met on the schematic: 0 nA (at most 1) at ss_hot_bcs vout=0.8; 2 values from 0 to 0 |
| ss_hot_bcs | below | below_peak | met on the schematic: 1.188865 (at most 1.2) at ss_hot_bcs vout=0.8; 2 values from 1.1828 to 1.1889 |
| ss_hot_bcs | below | below_recovery | met on the schematic: 3.20716 us (at most 5) at ss_hot_bcs vout=0.8; 2 values from 3.1935 to 3.2072 |
| ff_3v0_hot | bias | bias_start | met on the schematic: 0.957256 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | bias | bias_wake | met on the schematic: 0.244311 us (at most 1) at ff_3v0_hot |
| ff_3v0_hot | rconv | rconv_r | met on the schematic: 18.3703 kOhm (at least 17, at most 23.5) at ff_3v0_hot |
| ff_3v0_hot | mirror | mirror_ratio | met on the schematic: 0.0346853 % (at most 0.25) at ff_3v0_hot |
| ff_3v0_hot | ccii | ccii_track | met on the schematic: 0.00507868 mV (at most 0.1) at ff_3v0_hot |
| ff_3v0_hot | ota | ota_gm | met on the schematic: 9.37514 uS (at least 5.69, at most 11.99) at ff_3v0_hot |
| ff_3v0_hot | func | func | met on the schematic: 0.04127315 % (at most 2) at ff_3v0_hot |
| ff_3v0_hot | gm | gm | met on the schematic: 0.115238 % (at most 1) at ff_3v0_hot vout=2.5; 3 values from 0.014708 to 0.11524 |
| ff_3v0_hot | loop | pm | met on the schematic: 60.578 deg (at least 55) at ff_3v0_hot vin=0.6 vout=2.5; 6 values from 60.578 to 60.775 |
| ff_3v0_hot | loop | buffer_pm | met on the schematic: 73.326 deg (at least 55) at ff_3v0_hot vin=1.1 vout=2.5; 6 values from 73.326 to 76.54 |
| ff_3v0_hot | wake | wake | met on the schematic: 1.857565 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | wake | wake_peak | met on the schematic: 1.176533 (at most 1.2) at ff_3v0_hot |
| ff_3v0_hot | startup | startup | met on the schematic: 0.9421369 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | ramp | startup_iout | met on the schematic: 2.603326 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | ramp | startup_peak | met on the schematic: 1.181761 (at most 1.2) at ff_3v0_hot |
| ff_3v0_hot | below | below_reversal | met on the schematic: 0 nA (at most 1) at ff_3v0_hot vout=0.8; 2 values from 0 to 0 |
| ff_3v0_hot | below | below_glitch | met on the schematic: 0 nA (at most 1) at ff_3v0_hot vout=0.8; 2 values from 0 to 0 |
| ff_3v0_hot | below | below_peak | met on the schematic: 1.180325 (at most 1.2) at ff_3v0_hot vout=0.8; 2 values from 1.1733 to 1.1803 |
| ff_3v0_hot | below | below_recovery | met on the schematic: 3.14548 us (at most 5) at ff_3v0_hot vout=0.8; 2 values from 3.1421 to 3.1455 |
| ff_cold | bias | bias_start | met on the schematic: 1.05806 us (at most 5) at ff_cold |
| ff_cold | bias | bias_wake | met on the schematic: 0.146933 us (at most 1) at ff_cold |
| ff_cold | rconv | rconv_r | met on the schematic: 17.8799 kOhm (at least 17, at most 23.5) at ff_cold |
| ff_cold | mirror | mirror_ratio | met on the schematic: 0.0190806 % (at most 0.25) at ff_cold |
| ff_cold | ccii | ccii_track | met on the schematic: 0.00210926 mV (at most 0.1) at ff_cold |
| ff_cold | ota | ota_gm | met on the schematic: 10.5746 uS (at least 5.69, at most 11.99) at ff_cold |
| ff_cold | func | func | met on the schematic: 0.008564738 % (at most 2) at ff_cold |
| ff_cold | gm | gm | met on the schematic: 0.008405366 % (at most 1) at ff_cold vout=0.8; 3 values from 6.2212e-05 to 0.0084054 |
| ff_cold | loop | pm | met on the schematic: 61.224 deg (at least 55) at ff_cold vin=0.1 vout=2.5; 6 values from 61.224 to 61.981 |
| ff_cold | loop | buffer_pm | met on the schematic: 63.265 deg (at least 55) at ff_cold vin=1.1 vout=2.5; 6 values from 63.265 to 67.248 |
| ff_cold | wake | wake | met on the schematic: 1.740038 us (at most 5) at ff_cold |
| ff_cold | wake | wake_peak | missed on the schematic: 1.283656 (at most 1.2) at ff_cold |
| ff_cold | startup | startup | met on the schematic: 0.8185197 us (at most 5) at ff_cold |
| ff_cold | ramp | startup_iout | met on the schematic: 2.442425 us (at most 5) at ff_cold |
| ff_cold | ramp | startup_peak | missed on the schematic: 1.291523 (at most 1.2) at ff_cold |
| ff_cold | below | below_reversal | met on the schematic: 0 nA (at most 1) at ff_cold vout=0.8; 2 values from 0 to 0 |
| ff_cold | below | below_glitch | met on the schematic: 0 nA (at most 1) at ff_cold vout=0.8; 2 values from 0 to 0 |
| ff_cold | below | below_peak | met on the schematic: 1.154815 (at most 1.2) at ff_cold vout=0.8; 2 values from 1.1476 to 1.1548 |
| ff_cold | below | below_recovery | met on the schematic: 2.19517 us (at most 5) at ff_cold vout=2.5; 2 values from 2.1911 to 2.1952 |

Commands, one a corner and bench:

    signoff sim benches/blocks.toml BENCH --corner CORNER
