tsense branch currents at the corner's temperature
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

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

* The drawn cells are renumbered once extracted, so their device probes work only on the
* schematic. Run the deck with --schematic --at schematic=1 for the figures that need them.
.param schematic=0
Vschematic schematic_flag 0 {schematic}

* power-down cell and header from vdd to the switched rail vdds; its iptat clamp sits on
* the core's side of Vin, so Vin reads the mirror's own input current
Xpd vdd 0 en enb vdds vg vbn iptat vout powerdown

* every block on vdds through its own ammeter
Vcore vdds core_vdd 0
Vota vdds ota_vdd 0
Vstart vdds start_vdd 0
Vmirror vdds mirror_vdd 0
Vstage vdds stage_vdd 0
Vmonitor vdds monitor_vdd 0

* sensor built from its blocks, ammeters on the mirror's input, output and vss pin
Xcore core_vdd 0 vg vk va vb vbn iptat ptat_core
Xota ota_vdd 0 vb va vg vbn ota
Xstart start_vdd 0 vg vbn enb startup
Vin min iptat 0
Vbias mirror_vss 0 0
Xmirror mirror_vdd mirror_vss min mout vg vbn fvf_mirror
Vmout mout stage_in 0
Xout stage_vdd 0 stage_in vt vg vbn enb out_stage
Xmon vdd monitor_vdd 0 en pm vg vk vt vout monitor
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
op

* every run: ammeters, Q1, the output stage on its schematic, the mirror's nets
let idd_ua = -i(vsup) * 1e6
let header_drop_mv = (v(vdd) - v(vdds)) * 1e3
let core_ua = i(vcore) * 1e6
let q1_ua = @q.xcore.xq1.qnpn13g2[ic] * 1e6
let ota_ua = i(vota) * 1e6
let startup_ua = i(vstart) * 1e6
let mirror_ua = i(vmirror) * 1e6
let mirror_in_ua = i(vin) * 1e6
let mirror_out_ua = i(vmout) * 1e6
let mirror_bias_ua = i(vbias) * 1e6
let stage_ua = i(vstage) * 1e6
let monitor_ua = i(vmonitor) * 1e6
let sink_ua = @n.xout.xmsc.nsg13_lv_nmos[ids] * 1e6
let feeds_ua = (@n.xout.xmkq.nsg13_lv_pmos[ids] + @n.xout.xmsq.nsg13_lv_pmos[ids]) * 1e6
let powerdown_ua = idd_ua - core_ua - ota_ua - startup_ua - mirror_ua - stage_ua - monitor_ua
let ib2_cascode_vsd_mv = (v(xmirror.i2) - v(xmirror.n5)) * 1e3

* A dead core draws little, so it must not reach the figures. The sensor then draws
* under 1 uA, and about 20 uA or more while it runs.
if idd_ua < 5
  echo "Error: the sensor is off, supply current $&idd_ua uA"
else
  echo "idd_ua = $&idd_ua"
  echo "header_drop_mv = $&header_drop_mv"
  echo "core_ua = $&core_ua"
  echo "q1_ua = $&q1_ua"
  echo "ota_ua = $&ota_ua"
  echo "startup_ua = $&startup_ua"
  echo "mirror_ua = $&mirror_ua"
  echo "mirror_in_ua = $&mirror_in_ua"
  echo "mirror_out_ua = $&mirror_out_ua"
  echo "mirror_bias_ua = $&mirror_bias_ua"
  echo "stage_ua = $&stage_ua"
  echo "monitor_ua = $&monitor_ua"
  echo "sink_ua = $&sink_ua"
  echo "feeds_ua = $&feeds_ua"
  echo "powerdown_ua = $&powerdown_ua"
  echo "ib2_cascode_vsd_mv = $&ib2_cascode_vsd_mv"
end

* schematic run only: the branches inside the drawn cells
if v(schematic_flag) > 0.5
  let q2_ua = (@q.xcore.xq2a.qnpn13g2[ic] + @q.xcore.xq2b.qnpn13g2[ic] + @q.xcore.xq2c.qnpn13g2[ic] + @q.xcore.xq2d.qnpn13g2[ic] + @q.xcore.xq2e.qnpn13g2[ic] + @q.xcore.xq2f.qnpn13g2[ic] + @q.xcore.xq2g.qnpn13g2[ic] + @q.xcore.xq2h.qnpn13g2[ic]) * 1e6
  let mpc_ua = (@n.xcore.xmpca.nsg13_lv_pmos[ids] + @n.xcore.xmpcb.nsg13_lv_pmos[ids]) * 1e6
  let vk_bias_ua = (@n.xcore.xmvp.nsg13_lv_pmos[ids] + @n.xcore.xmvd.nsg13_lv_pmos[ids]) * 1e6
  let ib1_ua = @n.xmirror.xmi1.nsg13_lv_nmos[ids] * 1e6
  let ib2_ua = @n.xmirror.xmi2.nsg13_lv_pmos[ids] * 1e6
  let ib2_reference_ua = @n.xmirror.xmr2.nsg13_lv_nmos[ids] * 1e6
  let ib2_cascode_bias_ua = @n.xmirror.xmy.nsg13_lv_nmos[ids] * 1e6
  let cascode_bias_ua = @n.xmirror.xmpn.nsg13_lv_pmos[ids] * 1e6
  let m5_bias_ua = @n.xmirror.xmb5p.nsg13_lv_pmos[ids] * 1e6
  echo "q2_ua = $&q2_ua"
  echo "mpc_ua = $&mpc_ua"
  echo "vk_bias_ua = $&vk_bias_ua"
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "ib2_reference_ua = $&ib2_reference_ua"
  echo "ib2_cascode_bias_ua = $&ib2_cascode_bias_ua"
  echo "cascode_bias_ua = $&cascode_bias_ua"
  echo "m5_bias_ua = $&m5_bias_ua"
end
.endc
.end
