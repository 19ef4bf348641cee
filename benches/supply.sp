* supply: average supply current at VIN = 0.6 V
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

vdd vdd 0 pwl(0 0 1u {vdd})
vin vinsrc 0 0.6
rin vinsrc vin 1k
vpd pdsrc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)
rpd pdsrc pd 1k
vout outsrc 0 pwl(0 0 1u 1.6)
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
* Every node starts at 0 V and the supply ramps up with PD held high, so no
* operating point is solved. PD falls at 3 us.
tran 10n 30u 0 10n uic
meas tran idd avg i(vdd) from=20u to=30u
let idd_ma = -1e3 * idd
print idd_ma
.endc
.end
