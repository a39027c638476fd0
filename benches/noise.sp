tsense output noise
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

* supply through the rail's source impedance, with the unit AC value that .noise needs on its input source
Vsup vsup 0 dc {vdd} ac 1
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

* bias at the deck's temperature
op
let idd_min = -i(vsup)
set bias = $curplot

* The figures are an estimate from .noise, because ngspice's devices are silent in a transient.
* The sweep runs far past the follower's bandwidth into 2 pF, and the save list must name
* the noise vectors, which it filters too.
save onoise_spectrum onoise_total
noise v(vout) vsup dec 20 1 1g
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let noise_v = onoise_total

* figures
let slope = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let slope_mv_per_c = slope * 1e3
let least = vector(2)
let least[0] = {$sweep}.idd_min
let least[1] = {$bias}.idd_min
let idd_min_ua = vecmin(least) * 1e6
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"

* A dead core is quiet, so it must not reach the figures. The sensor then draws
* under 1 uA, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
else
  if slope <= 0
    echo "Error: the output slope is $&slope_mv_per_c mV/degC"
  else
    if noise_v > 0
      let noise_estimate_uv_rms = noise_v * 1e6
      let noise_estimate_c_rms = noise_v / slope
      echo "noise_estimate_uv_rms = $&noise_estimate_uv_rms"
      echo "noise_estimate_c_rms = $&noise_estimate_c_rms"
    else
      echo "Error: the integrated output noise is $&noise_v V rms"
    end
  end
end
.endc
.end
