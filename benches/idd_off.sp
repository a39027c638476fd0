tsense supply current in power-down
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

* en falls at 10 us through a logic driver's impedance, with a 1 ns edge
Ven ensrc 0 PWL(0 {vdd} 10u {vdd} 10.001u 0)
Ren ensrc en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
save v(vout) v(en) i(vsup) @q.x1.xcore.xq1.qnpn13g2[ic]

* from the running operating point; the current is read from 1.1 to 1.3 ms, at least 1 ms after en falls
tran 100n 1.3m 0 5u
meas tran idd_on find i(vsup) at=9u
meas tran isup_off avg i(vsup) from=1.1m to=1.3m
meas tran vout_off max v(vout) from=1.1m to=1.3m
meas tran core_off max @q.x1.xcore.xq1.qnpn13g2[ic] from=1.1m to=1.3m

let idd_on_ua = -idd_on * 1e6
let vout_off_mv = vout_off * 1e3
let core_off_na = core_off * 1e9
echo "idd_on_ua = $&idd_on_ua"
echo "vout_off_mv = $&vout_off_mv"
echo "core_off_na = $&core_off_na"

* A sensor that never ran would read low for the wrong reason. Before en falls it
* draws about 20 uA or more, and under 1 uA if its core is dead.
if idd_on_ua < 5
  echo "Error: the sensor was off before en fell, supply current $&idd_on_ua uA"
else
  let idd_off_na = -isup_off * 1e9
  echo "idd_off_na = $&idd_off_na"
end
.endc
.end
