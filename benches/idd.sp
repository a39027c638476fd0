tsense supply current
.include cells/tsense.spice
.option noinit

* supply through the rail's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100n

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

X1 vdd 0 en vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
save v(vout) i(vsup) @q.x1.xcore.xq1.qnpn13g2[ic]

* from the operating point, bounded step to catch any ringing
tran 50n 100u 0 100n
meas tran isup_avg avg i(vsup) from=50u to=100u
meas tran core_avg avg @q.x1.xcore.xq1.qnpn13g2[ic] from=50u to=100u
meas tran core_min min @q.x1.xcore.xq1.qnpn13g2[ic] from=50u to=100u
meas tran vout_avg avg v(vout) from=50u to=100u

let core_ua = core_min * 1e6
echo "core_ua = $&core_ua"

* a dead core draws little, so it must not reach the figure
if core_ua < 1.5
  echo "Error: the core is off, Q1 collector $&core_ua uA"
else
  let idd_ua = -isup_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
