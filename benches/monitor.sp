tsense process monitor reading
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

* A 100 GOhm shunt on every node, as in the monitor's own configuration. With the
* sensor's 1 TOhm one mismatch draw at typical found no operating point at 85 degC,
* and the figures here are voltages that 4 pA into a node cannot move.
.option rshunt=1e11

* supply through the rail's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100n

* en held high from the rail's source, pm from its own driver, both through 1 kOhm
Ren vsup en 1k
Vpm pmsrc 0 dc 0
Rpm pmsrc pm 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsup) i(vsup)

* temperature mode over the range, for the firmware's two-point calibration
dc temp 85 -20 -5
wrdata monitor_temperature.dat v(vout)
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* both readings at the corner's temperature
op
let vout_t = v(vout)
let idd_t = -i(vsup)
set temperature = $curplot
let pm_high = v(vsup)
alter vpm dc = $&pm_high
op
let vout_m = v(vout)
let idd_m = -i(vsup)
set monitor = $curplot

* Headroom of the monitor's node: what the feed's cascode keeps over its saturation
* voltage with the replica and MNm stacked below it. The source under it sits at the
* core's sources' drain voltage, which vk sets, and is printed beside it.
let source_mv = (abs(@n.x1.xmon.xmpa.nsg13_lv_pmos[vds]) - abs(@n.x1.xmon.xmpa.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mv = (abs(@n.x1.xmon.xmka.nsg13_lv_pmos[vds]) - abs(@n.x1.xmon.xmka.nsg13_lv_pmos[vdss])) * 1e3
echo "source_mv = $&source_mv"
echo "headroom_mv = $&headroom_mv"

* monitor mode over the range
save v(vout) i(vsup)
dc temp 85 -20 -5
wrdata monitor_sweep.dat v(vout)
let idd = -i(vsup)
meas dc idd_min min idd

let least = vector(4)
let least[0] = {$sweep}.idd_min
let least[1] = {$temperature}.idd_t
let least[2] = {$monitor}.idd_m
let least[3] = idd_min
let idd_min_ua = vecmin(least) * 1e6
let vout_t = {$temperature}.vout_t
let vout_m = {$monitor}.vout_m
print vout_t vout_m > monitor_op.txt
echo "vout_t = $&vout_t"
echo "vout_m = $&vout_m"
echo "idd_min_ua = $&idd_min_ua"

* A dead core still gives readings that map to some process index, so it must not reach
* the post step. The sensor then draws under 1 uA, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
end
.endc
.end
