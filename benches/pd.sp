* pd: supply current in power-down, VIN = 1.1 V, output held at 0.8 V
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

vdd vdd 0 {vdd}
vin vinsrc 0 1.1
rin vinsrc vin 1k
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vout outsrc 0 0.8
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
tran 10n 20u 0 10n
meas tran idd avg i(vdd) from=10u to=20u
let ipd_ua = -1e6 * idd
print ipd_ua
.endc
.end
