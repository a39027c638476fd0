tsense supply rejection
.include cells/tsense.spice

* supply through the rail's source impedance, 1 V of ripple on the source
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 10
Csup vdd 0 100n

X1 vdd 0 vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsup) @q.x1.xcore.xq1.qnpn13g2[ic]

* slope at this corner's supply
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
meas dc core_min min @q.x1.xcore.xq1.qnpn13g2[ic]
set sweep = $curplot

* bias at the deck's temperature
op
let core_min = @q.x1.xcore.xq1.qnpn13g2[ic]
set bias = $curplot

* rejection, output ripple over the ripple at vsup
ac dec 10 10 100meg
let psrr_db = db(v(vout) / v(vsup))
wrdata psrr.dat psrr_db

* A failed meas leaves no vector and no error, so we read points 20 and 50 of the sweep instead.
let bad_grid = (abs(frequency[20] - 1k) gt 1e-6) or (abs(frequency[50] - 1meg) gt 1e-3)
let psrr_db_1khz = psrr_db[20]
let psrr_db_1mhz = psrr_db[50]

* figures
let slope = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let slope_mv_per_c = slope * 1e3
let core = vector(2)
let core[0] = {$sweep}.core_min
let core[1] = {$bias}.core_min
let core_ua = vecmin(core) * 1e6
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "core_ua = $&core_ua"

* a dead core rejects nothing and has no slope, so it must not reach the figures
if bad_grid
  echo "Error: the sweep has no point at 1 kHz or 1 MHz"
else
  if core_ua < 1.5
    echo "Error: the core is off, Q1 collector $&core_ua uA"
  else
    if slope <= 0
      echo "Error: the output slope is $&slope_mv_per_c mV/degC"
    else
      let psrr_c_per_100mv_1khz = 0.1 * 10^(psrr_db_1khz / 20) / slope
      echo "psrr_db_1khz = $&psrr_db_1khz"
      echo "psrr_db_1mhz = $&psrr_db_1mhz"
      echo "psrr_c_per_100mv_1khz = $&psrr_c_per_100mv_1khz"
    end
  end
end
.endc
.end
