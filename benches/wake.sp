* wake: PD falls with VIN held, output within 1% of its final value
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

.param vin=1.0
.param vout=1.6

vdd vdd 0 pwl(0 0 1u {vdd})
vin vinsrc 0 {vin}
rin vinsrc vin 1k
vpd pdsrc 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
rpd pdsrc pd 1k
vout outsrc 0 pwl(0 0 1u {vout})
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
save i(vout) v(pd) v(vin)
* Every node starts at 0 V and the supply ramps up with PD held high, so no
* operating point is solved. PD falls at 2 us.
tran 5n 30u 0 20n uic
set wr_vecnames
wrdata wake.txt i(vout) v(pd)
meas tran final avg i(vout) from=28u to=30u
meas tran input avg v(vin) from=28u to=30u
meas tran peak max i(vout) from=2.005u to=30u
meas tran lowest min i(vout) from=2.02u to=30u

* RECOVERY
let error = abs(i(vout) / final - 1)
meas tran settled when error=0.01 cross=last
let t_wake_us = 1e6 * (settled - 2.005u)
let peak_ratio = peak / final

* A macro that never wakes would settle at once on a final value of zero.
* Below VIN over 25 kOhm (the largest resistor, 23 kOhm, with margin) the
* whole run after PD counts as not woken.
let i_final_ua = 1e6 * final
if i_final_ua < 40 * input
  let t_wake_us = 28
end

* REVERSAL
* The output only sources current; anything below zero once PD is low is a
* reversal. The window opens 10 ns after the edge, because the edge itself
* couples into IOUT through the wiring, 0.33 uA for each fF on a 10 ns edge.
let i_glitch_na = 0
if lowest < 0
  let i_glitch_na = -1e9 * lowest
end
print t_wake_us peak_ratio i_glitch_na i_final_ua
.endc
.end
