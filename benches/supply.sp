tsense supply sensitivity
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
set wr_singlescale
set wr_vecnames
save v(vout) i(vsup)

* slope at this corner's supply
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* rail from 1.08 to 1.32 V at the deck's temperature
dc vsup 1.08 1.32 0.01
wrdata supply.dat v(vout)
meas dc vout_max max v(vout)
meas dc vout_min min v(vout)
let idd = -i(vsup)
meas dc idd_min min idd

let slope = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let slope_mv_per_c = slope * 1e3
let least = vector(2)
let least[0] = {$sweep}.idd_min
let least[1] = idd_min
let idd_min_ua = vecmin(least) * 1e6
let shift_mv = (vout_max - vout_min) * 1e3
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"
echo "shift_mv = $&shift_mv"

* A dead core gives a flat output, so it must not reach the figure. The sensor then
* draws under 1 uA, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
else
  if slope <= 0
    echo "Error: the output slope is $&slope_mv_per_c mV/degC"
  else
    let shift_c = (vout_max - vout_min) / slope
    echo "shift_c = $&shift_c"
  end
end
.endc
.end
