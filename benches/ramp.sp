* ramp: the output after a 1 us supply ramp, PD low, IOUT held at 2.5 V
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

* Two macros on the same ramp, at VIN 0.1 and 1.0 V.
vramp vddramp 0 pwl(0 0 1u {vdd})

vinlow lowsrc 0 0.1
rinlow lowsrc vinlow 1k
vinhigh highsrc 0 1.0
rinhigh highsrc vinhigh 1k
vpd pd 0 0
rpdlow pd pdlow 1k
rpdhigh pd pdhigh 1k
vout outsrc 0 2.5
vlow senselow outsrc 0
vhigh sensehigh outsrc 0
routlow senselow ioutlow 100
routhigh sensehigh iouthigh 100
coutlow ioutlow 0 5p
couthigh iouthigh 0 5p
xlow vddramp 0 vinlow ioutlow pdlow 0 vic
xhigh vddramp 0 vinhigh iouthigh pdhigh 0 vic

.control
* Every node starts at 0 V with the supply, so no operating point is solved.
tran 10n 20u 0 20n uic

* IOUT within 1% of its value at 20 us, timed from the ramp's start, and its
* peak over that value.
meas tran low avg i(vlow) from=18u to=20u
meas tran high avg i(vhigh) from=18u to=20u
let errlow = abs(i(vlow) / low - 1)
let errhigh = abs(i(vhigh) / high - 1)
meas tran tlow when errlow=0.01 cross=last
meas tran thigh when errhigh=0.01 cross=last
meas tran peaklow max i(vlow) from=0 to=20u
meas tran peakhigh max i(vhigh) from=0 to=20u
let t_iout_us = 1e6 * tlow
if thigh > tlow
  let t_iout_us = 1e6 * thigh
end
let iout_peak_ratio = peaklow / low
if peakhigh / high > iout_peak_ratio
  let iout_peak_ratio = peakhigh / high
end
print t_iout_us iout_peak_ratio
.endc
.end
