* pulse: a 50 ns PD pulse with VIN at 0.6 V and IOUT at 1.6 V, output within 1% of final
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

vdd vdd 0 pwl(0 0 1u {vdd})
vin vinsrc 0 0.6
rin vinsrc vin 1k
vpd pdsrc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0 20u 0 20.01u {vdd} 20.05u {vdd} 20.06u 0)
rpd pdsrc pd 1k
vout outsrc 0 pwl(0 0 1u 1.6)
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
save i(vout) v(pd)
* Every node starts at 0 V and the supply ramps up with PD held high, so no
* operating point is solved. PD falls at 3 us.
tran 5n 40u 0 20n uic
set wr_vecnames
wrdata pulse.txt i(vout) v(pd)

* The pulse is 50 ns wide at half its swing and ends at 20.055 us. The first
* 20 us are not judged.
meas tran before avg i(vout) from=18u to=20u
meas tran final avg i(vout) from=38u to=40u
meas tran peak max i(vout) from=20u to=40u
meas tran lowest min i(vout) from=20.07u to=40u

* RECOVERY
let error = abs(i(vout) / final - 1)
meas tran settled when error=0.01 cross=last
let t_recover_us = 1e6 * (settled - 20.055u)

* As in the wake bench, a final current under 24 uA (0.6 V over 25 kOhm)
* means the macro did not wake again, and the whole window counts.
if final < 24u
  let t_recover_us = 20
end
let peak_ratio = peak / final

* REVERSAL
* Judged from 10 ns after PD's falling edge, as in the wake bench.
let i_glitch_na = 0
if lowest < 0
  let i_glitch_na = -1e9 * lowest
end
let i_start_ua = 1e6 * before
let i_final_ua = 1e6 * final
print i_start_ua i_final_ua i_glitch_na t_recover_us peak_ratio
.endc
.end
