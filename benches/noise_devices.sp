tsense output noise by device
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

* en held high, pm held low, each through a logic driver's impedance
Ren vsup en 1k
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
* bias, with the supply current printed so that a dead operating point shows. The sensor
* draws under 1 uA when its core is dead, and about 20 uA or more while it runs.
op
let idd_ua = -i(vsup) * 1e6
echo "idd_ua = $&idd_ua"

* Every device's spectrum goes to noise_devices.raw for tsense.noise. The per-device
* totals of the second plot are wrong for the kit's MOS models, so only noise1 is kept.
if idd_ua < 5
  echo "Error: the sensor is off, supply current $&idd_ua uA"
else
  noise v(vout) vsup dec 20 1 1g 1
  setplot noise1
  write noise_devices.raw
  setplot noise2
  let onoise_total_uv_rms = onoise_total * 1e6
  echo "onoise_total_uv_rms = $&onoise_total_uv_rms"
end
.endc
.end
