tsense start-up
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice
.option noinit

* supply ramp from 0 V, through the rail's source impedance
.param ramp=1u
Vsup vsup 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Rsup vsup vdd 10
Csup vdd 0 100n

* en tied to the rail, so the sensor runs as soon as the supply comes up
* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 vdd pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vsup)

* slope at full supply
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* target from the operating point, which takes the DC value of the supply
op
let target_v = v(vout)
let slope_v_per_c = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
print target_v slope_v_per_c > startup_op.txt
let slope_mv_per_c = slope_v_per_c * 1e3
let least = vector(2)
let least[0] = {$sweep}.idd_min
let least[1] = -i(vsup)
let idd_min_ua = vecmin(least) * 1e6
echo "target_v = $&target_v"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"

* The target must come from a running sensor, which draws about 20 uA or more against
* under 1 uA for a dead one. The ramps start with the sensor off and are judged by their
* settling.
if idd_min_ua < 5
  echo "Error: the sensor is off at full supply, supply current $&idd_min_ua uA"
end

* The settling time counts from the end of the source's ramp, the moment it reaches vdd.
save v(vsup) v(vout) v(x1.vk)
tran 10n 301u 0 100n
wrdata ramp_1us.dat v(vsup) v(vout)

* vk must come down with vg, or the core's cascodes stay off
let vk_gap = v(vsup) - v(x1.vk)
meas tran vk_gap_1us_v find vk_gap at=11u

alterparam ramp=100u
reset
save v(vsup) v(vout) v(x1.vk)
tran 10n 400u 0 100n
wrdata ramp_100us.dat v(vsup) v(vout)
let vk_gap = v(vsup) - v(x1.vk)
meas tran vk_gap_100us_v find vk_gap at=110u
.endc
.end
