* func: the macro woken by PD converts an input staircase
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

.param vout=1.6

* SUPPLY AND PINS
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pdsrc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)
rpd pdsrc pd 1k
vin vinsrc 0 pwl(0 0.1 12u 0.1 12.01u 0.35 20u 0.35 20.01u 0.6 28u 0.6 28.01u 0.85 36u 0.85 36.01u 1.1)
rin vinsrc vin 1k
vout outsrc 0 pwl(0 0 1u {vout})
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
* Every node starts at 0 V and the supply ramps up with PD held high, so no
* operating point is solved. PD falls at 3 us.
tran 10n 44u 0 50n uic
let iout = i(vout)
let rnow = v(xdut.x) / i(vrgnd)

* STEP SAMPLES
meas tran i1 avg iout from=11u to=12u
meas tran i2 avg iout from=19u to=20u
meas tran i3 avg iout from=27u to=28u
meas tran i4 avg iout from=35u to=36u
meas tran i5 avg iout from=43u to=44u
meas tran r1 avg rnow from=11u to=12u
meas tran r2 avg rnow from=19u to=20u
meas tran r3 avg rnow from=27u to=28u
meas tran r4 avg rnow from=35u to=36u
meas tran r5 avg rnow from=43u to=44u
meas tran v1 avg v(vin) from=11u to=12u
meas tran v2 avg v(vin) from=19u to=20u
meas tran v3 avg v(vin) from=27u to=28u
meas tran v4 avg v(vin) from=35u to=36u
meas tran v5 avg v(vin) from=43u to=44u

* ERROR OF FULL SCALE
let e1 = abs(i1 - v1/r1) * r1 / 1.1
let e2 = abs(i2 - v2/r2) * r2 / 1.1
let e3 = abs(i3 - v3/r3) * r3 / 1.1
let e4 = abs(i4 - v4/r4) * r4 / 1.1
let e5 = abs(i5 - v5/r5) * r5 / 1.1
compose errors values e1 e2 e3 e4 e5
let err_fs_pct = 100 * vecmax(errors)
print err_fs_pct
.endc
.end
