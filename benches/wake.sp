* wake: PD falls with VIN = 1.0 V, output within 1% of its final value
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

.param vout=1.6

vdd vdd 0 {vdd}
vin vinsrc 0 1.0
rin vinsrc vin 1k
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdsrc pd 1k
vout outsrc 0 {vout}
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
tran 5n 30u 0 20n
set wr_vecnames
wrdata wake.txt i(vout) v(pd)
meas tran final avg i(vout) from=28u to=30u
let error = abs(i(vout) / final - 1)
meas tran settled when error=0.01 cross=last
meas tran peak max i(vout) from=2.005u to=30u
let t_wake_us = 1e6 * (settled - 2.005u)
let peak_ratio = peak / final

* A macro that never wakes would settle at once on a final value of zero.
* Below 40 uA (1.0 V over the largest resistor, 23 kOhm, with margin) the
* whole run after PD counts as not woken.
let i_final_ua = 1e6 * final
if i_final_ua < 40
  let t_wake_us = 28
end
print t_wake_us peak_ratio i_final_ua
.endc
.end
