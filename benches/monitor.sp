tsense process monitor reading
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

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
save v(vout) v(vsup) @q.x1.xcore.xq1.qnpn13g2[ic]

* temperature mode over the range, for the firmware's two-point calibration
dc temp 85 -20 -5
wrdata monitor_temperature.dat v(vout)
meas dc core_min min @q.x1.xcore.xq1.qnpn13g2[ic]
set sweep = $curplot

* both readings at the corner's temperature
op
let vout_t = v(vout)
let core_t = @q.x1.xcore.xq1.qnpn13g2[ic]
set temperature = $curplot
let pm_high = v(vsup)
alter vpm dc = $&pm_high
op
let vout_m = v(vout)
let core_m = @q.x1.xcore.xq1.qnpn13g2[ic]
set monitor = $curplot

* Headroom of the monitor's node: what the feed's cascode keeps over its saturation
* voltage with the replica and MNm stacked below it. The source under it sits at the
* core's sources' drain voltage, which vk sets, and is printed beside it.
let source_mv = (abs(@n.x1.xmon.xmpa.nsg13_lv_pmos[vds]) - abs(@n.x1.xmon.xmpa.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mv = (abs(@n.x1.xmon.xmka.nsg13_lv_pmos[vds]) - abs(@n.x1.xmon.xmka.nsg13_lv_pmos[vdss])) * 1e3
echo "source_mv = $&source_mv"
echo "headroom_mv = $&headroom_mv"

* monitor mode over the range
save v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]
dc temp 85 -20 -5
wrdata monitor_sweep.dat v(vout)
meas dc core_min min @q.x1.xcore.xq1.qnpn13g2[ic]

let core = vector(4)
let core[0] = {$sweep}.core_min
let core[1] = {$temperature}.core_t
let core[2] = {$monitor}.core_m
let core[3] = core_min
let core_a = vecmin(core)
let vout_t = {$temperature}.vout_t
let vout_m = {$monitor}.vout_m
print vout_t vout_m core_a > monitor_op.txt
echo "vout_t = $&vout_t"
echo "vout_m = $&vout_m"
.endc
.end
