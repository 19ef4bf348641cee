# Crossings

The table below is build/crossings/table.md as `make crossings` wrote it on this landing, copied here unchanged. It runs every block bench and the macro's func, gm, loop, wake, startup, ramp and below benches of benches/blocks.toml on the schematic netlists (the drawn cells' estimated wire loads are gone, and the core's wiring is not in them) at the four crossings of the specification's ranges: ss at -40 C and at 125 C with bcs resistance and capacitance, ff at 3.0 V and 125 C, and ff at 3.6 V and -40 C. The rows repeat the specification's limits and our own aims; they gate nothing in CI.

Every limit of the specification holds at every crossing. Our own aims for the wake-up peak and the steady output below range are missed there as at the four corners, and stand on the pending list. The follower loop missed 55 deg at ff, -40 C (54.5 deg) on the first run of this table, before the Miller capacitor went from 0.77 to 0.94 pF; the run below is after it.

| Corner | Bench | Row | Result |
|---|---|---|---|
| ss_cold_bcs | bias | bias_start | met on the schematic: 1.03038 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | bias | bias_wake | met on the schematic: 0.197508 us (at most 1) at ss_cold_bcs |
| ss_cold_bcs | rconv | rconv_r | met on the schematic: 17.8799 kOhm (at least 17, at most 23.5) at ss_cold_bcs |
| ss_cold_bcs | mirror | mirror_ratio | met on the schematic: 0.00584102 % (at most 0.25) at ss_cold_bcs |
| ss_cold_bcs | ccii | ccii_track | met on the schematic: 0.0012409 mV (at most 0.1) at ss_cold_bcs |
| ss_cold_bcs | ota | ota_gm | met on the schematic: 9.93108 uS (at least 5.69, at most 11.99) at ss_cold_bcs |
| ss_cold_bcs | func | func | met on the schematic: 0.002194628 % (at most 2) at ss_cold_bcs |
| ss_cold_bcs | gm | gm | met on the schematic: 0.003252622 % (at most 1) at ss_cold_bcs vout=2.5; 3 values from 0.00068128 to 0.0032526 |
| ss_cold_bcs | loop | pm | met on the schematic: 60.86 deg (at least 55) at ss_cold_bcs vin=0.1 vout=2.5; 6 values from 60.86 to 62.168 |
| ss_cold_bcs | loop | buffer_pm | met on the schematic: 67.155 deg (at least 55) at ss_cold_bcs vin=0.1 vout=2.5; 6 values from 67.155 to 69.498 |
| ss_cold_bcs | wake | wake | met on the schematic: 2.224239 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | wake | wake_peak | missed on the schematic: 1.279849 (at most 1.2) at ss_cold_bcs |
| ss_cold_bcs | startup | startup | met on the schematic: 1.002588 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | ramp | startup_iout | met on the schematic: 3.046679 us (at most 5) at ss_cold_bcs |
| ss_cold_bcs | below | below_reversal | missed on the schematic: 3.825966 nA (at most 1) at ss_cold_bcs vout=2.5; 2 values from 0 to 3.826, 1 outside |
| ss_cold_bcs | below | below_recovery | met on the schematic: 2.01048 us (at most 5) at ss_cold_bcs vout=0.8; 2 values from 2 to 2.0105 |
| ss_hot_bcs | bias | bias_start | met on the schematic: 1.06106 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | bias | bias_wake | met on the schematic: 0.270439 us (at most 1) at ss_hot_bcs |
| ss_hot_bcs | rconv | rconv_r | met on the schematic: 18.3703 kOhm (at least 17, at most 23.5) at ss_hot_bcs |
| ss_hot_bcs | mirror | mirror_ratio | met on the schematic: 0.0448417 % (at most 0.25) at ss_hot_bcs |
| ss_hot_bcs | ccii | ccii_track | met on the schematic: 0.00262003 mV (at most 0.1) at ss_hot_bcs |
| ss_hot_bcs | ota | ota_gm | met on the schematic: 8.90436 uS (at least 5.69, at most 11.99) at ss_hot_bcs |
| ss_hot_bcs | func | func | met on the schematic: 0.01802641 % (at most 2) at ss_hot_bcs |
| ss_hot_bcs | gm | gm | met on the schematic: 0.05533073 % (at most 1) at ss_hot_bcs vout=2.5; 3 values from 0.0048048 to 0.055331 |
| ss_hot_bcs | loop | pm | met on the schematic: 60.621 deg (at least 55) at ss_hot_bcs vin=0.6 vout=2.5; 6 values from 60.621 to 62.203 |
| ss_hot_bcs | loop | buffer_pm | met on the schematic: 73.154 deg (at least 55) at ss_hot_bcs vin=0.1 vout=0.8; 6 values from 73.154 to 75.446 |
| ss_hot_bcs | wake | wake | met on the schematic: 2.003057 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | wake | wake_peak | met on the schematic: 1.183792 (at most 1.2) at ss_hot_bcs |
| ss_hot_bcs | startup | startup | met on the schematic: 1.01338 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | ramp | startup_iout | met on the schematic: 2.902052 us (at most 5) at ss_hot_bcs |
| ss_hot_bcs | below | below_reversal | missed on the schematic: 225.6336 nA (at most 1) at ss_hot_bcs vout=2.5; 2 values from 0 to 225.63, 1 outside |
| ss_hot_bcs | below | below_recovery | met on the schematic: 2.61738 us (at most 5) at ss_hot_bcs vout=2.5; 2 values from 2.6143 to 2.6174 |
| ff_3v0_hot | bias | bias_start | met on the schematic: 0.957256 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | bias | bias_wake | met on the schematic: 0.244311 us (at most 1) at ff_3v0_hot |
| ff_3v0_hot | rconv | rconv_r | met on the schematic: 18.3703 kOhm (at least 17, at most 23.5) at ff_3v0_hot |
| ff_3v0_hot | mirror | mirror_ratio | met on the schematic: 0.0570369 % (at most 0.25) at ff_3v0_hot |
| ff_3v0_hot | ccii | ccii_track | met on the schematic: 0.00389999 mV (at most 0.1) at ff_3v0_hot |
| ff_3v0_hot | ota | ota_gm | met on the schematic: 9.37514 uS (at least 5.69, at most 11.99) at ff_3v0_hot |
| ff_3v0_hot | func | func | met on the schematic: 0.04131436 % (at most 2) at ff_3v0_hot |
| ff_3v0_hot | gm | gm | met on the schematic: 0.1031238 % (at most 1) at ff_3v0_hot vout=2.5; 3 values from 0.011795 to 0.10312 |
| ff_3v0_hot | loop | pm | met on the schematic: 60.478 deg (at least 55) at ff_3v0_hot vin=0.1 vout=2.5; 6 values from 60.478 to 61.095 |
| ff_3v0_hot | loop | buffer_pm | met on the schematic: 72.072 deg (at least 55) at ff_3v0_hot vin=0.1 vout=2.5; 6 values from 72.072 to 73.818 |
| ff_3v0_hot | wake | wake | met on the schematic: 1.970273 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | wake | wake_peak | met on the schematic: 1.181464 (at most 1.2) at ff_3v0_hot |
| ff_3v0_hot | startup | startup | met on the schematic: 0.9419824 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | ramp | startup_iout | met on the schematic: 2.68309 us (at most 5) at ff_3v0_hot |
| ff_3v0_hot | below | below_reversal | missed on the schematic: 457.5235 nA (at most 1) at ff_3v0_hot vout=2.5; 2 values from 0 to 457.52, 1 outside |
| ff_3v0_hot | below | below_recovery | met on the schematic: 2.93418 us (at most 5) at ff_3v0_hot vout=0.8; 2 values from 2.8943 to 2.9342 |
| ff_cold | bias | bias_start | met on the schematic: 1.05806 us (at most 5) at ff_cold |
| ff_cold | bias | bias_wake | met on the schematic: 0.146933 us (at most 1) at ff_cold |
| ff_cold | rconv | rconv_r | met on the schematic: 17.8799 kOhm (at least 17, at most 23.5) at ff_cold |
| ff_cold | mirror | mirror_ratio | met on the schematic: 0.0169941 % (at most 0.25) at ff_cold |
| ff_cold | ccii | ccii_track | met on the schematic: 0.00175185 mV (at most 0.1) at ff_cold |
| ff_cold | ota | ota_gm | met on the schematic: 10.5746 uS (at least 5.69, at most 11.99) at ff_cold |
| ff_cold | func | func | met on the schematic: 0.008264031 % (at most 2) at ff_cold |
| ff_cold | gm | gm | met on the schematic: 0.007244657 % (at most 1) at ff_cold vout=0.8; 3 values from 0.0028465 to 0.0072447 |
| ff_cold | loop | pm | met on the schematic: 61.074 deg (at least 55) at ff_cold vin=0.1 vout=2.5; 6 values from 61.074 to 62.039 |
| ff_cold | loop | buffer_pm | met on the schematic: 65.189 deg (at least 55) at ff_cold vin=0.1 vout=2.5; 6 values from 65.189 to 66.907 |
| ff_cold | wake | wake | met on the schematic: 1.909567 us (at most 5) at ff_cold |
| ff_cold | wake | wake_peak | missed on the schematic: 1.282607 (at most 1.2) at ff_cold |
| ff_cold | startup | startup | met on the schematic: 0.8184259 us (at most 5) at ff_cold |
| ff_cold | ramp | startup_iout | met on the schematic: 2.56369 us (at most 5) at ff_cold |
| ff_cold | below | below_reversal | met on the schematic: 0 nA (at most 1) at ff_cold vout=0.8; 2 values from 0 to 0 |
| ff_cold | below | below_recovery | met on the schematic: 1.96728 us (at most 5) at ff_cold vout=0.8; 2 values from 1.9637 to 1.9673 |

Commands, one a corner and bench:

    signoff sim benches/blocks.toml BENCH --corner CORNER
