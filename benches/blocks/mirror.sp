vic_mirror block bench: ratio of I(OUT) to I(XD) over the working range

* SUPPLY, BIAS AND POWER-DOWN
vdd vdd 0 {vdd}
iib 0 ib 4u
vpd pd 0 0
vpdb pdb 0 {vdd}

* GATE DRIVE
* vg sits between VDD and the source, so the sweep below moves G down from
* VDD without a parameter in the control block.
vg vdd gsrc dc 0.8
rg gsrc g 1k

* RESISTOR NODE AND OUTPUT
vxd xdsrc 0 0.6
rxd xdsrc xd 100
vout outsrc 0 2.5
rout outsrc out 100
cout out 0 5p

xdut vdd 0 g xd out ib pd pdb vic_mirror

.control
save i(vxd) i(vout)
dc vg 0.4 1.2 5m
let ixd = i(vxd)
let iout = i(vout)

* RATIO ERROR
* Only points with I(XD) from 8 to 70 uA count. A sweep that does not reach
* both ends of that range, or finds fewer than 20 points in it, prints 100 %.
let n = length(ixd)
let k = 0
let used = 0
let worst = 0
while k < n
  if ixd[k] ge 8e-6
    if ixd[k] le 70e-6
      let used = used + 1
      let err = 100 * abs(iout[k] / ixd[k] - 1)
      if err gt worst
        let worst = err
      end
    end
  end
  let k = k + 1
end
let ixd_min_ua = 1e6 * vecmin(ixd)
let ixd_max_ua = 1e6 * vecmax(ixd)
if ixd_min_ua gt 8
  let worst = 100
end
if ixd_max_ua lt 70
  let worst = 100
end
if used lt 20
  let worst = 100
end
echo "ixd_min_ua = $&ixd_min_ua"
echo "ixd_max_ua = $&ixd_max_ua"
echo "points = $&used"
echo "ratio_err_pct = $&worst"
.endc
.end
