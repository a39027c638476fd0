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
save v(vout) i(vsup)

* slope with en high
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* target from the operating point with en high
op
let target_v = v(vout)
let slope_v_per_c = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
print target_v slope_v_per_c > enable_op.txt
let slope_mv_per_c = slope_v_per_c * 1e3
let least = vector(2)
let least[0] = {$sweep}.idd_min
let least[1] = -i(vsup)
let idd_min_ua = vecmin(least) * 1e6
echo "target_v = $&target_v"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"

* A dead core would leave vout at its target from the start, which reads as settled at
* once. Only the parts with en high are judged, where the sensor draws about 20 uA or
* more, and under 1 uA with its core dead.
if idd_min_ua < 5
  echo "Error: the sensor is off with en high, supply current $&idd_min_ua uA"
end

* 1 us off, then 150 us to see vout settle and stay
save v(en) v(vout) v(x1.vbn)
tran 10n 161u 0 100n
wrdata enable_1us.dat v(en) v(vout)
meas tran vbn_off_1us_v find v(x1.vbn) at=11u
let vbn_off_1us_mv = vbn_off_1us_v * 1e3
echo "vbn_off_1us_mv = $&vbn_off_1us_mv"

* 1 ms off, about as long as the power-down current bench waits before it reads
alterparam hold=1m
reset
save v(en) v(vout) v(x1.vbn)
tran 10n 1.16m 0 100n
wrdata enable_1ms.dat v(en) v(vout)
meas tran vbn_off_1ms_v find v(x1.vbn) at=1.01m
let vbn_off_1ms_mv = vbn_off_1ms_v * 1e3
echo "vbn_off_1ms_mv = $&vbn_off_1ms_mv"
.endc
.end
