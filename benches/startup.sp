* startup: bias cell start-up after a supply ramp, PD low
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

* Two macros: one on a 1 us ramp timed from its start, and one on a 100 us
* ramp checked at its end.
vfast vddfast 0 pwl(0 0 1u {vdd})
vslow vddslow 0 pwl(0 0 100u {vdd})

vin vinsrc 0 1.0
rin1 vinsrc vin1 1k
rin2 vinsrc vin2 1k
vpd pd 0 0
rpd1 pd pd1 1k
rpd2 pd pd2 1k
vout outsrc 0 1.6
rout1 outsrc iout1 100
rout2 outsrc iout2 100
cout1 iout1 0 5p
cout2 iout2 0 5p
xfast vddfast 0 vin1 iout1 pd1 0 vic
xslow vddslow 0 vin2 iout2 pd2 0 vic

.control
* Every node starts at 0 V with the supplies, so no operating point is solved.
tran 10n 120u 0 50n uic

* SETTLED BIAS
* The three bias outputs of each macro within 2% of their values at 120 us.
meas tran f1 find v(xfast.xopen.ib_ccii) at=120u
meas tran f2 find v(xfast.xopen.ib_ota) at=120u
meas tran f3 find v(xfast.xopen.ib_mir) at=120u
meas tran s1 find v(xslow.xopen.ib_ccii) at=120u
meas tran s2 find v(xslow.xopen.ib_ota) at=120u
meas tran s3 find v(xslow.xopen.ib_mir) at=120u
let e1 = abs(v(xfast.xopen.ib_ccii) / f1 - 1)
let e2 = abs(v(xfast.xopen.ib_ota) / f2 - 1)
let e3 = abs(v(xfast.xopen.ib_mir) / f3 - 1)
let e4 = abs(v(xslow.xopen.ib_ccii) / s1 - 1)
let e5 = abs(v(xslow.xopen.ib_ota) / s2 - 1)
let e6 = abs(v(xslow.xopen.ib_mir) / s3 - 1)
meas tran t1 when e1=0.02 cross=last
meas tran t2 when e2=0.02 cross=last
meas tran t3 when e3=0.02 cross=last
meas tran t4 when e4=0.02 cross=last
meas tran t5 when e5=0.02 cross=last
meas tran t6 when e6=0.02 cross=last

* The fast ramp is timed from its start. The slow one counts only what is
* left after its end, at least zero.
compose tfast values t1 t2 t3
compose tslow values t4 t5 t6
let late = vecmax(tslow) - 100u
let t_start_us = 1e6 * vecmax(tfast)
if late > vecmax(tfast)
  let t_start_us = 1e6 * late
end

print t_start_us
.endc
.end
