tsense input thresholds of en and pm
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

* supply at the pin; each input ramps from 0 to the rail over 100 us, slow enough
* for its gates to follow it as in a DC sweep, en first and pm once the core runs
Vsup vdd 0 {vdd}
Ven en 0 pwl(0 0 5u 0 105u {vdd})
Vpm pm 0 pwl(0 0 150u 0 250u {vdd})

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
save v(x1.enb) v(x1.xmon.sel) v(vdd) v(en) v(pm)
tran 50n 260u
let half = 0.5 * v(vdd)
meas tran enb_fall when v(x1.enb)=half fall=1
meas tran sel_rise when v(x1.xmon.sel)=half rise=1
meas tran en_threshold_v find v(en) at=enb_fall
meas tran pm_threshold_v find v(pm) at=sel_rise
echo "en_threshold_v = $&en_threshold_v"
echo "pm_threshold_v = $&pm_threshold_v"
.endc
.end
