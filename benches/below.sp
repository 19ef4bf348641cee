* below: the input falls below its range to 0 V and returns to 0.1 V
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

.param vout=2.5

vdd vdd 0 pwl(0 0 1u {vdd})
vin vinsrc 0 pwl(0 0.1 20u 0.1 20.01u 0 40u 0 40.01u 0.1)
rin vinsrc vin 1k
vpd pdsrc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)
rpd pdsrc pd 1k
vout outsrc 0 pwl(0 0 1u {vout})
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
save i(vout) i(vrgnd)
* Every node starts at 0 V and the supply ramps up with PD held high, so no
* operating point is solved. PD falls at 3 us.
tran 10n 60u 0 50n uic
let iout = i(vout)

* The first 20 us are not judged.
meas tran before avg iout from=18u to=20u
meas tran final avg iout from=58u to=60u
meas tran lowest min iout from=20u to=60u
meas tran highest max iout from=40u to=60u

* REVERSAL
* The output only sources current; anything below zero is a reversal. The
* resting figure is taken over the last 5 us at 0 V, the transient one over
* the whole excursion and its two edges.
meas tran resting avg iout from=35u to=40u
let i_reversed_na = 0
if resting < 0
  let i_reversed_na = -1e9 * resting
end
let i_glitch_na = 0
if lowest < 0
  let i_glitch_na = -1e9 * lowest
end

* RECOVERY
let error = abs(iout / final - 1)
meas tran settled when error=0.01 cross=last
let t_recover_us = 1e6 * (settled - 40.005u)
let peak_ratio = highest / final
let i_start_ua = 1e6 * before
print i_start_ua i_reversed_na i_glitch_na t_recover_us peak_ratio
.endc
.end
