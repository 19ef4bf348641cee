* startup: bias and output after a supply ramp, PD low
.include ../cells/vic.spice

* Four macros. xfast sits on a 1 us ramp timed from its start and xslow on a
* 100 us ramp checked at its end; both judge the bias. xlow and xhigh share the
* 1 us ramp, hold IOUT at 2.5 V and judge the output at VIN 0.1 and 1.0 V.
vfast vddfast 0 pwl(0 0 1u {vdd})
vslow vddslow 0 pwl(0 0 100u {vdd})

vin vinsrc 0 1.0
rin1 vinsrc vin1 1k
rin2 vinsrc vin2 1k
rin4 vinsrc vin4 1k
vinlow vinlowsrc 0 0.1
rin3 vinlowsrc vin3 1k
vpd pd 0 0
rpd1 pd pd1 1k
rpd2 pd pd2 1k
rpd3 pd pd3 1k
rpd4 pd pd4 1k
vout outsrc 0 1.6
rout1 outsrc iout1 100
rout2 outsrc iout2 100
cout1 iout1 0 5p
cout2 iout2 0 5p
vhigh highsrc 0 2.5
vlow3 sense3 highsrc 0
vlow4 sense4 highsrc 0
rout3 sense3 iout3 100
rout4 sense4 iout4 100
cout3 iout3 0 5p
cout4 iout4 0 5p
xfast vddfast 0 vin1 iout1 pd1 0 vic
xslow vddslow 0 vin2 iout2 pd2 0 vic
xlow vddfast 0 vin3 iout3 pd3 0 vic
xhigh vddfast 0 vin4 iout4 pd4 0 vic

.control
* Every node starts at 0 V with the supplies, so no operating point is solved.
tran 10n 120u 0 10n uic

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

* OUTPUT
* IOUT of xlow and xhigh within 1% of its value at 120 us, timed from the
* ramp's start, and its peak over that value.
meas tran o3 avg i(vlow3) from=110u to=120u
meas tran o4 avg i(vlow4) from=110u to=120u
let r3 = abs(i(vlow3) / o3 - 1)
let r4 = abs(i(vlow4) / o4 - 1)
meas tran u3 when r3=0.01 cross=last
meas tran u4 when r4=0.01 cross=last
meas tran p3 max i(vlow3) from=0 to=120u
meas tran p4 max i(vlow4) from=0 to=120u
let t_iout_us = 1e6 * u3
if u4 > u3
  let t_iout_us = 1e6 * u4
end
let iout_peak_ratio = p3 / o3
if p4 / o4 > iout_peak_ratio
  let iout_peak_ratio = p4 / o4
end
print t_start_us t_iout_us iout_peak_ratio
.endc
.end
