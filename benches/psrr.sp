tsense supply rejection at its own vdd pin
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

* 1 V of ripple on the source, 10 ohm and no decoupling, so the pin carries it all
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 10

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) i(vsup)

* slope at this corner's supply
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* bias at the deck's temperature
op
let idd_min = -i(vsup)
set bias = $curplot

* output ripple over the ripple at the pin, 1 kHz to 100 MHz
ac dec 20 1k 100meg
let gain_db = db(v(vout) / v(vdd))
wrdata psrr.dat gain_db

* A failed meas leaves no vector and no error, so we read the grid by index: 1 kHz is point 0, 1 MHz point 60.
let last = length(frequency) - 1
let bad_grid = (abs(frequency[0] - 1k) gt 1e-6) or (abs(frequency[60] - 1meg) gt 1e-3) or (abs(frequency[last] - 100meg) gt 1)
let gain_db_1khz = gain_db[0]
let gain_db_1mhz = gain_db[60]
let gain_db_worst = vecmax(gain_db)
let worst_index = 0
let index = 0
while index le last
  if gain_db[index] ge gain_db_worst
    let worst_index = index
  end
  let index = index + 1
end
let worst_khz = frequency[worst_index] / 1k

* figures
let slope = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let slope_mv_per_c = slope * 1e3
let least = vector(2)
let least[0] = {$sweep}.idd_min
let least[1] = {$bias}.idd_min
let idd_min_ua = vecmin(least) * 1e6
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"

* A dead core rejects everything and has no slope, so it must not reach the figures.
* The sensor then draws under 1 uA, and about 20 uA or more while it runs.
if bad_grid
  echo "Error: the sweep has no point at 1 kHz, 1 MHz or 100 MHz"
else
  if idd_min_ua < 5
    echo "Error: the sensor is off, supply current $&idd_min_ua uA"
  else
    if slope <= 0
      echo "Error: the output slope is $&slope_mv_per_c mV/degC"
    else
      let psrr_db = -gain_db_worst
      let psrr_db_1khz = -gain_db_1khz
      let psrr_db_1mhz = -gain_db_1mhz
      let ripple_c_per_20mv = 0.02 * 10^(gain_db_worst / 20) / slope
      echo "psrr_db = $&psrr_db"
      echo "psrr_worst_khz = $&worst_khz"
      echo "psrr_db_1khz = $&psrr_db_1khz"
      echo "psrr_db_1mhz = $&psrr_db_1mhz"
      echo "ripple_c_per_20mv = $&ripple_c_per_20mv"
    end
  end
end
.endc
.end
