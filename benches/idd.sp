tsense supply current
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
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
save v(vout) v(vsup) i(vsup)

* from the operating point, bounded step to catch any ringing
tran 50n 100u 0 100n
meas tran isup_avg avg i(vsup) from=50u to=100u
meas tran vout_avg avg v(vout) from=50u to=100u
let idd = -i(vsup)
meas tran idd_min min idd from=50u to=100u

let idd_min_ua = idd_min * 1e6
echo "idd_min_ua = $&idd_min_ua"

* A dead core draws little, so it must not reach the figure. The sensor then draws
* under 1 uA, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
else
  let idd_ua = -isup_avg * 1e6
  echo "idd_ua = $&idd_ua"
end

* monitor mode, pm high from the start
let pm_high = v(vsup)[0]
alter vpm dc = $&pm_high
tran 50n 100u 0 100n
meas tran isup_monitor avg i(vsup) from=50u to=100u
let idd = -i(vsup)
meas tran idd_monitor_min min idd from=50u to=100u
let idd_monitor_min_ua = idd_monitor_min * 1e6
echo "idd_monitor_min_ua = $&idd_monitor_min_ua"
if idd_monitor_min_ua < 5
  echo "Error: the sensor is off in monitor mode, supply current $&idd_monitor_min_ua uA"
else
  let idd_monitor_ua = -isup_monitor * 1e6
  echo "idd_monitor_ua = $&idd_monitor_ua"
end
.endc
.end
