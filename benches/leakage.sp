tsense clamp and switch leakage with en high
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

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

* pm from its own driver through a logic driver's impedance, low for temperature mode first
Vpm pmsrc 0 dc 0
Rpm pmsrc pm 1k

* Sensor built from its blocks, because a drawn cell's devices are renumbered. The
* ammeter Vin reads the mirror input current, with the iptat clamp on the core's side,
* and one ammeter on each clamp port of the power-down cell reads that clamp alone.
Xpd vdd 0 en enb vdds pd_vg pd_vbn pd_iptat pd_vout powerdown
Vpd_vg vg pd_vg 0
Vpd_vbn vbn pd_vbn 0
Vpd_iptat iptat pd_iptat 0
Vpd_vout vout pd_vout 0
Xcore vdds 0 vg vk va vb vbn iptat ptat_core
Xota vdds 0 vb va vg vbn ota
Xstart vdds 0 vg vbn enb startup
Vin min iptat 0
Xmirror vdds 0 min mout vg vbn fvf_mirror
Xout vdds 0 mout vt vg vbn enb out_stage
Xmon vdd vdds 0 en pm vg vk vt vout monitor
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
op

* Each clamp is held against the current that sets its node:
*   vg     XMcg   OTA output branch, XM2
*   iptat  XMci   mirror input current, Vin
*   vbn    XMcb1  MNd's current, which MNc copies one to one into Vin
*   vout   XMco   follower sink, all eight units through the cascode XMSc
*   nk     XMKc   nk feed XMKq
*   sense  XMNh1  pull-up chain, through XMPs6
let vg_a = abs(@n.xota.xm2.nsg13_lv_nmos[ids])
let iptat_a = abs(i(vin))
let vout_a = abs(@n.xout.xmsc.nsg13_lv_nmos[ids])
let nk_a = abs(@n.xout.xmkq.nsg13_lv_pmos[ids])
let sense_a = abs(@n.xstart.xmps6.nsg13_lv_pmos[ids])

let vg_clamp_pct = 100 * abs(i(vpd_vg)) / vg_a
let iptat_clamp_pct = 100 * abs(i(vpd_iptat)) / iptat_a
let vbn_clamp_pct = 100 * abs(i(vpd_vbn)) / iptat_a
let vout_clamp_pct = 100 * abs(i(vpd_vout)) / vout_a
let nk_clamp_pct = 100 * abs(@n.xout.xmkc.nsg13_lv_nmos[ids]) / nk_a
let sense_hold_pct = 100 * abs(@n.xstart.xmnh1.nsg13_lv_nmos[ids]) / sense_a

let header_drop_mv = (v(vdd) - v(vdds)) * 1e3
let iin_ua = iptat_a * 1e6
let sense_na = sense_a * 1e9
echo "header_drop_mv = $&header_drop_mv"
echo "iin_ua = $&iin_ua"
echo "sense_na = $&sense_na"

* A core that never started leaves every net near zero, where the ratios mean nothing.
if (iin_ua gt 1) and (iin_ua lt 4)
  echo "vg_clamp_pct = $&vg_clamp_pct"
  echo "iptat_clamp_pct = $&iptat_clamp_pct"
  echo "vbn_clamp_pct = $&vbn_clamp_pct"
  echo "vout_clamp_pct = $&vout_clamp_pct"
  echo "nk_clamp_pct = $&nk_clamp_pct"
  echo "sense_hold_pct = $&sense_hold_pct"
  let shares = vector(6)
  let shares[0] = vg_clamp_pct
  let shares[1] = iptat_clamp_pct
  let shares[2] = vbn_clamp_pct
  let shares[3] = vout_clamp_pct
  let shares[4] = nk_clamp_pct
  let shares[5] = sense_hold_pct
  let clamp_leakage_pct = vecmax(shares)
  echo "clamp_leakage_pct = $&clamp_leakage_pct"
else
  echo "Error: mirror input current $&iin_ua uA, the core is not running"
end

* Temperature mode: the open monitor switch, against the temperature follower's sink
let monitor_switch_pct = 100 * abs(@n.xmon.xmmn.nsg13_lv_nmos[ids] + @n.xmon.xmmp.nsg13_lv_pmos[ids]) / vout_a
set temperature = $curplot

* Monitor mode: the monitor's own clamps and the open temperature switch
*   mg     XMCg1  the monitor's feed, XMKa
*   nb     XMCb1  the sink's bias feed, XMBk
*   vm     XMCm1  the monitor follower's sink, XMSa and XMSb
*   vout   XMTn and XMTp   the same sink
let pm_high = v(vsup)
alter vpm dc = $&pm_high
op
let feed_a = abs(@n.xmon.xmka.nsg13_lv_pmos[ids])
let bias_a = abs(@n.xmon.xmbk.nsg13_lv_pmos[ids])
let sink_a = abs(@n.xmon.xmsa.nsg13_lv_nmos[ids]) + abs(@n.xmon.xmsb.nsg13_lv_nmos[ids])
let feed_ua = feed_a * 1e6
let sink_ua = sink_a * 1e6
echo "monitor_feed_ua = $&feed_ua"
echo "monitor_sink_ua = $&sink_ua"
if (feed_ua gt 1) and (feed_ua lt 4)
  let mode = vector(5)
  let mode[0] = {$temperature}.monitor_switch_pct
  let mode[1] = 100 * abs(@n.xmon.xmcg1.nsg13_lv_nmos[ids]) / feed_a
  let mode[2] = 100 * abs(@n.xmon.xmcb1.nsg13_lv_nmos[ids]) / bias_a
  let mode[3] = 100 * abs(@n.xmon.xmcm1.nsg13_lv_nmos[ids]) / sink_a
  let mode[4] = 100 * abs(@n.xmon.xmtn.nsg13_lv_nmos[ids] + @n.xmon.xmtp.nsg13_lv_pmos[ids]) / sink_a
  let monitor_switch_pct = mode[0]
  let mg_clamp_pct = mode[1]
  let nb_clamp_pct = mode[2]
  let vm_clamp_pct = mode[3]
  let temperature_switch_pct = mode[4]
  let mode_leakage_pct = vecmax(mode)
  echo "monitor_switch_pct = $&monitor_switch_pct"
  echo "mg_clamp_pct = $&mg_clamp_pct"
  echo "nb_clamp_pct = $&nb_clamp_pct"
  echo "vm_clamp_pct = $&vm_clamp_pct"
  echo "temperature_switch_pct = $&temperature_switch_pct"
  echo "mode_leakage_pct = $&mode_leakage_pct"
else
  echo "Error: monitor feed $&feed_ua uA, the monitor is not running"
end
.endc
.end
