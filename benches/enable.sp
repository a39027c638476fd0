tsense enable settling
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

* The sensor starts from its running operating point, so the power-down before the
* rising edge is exactly as long as hold. en falls at 10 us and rises hold later,
* both with a 1 ns edge, through a logic driver's impedance.
.param hold=1u
Ven ensrc 0 PWL(0 {vdd} 10u {vdd} 10.001u 0 {10.001e-6+hold} 0 {10.002e-6+hold} {vdd})
Ren ensrc en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]

* slope with en high
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
meas dc core_min min @q.x1.xcore.xq1.qnpn13g2[ic]
set sweep = $curplot

* target from the operating point with en high
op
let target_v = v(vout)
let slope_v_per_c = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let core = vector(2)
let core[0] = {$sweep}.core_min
let core[1] = @q.x1.xcore.xq1.qnpn13g2[ic]
let core_a = vecmin(core)
print target_v slope_v_per_c core_a > enable_op.txt
let slope_mv_per_c = slope_v_per_c * 1e3
let core_ua = core_a * 1e6
echo "target_v = $&target_v"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "core_ua = $&core_ua"

* 1 us off, then 150 us to see vout settle and stay
save v(en) v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]
tran 10n 161u 0 100n
wrdata enable_1us.dat v(en) v(vout)
meas tran core_off_1us_a find @q.x1.xcore.xq1.qnpn13g2[ic] at=11u
let core_off_1us_na = core_off_1us_a * 1e9
echo "core_off_1us_na = $&core_off_1us_na"

* 1 ms off, about as long as the power-down current bench waits before it reads
alterparam hold=1m
reset
save v(en) v(vout) @q.x1.xcore.xq1.qnpn13g2[ic]
tran 10n 1.16m 0 100n
wrdata enable_1ms.dat v(en) v(vout)
meas tran core_off_1ms_a find @q.x1.xcore.xq1.qnpn13g2[ic] at=1.01m
let core_off_1ms_na = core_off_1ms_a * 1e9
echo "core_off_1ms_na = $&core_off_1ms_na"
.endc
.end
