* bias: vic_bias alone, start-up on a supply ramp, power-down, wake and line regulation
.include ../../cells/vic_bias.spice

.param tramp=1u
.param tpd={tramp+19u} twake={tpd+20u} tline={twake+10u} tstop={tline+20u}
.csparam tpd={tpd}
.csparam twake={twake}
.csparam tline={tline}
.csparam tstop={tstop}

* SUPPLY AND POWER-DOWN DRIVE
* After the wake the supply is moved to 3.0 V and then to 3.6 V for the line figure.
vdd vdd 0 pwl(0 0 {tramp} {vdd} {tline} {vdd} {tline+2u} 3.0 {tline+10u} 3.0 {tline+12u} 3.6 {tstop} 3.6)
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+10n} {vdd} {twake} {vdd} {twake+10n} 0)
rpd pdsrc pd 1k

xdut vdd 0 pd pdb ib_ccii ib_ota ib_mir vic_bias

* CONSUMER LOADS
cpdb pdb 0 1p
vm_ccii ib_ccii d_ccii 0
vm_ota ib_ota d_ota 0
vm_mir ib_mir d_mir 0
xd_ccii d_ccii d_ccii 0 0 sg13_hv_nmos w=2u l=4u
xd_ota d_ota d_ota 0 0 sg13_hv_nmos w=2u l=4u
xd_mir d_mir d_mir 0 0 sg13_hv_nmos w=2u l=4u

.tran 2n {tstop} 0 10n uic

.control
save i(vdd) i(vm_ccii) i(vm_ota) i(vm_mir) v(ib_ccii) v(ib_ota) v(ib_mir) v(xdut.sx)
run

* RUNNING STATE AFTER THE RAMP
let t_run = tpd - 0.1u
meas tran ib_ccii_run find i(vm_ccii) at=$&t_run
meas tran ib_ota_run find i(vm_ota) at=$&t_run
meas tran ib_mir_run find i(vm_mir) at=$&t_run

* START-UP TIME
* A sample is bad when any output is outside 2% of its own running value, or
* below 1 uA, so that a cell stuck at zero current can never pass.
let before = time lt tpd
let bad_ccii = (abs(i(vm_ccii) - ib_ccii_run) gt 0.02 * ib_ccii_run) + (i(vm_ccii) lt 1u)
let bad_ota = (abs(i(vm_ota) - ib_ota_run) gt 0.02 * ib_ota_run) + (i(vm_ota) lt 1u)
let bad_mir = (abs(i(vm_mir) - ib_mir_run) gt 0.02 * ib_mir_run) + (i(vm_mir) lt 1u)
let bad = (bad_ccii + bad_ota + bad_mir) gt 0
let t_start = vecmax(bad * before * time)

* POWER-DOWN
let t_pd_from = twake - 10u
let t_pd_to = twake - 0.1u
meas tran idd_pd avg i(vdd) from=$&t_pd_from to=$&t_pd_to
meas tran vpin_ccii max v(ib_ccii) from=$&t_pd_from to=$&t_pd_to
meas tran vpin_ota max v(ib_ota) from=$&t_pd_from to=$&t_pd_to
meas tran vpin_mir max v(ib_mir) from=$&t_pd_from to=$&t_pd_to

* WAKE
let t_end = tline - 0.1u
meas tran ib_ccii_end find i(vm_ccii) at=$&t_end
meas tran ib_ota_end find i(vm_ota) at=$&t_end
meas tran ib_mir_end find i(vm_mir) at=$&t_end
meas tran idd_end find i(vdd) at=$&t_end
meas tran startup_x_end find v(xdut.sx) at=$&t_end
let after = (time gt twake) * (time lt tline)
let wbad_ccii = (abs(i(vm_ccii) - ib_ccii_end) gt 0.02 * ib_ccii_end) + (i(vm_ccii) lt 1u)
let wbad_ota = (abs(i(vm_ota) - ib_ota_end) gt 0.02 * ib_ota_end) + (i(vm_ota) lt 1u)
let wbad_mir = (abs(i(vm_mir) - ib_mir_end) gt 0.02 * ib_mir_end) + (i(vm_mir) lt 1u)
let wbad = (wbad_ccii + wbad_ota + wbad_mir) gt 0
let t_wake = vecmax(wbad * after * time) - twake

* LINE REGULATION
let t_low = tline + 10u - 0.1u
let t_high = tstop - 0.1u
meas tran ib_ccii_low find i(vm_ccii) at=$&t_low
meas tran ib_ota_low find i(vm_ota) at=$&t_low
meas tran ib_mir_low find i(vm_mir) at=$&t_low
meas tran ib_ccii_high find i(vm_ccii) at=$&t_high
meas tran ib_ota_high find i(vm_ota) at=$&t_high
meas tran ib_mir_high find i(vm_mir) at=$&t_high
let line_ccii = abs(ib_ccii_high - ib_ccii_low) / ib_ccii_low
let line_ota = abs(ib_ota_high - ib_ota_low) / ib_ota_low
let line_mir = abs(ib_mir_high - ib_mir_low) / ib_mir_low
let line = max(max(line_ccii, line_ota), line_mir)

* FIGURES
let ib_ccii_ua = ib_ccii_end * 1e6
let ib_ota_ua = ib_ota_end * 1e6
let ib_mir_ua = ib_mir_end * 1e6
let idd_ua = -idd_end * 1e6
let t_start_us = t_start * 1e6
let ipd_ua = -idd_pd * 1e6
let vpin_pd_mv = 1e3 * max(max(vpin_ccii, vpin_ota), vpin_mir)
let t_wake_us = t_wake * 1e6
let startup_x_mv = startup_x_end * 1e3
let ib_line_pct = line * 100
echo "ib_ccii_ua = $&ib_ccii_ua"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_mir_ua = $&ib_mir_ua"
echo "idd_ua = $&idd_ua"
echo "t_start_us = $&t_start_us"
echo "ipd_ua = $&ipd_ua"
echo "vpin_pd_mv = $&vpin_pd_mv"
echo "t_wake_us = $&t_wake_us"
echo "startup_x_mv = $&startup_x_mv"
echo "ib_line_pct = $&ib_line_pct"
.endc
.end
