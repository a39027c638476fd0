mirror copy error over temperature
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

* supply through the rail's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100n

* sensor built from its blocks, ammeters on the mirror's input and output
Xcore vdds 0 vg vk va vb vbn iptat ptat_core
Xota vdds 0 vb va vg vbn ota
Xstart vdds 0 vg vbn enb startup
Vin min iptat 0
Xmirror vdds 0 min mout vg vbn fvf_mirror
Vout mout sin 0
Xout vdds 0 sin vt vg vbn enb out_stage
Xmon vdd vdds 0 en pm vg vk vt vout monitor

* power-down cell with en held high from the rail's source; its iptat clamp sits on the
* core's side of the ammeter, so Vin reads the mirror's own input current
Ren vsup en 1k
Rpm pm 0 1k
Xpd vdd 0 en enb vdds vg vbn iptat vout powerdown
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
save i(vin) i(vout) v(vout) v(min) v(mout)
dc temp -20 85 5

let iin_ua = i(vin) * 1e6
let iout_ua = i(vout) * 1e6
let iin_min_ua = vecmin(iin_ua)
let iin_max_ua = vecmax(iin_ua)
echo "iin_min_ua = $&iin_min_ua"
echo "iin_max_ua = $&iin_max_ua"

* A core that never started leaves the mirror at zero current, where the ratio means
* nothing, so we print no copy figures unless the input stays between 1 and 4 uA.
let alive = (iin_min_ua gt 1) and (iin_max_ua lt 4)
if alive
  let copy = iout_ua / (2 * iin_ua) - 1
  let worst = 100 * vecmax(abs(copy))

  * straight line through the two ends
  let temps = "temp-sweep"
  let last = length(copy) - 1
  let drift = 100 * (copy[last] - copy[0])
  let line = copy[0] + (copy[last] - copy[0]) * (temps - temps[0]) / (temps[last] - temps[0])
  let bow = 100 * vecmax(abs(copy - line))

  echo "copy_error_pct = $&worst"
  echo "copy_drift_pct = $&drift"
  echo "copy_bow_pct = $&bow"
else
  echo "mirror input current out of range, no copy figures"
end
.endc
.end
