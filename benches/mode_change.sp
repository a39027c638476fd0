tsense mode change settling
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

* pm switches at 1 us with a 1 ns edge, rising while rising=1 and falling once it is 0.
* Each transient starts from the operating point at pm's first level.
.param rising=1
Vpm pmsrc 0 PWL(0 {vdd*(1-rising)} 1u {vdd*(1-rising)} 1.001u {vdd*rising})
Rpm pmsrc pm 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vsup)

* slope in temperature mode
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* temperature mode target
op
let vout_t = v(vout)
let idd_t = -i(vsup)
set temperature = $curplot

* pm rising, 12 us after the edge
save v(pm) v(vout) i(vsup)
tran 1n 13u 0 2n
wrdata mode_rise.dat v(pm) v(vout)
let idd = -i(vsup)
meas tran idd_min min idd
set rise = $curplot

* monitor mode target
alterparam rising=0
reset
save v(vout) i(vsup)
op
let vout_m = v(vout)
let idd_m = -i(vsup)
set monitor = $curplot

* pm falling
save v(pm) v(vout) i(vsup)
tran 1n 13u 0 2n
wrdata mode_fall.dat v(pm) v(vout)
let idd = -i(vsup)
meas tran idd_min min idd
set fall = $curplot

* references, each targeting the mode that pm switches into
let slope_v_per_c = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105

let target_v = {$monitor}.vout_m
print target_v slope_v_per_c > mode_rise_op.txt

let target_v = {$temperature}.vout_t
print target_v slope_v_per_c > mode_fall_op.txt

let vout_t = {$temperature}.vout_t
let vout_m = {$monitor}.vout_m
let step_mv = (vout_m - vout_t) * 1e3
let slope_mv_per_c = slope_v_per_c * 1e3
let least = vector(3)
let least[0] = {$sweep}.idd_min
let least[1] = {$temperature}.idd_t
let least[2] = {$monitor}.idd_m
let idd_min_ua = vecmin(least) * 1e6
let rise_idd_min_ua = {$rise}.idd_min * 1e6
let fall_idd_min_ua = {$fall}.idd_min * 1e6
echo "vout_t = $&vout_t"
echo "vout_m = $&vout_m"
echo "step_mv = $&step_mv"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"
echo "rise_idd_min_ua = $&rise_idd_min_ua"
echo "fall_idd_min_ua = $&fall_idd_min_ua"

* A dead core would leave both targets where vout already sits. The sweep and the
* operating points are judged, and the transients' least supply current is echoed only.
* The sensor draws under 1 uA when dead, and about 20 uA or more while it runs.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
end
.endc
.end
