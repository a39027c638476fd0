tsense temperature sweep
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

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
save v(vout) i(vsup)
set wr_singlescale
set wr_vecnames
* Swept from hot to cold: one mismatch draw in 300 at the slow corner found no operating
* point from scratch at -20 degC, and the sweep reaches the cold end by continuation instead.
dc temp 85 -20 -5
let idd_ua = -i(vsup) * 1e6
wrdata tempsweep.dat v(vout) idd_ua
meas dc idd_cold_ua find idd_ua at=-20
meas dc idd_hot_ua find idd_ua at=85
meas dc idd_min_ua min idd_ua

* A dead core gives a flat output, so it must not reach the fit. The sensor then
* draws under 1 uA, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
end
.endc
.end
