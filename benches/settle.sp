tsense settling into the sampling capacitor
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice
.option noinit

* supply through the rail's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100n

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

* pm from its own driver through a logic driver's impedance, low for temperature mode
Vpm pmsrc 0 dc 0
Rpm pmsrc pm 1k

X1 vdd 0 en pm vout tsense
Cwire vout 0 50f

* sampling capacitor, pre-charged through its own switch
.param vhold=0.6
Vhold hold 0 {vhold}
Rhold hold holdr 1k
XMholdn holdr holdn cap 0 sg13_lv_nmos w=2u l=0.13u
XMholdp holdr holdp cap vdd sg13_lv_pmos w=4u l=0.13u
XCsample cap 0 cap_cmim w=36.3u l=36.3u

* load switch onto vout
XMloadn cap loadn vout 0 sg13_lv_nmos w=2u l=0.13u
XMloadp cap loadp vout vdd sg13_lv_pmos w=4u l=0.13u

* the hold switch opens 10 ns before the load switch closes, so the capacitor never sees both
Vholdn holdn 0 PULSE({vdd} 0 0.99u 1n 1n 10u 20u)
Vholdp holdp 0 PULSE(0 {vdd} 0.99u 1n 1n 10u 20u)
Vloadn loadn 0 PULSE(0 {vdd} 1u 1n 1n 10u 20u)
Vloadp loadp 0 PULSE({vdd} 0 1u 1n 1n 10u 20u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsup) i(vsup)

* slope at this corner's supply
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* final value, load switch open
op
let vout_final = v(vout)
let idd_min = -i(vsup)
set final = $curplot

* pre-charged 0.3 V above, read 1 us after the middle of the switch edge
let level = vout_final + 0.3
alter vhold dc = $&level
save v(vout) v(cap) i(vsup)
tran 0.5n 2.2u 0 2n
meas tran cap_held find v(cap) at=0.98u
meas tran vout_settled find v(vout) at=2.0005u
let idd = -i(vsup)
meas tran idd_min min idd
set above = $curplot
wrdata settle_above.dat v(vout) v(cap)

* pre-charged 0.3 V below
let level = {$final}.vout_final - 0.3
alter vhold dc = $&level
save v(vout) v(cap) i(vsup)
tran 0.5n 2.2u 0 2n
meas tran cap_held find v(cap) at=0.98u
meas tran vout_settled find v(vout) at=2.0005u
let idd = -i(vsup)
meas tran idd_min min idd
set below = $curplot
wrdata settle_below.dat v(vout) v(cap)

* monitor mode, the same two loads
let pm_high = {$final}.v(vsup)
alter vpm dc = $&pm_high
save v(vout) i(vsup)
op
let vout_final = v(vout)
let idd_min = -i(vsup)
set monitor = $curplot

let level = vout_final + 0.3
alter vhold dc = $&level
save v(vout) v(cap) i(vsup)
tran 0.5n 2.2u 0 2n
meas tran cap_held find v(cap) at=0.98u
meas tran vout_settled find v(vout) at=2.0005u
let idd = -i(vsup)
meas tran idd_min min idd
set monitor_above = $curplot
wrdata settle_monitor_above.dat v(vout) v(cap)

* The monitor reads as low as 0.24 V, so this level stops at vss. Below vss the off hold
* switch leaks into the capacitor, which then loads vout for good.
let level = {$monitor}.vout_final - 0.3
if level < 0
  let level = 0
end
alter vhold dc = $&level
save v(vout) v(cap) i(vsup)
tran 0.5n 2.2u 0 2n
meas tran cap_held find v(cap) at=0.98u
meas tran vout_settled find v(vout) at=2.0005u
let idd = -i(vsup)
meas tran idd_min min idd
set monitor_below = $curplot
wrdata settle_monitor_below.dat v(vout) v(cap)

* figures
let slope = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let slope_mv_per_c = slope * 1e3
let least = vector(7)
let least[0] = {$sweep}.idd_min
let least[1] = {$final}.idd_min
let least[2] = {$above}.idd_min
let least[3] = {$below}.idd_min
let least[4] = {$monitor}.idd_min
let least[5] = {$monitor_above}.idd_min
let least[6] = {$monitor_below}.idd_min
let idd_min_ua = vecmin(least) * 1e6
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"

* A dead core sits still, so it must not reach the figure. The sensor then draws
* under 1 uA, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
else
  if slope <= 0
    echo "Error: the output slope is $&slope_mv_per_c mV/degC"
  else
    let above_error_c = abs({$above}.vout_settled - {$final}.vout_final) / slope
    let below_error_c = abs({$below}.vout_settled - {$final}.vout_final) / slope
    let error_c = above_error_c
    if below_error_c > above_error_c
      let error_c = below_error_c
    end
    echo "above_error_c = $&above_error_c"
    echo "below_error_c = $&below_error_c"
    echo "error_c = $&error_c"

    * monitor mode, in degrees through the same slope, so both readings share one band
    let monitor_above_c = abs({$monitor_above}.vout_settled - {$monitor}.vout_final) / slope
    let monitor_below_c = abs({$monitor_below}.vout_settled - {$monitor}.vout_final) / slope
    let monitor_error_c = monitor_above_c
    if monitor_below_c > monitor_above_c
      let monitor_error_c = monitor_below_c
    end
    echo "monitor_above_c = $&monitor_above_c"
    echo "monitor_below_c = $&monitor_below_c"
    echo "monitor_error_c = $&monitor_error_c"
  end
end
.endc
.end
