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
save v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]

* slope in temperature mode
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
meas dc core_min min @q.x1.xcore.xq1.qnpn13g2[ic]
set sweep = $curplot

* temperature mode target
op
let vout_t = v(vout)
let core_t = @q.x1.xcore.xq1.qnpn13g2[ic]
set temperature = $curplot

* pm rising, 12 us after the edge
save v(pm) v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]
tran 1n 13u 0 2n
wrdata mode_rise.dat v(pm) v(vout)
meas tran core_min min @q.x1.xcore.xq1.qnpn13g2[ic]
set rise = $curplot

* monitor mode target
alterparam rising=0
reset
save v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]
op
let vout_m = v(vout)
let core_m = @q.x1.xcore.xq1.qnpn13g2[ic]
set monitor = $curplot

* pm falling
save v(pm) v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]
tran 1n 13u 0 2n
wrdata mode_fall.dat v(pm) v(vout)
meas tran core_min min @q.x1.xcore.xq1.qnpn13g2[ic]
set fall = $curplot

* references, each targeting the mode that pm switches into
let slope_v_per_c = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let core = vector(2)
let core[0] = {$sweep}.core_min

let target_v = {$monitor}.vout_m
let core[1] = {$monitor}.core_m
let core_a = vecmin(core)
print target_v slope_v_per_c core_a > mode_rise_op.txt

let target_v = {$temperature}.vout_t
let core[1] = {$temperature}.core_t
let core_a = vecmin(core)
print target_v slope_v_per_c core_a > mode_fall_op.txt

* The transients' least core current is echoed only. The references carry the
* operating points' and the sweep's, as the other settling benches do.
let vout_t = {$temperature}.vout_t
let vout_m = {$monitor}.vout_m
let step_mv = (vout_m - vout_t) * 1e3
let slope_mv_per_c = slope_v_per_c * 1e3
let rise_core_ua = {$rise}.core_min * 1e6
let fall_core_ua = {$fall}.core_min * 1e6
echo "vout_t = $&vout_t"
echo "vout_m = $&vout_m"
echo "step_mv = $&step_mv"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "rise_core_ua = $&rise_core_ua"
echo "fall_core_ua = $&fall_core_ua"
.endc
.end
