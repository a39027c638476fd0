tsense net levels in power-down
.include cells/tsense.spice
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

* en held low through a logic driver's impedance
Ven ensrc 0 0
Ren ensrc en 1k

* pm from its own driver through a logic driver's impedance, low first
Vpm pmsrc 0 dc 0
Rpm pmsrc pm 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
op
let idd_off_na = -i(vsup) * 1e9
echo "idd_off_na = $&idd_off_na"

* every net of the top cell and of the undrawn blocks, in mV, with pm low
let level_enb_mv = v(x1.enb) * 1e3
let level_vdds_mv = v(x1.vdds) * 1e3
let level_vg_mv = v(x1.vg) * 1e3
let level_vk_mv = v(x1.vk) * 1e3
let level_va_mv = v(x1.va) * 1e3
let level_vb_mv = v(x1.vb) * 1e3
let level_vbn_mv = v(x1.vbn) * 1e3
let level_iptat_mv = v(x1.iptat) * 1e3
let level_mout_mv = v(x1.mout) * 1e3
let level_vout_mv = v(vout) * 1e3
let level_ota_n1_mv = v(x1.xota.n1) * 1e3
let level_ota_tail_mv = v(x1.xota.tail) * 1e3
let level_start_sense_mv = v(x1.xstart.sense) * 1e3
let level_start_k1_mv = v(x1.xstart.k1) * 1e3
let level_out_nr_mv = v(x1.xout.nr) * 1e3
let level_out_nd_mv = v(x1.xout.nd) * 1e3
let level_out_nk_mv = v(x1.xout.nk) * 1e3
let level_out_ns_mv = v(x1.xout.ns) * 1e3
let level_out_ncs_mv = v(x1.xout.ncs) * 1e3
let level_pd_cb_mv = v(x1.xpd.cb) * 1e3
let level_vt_mv = v(x1.vt) * 1e3
let level_mon_selb_mv = v(x1.xmon.selb) * 1e3
let level_mon_sel_mv = v(x1.xmon.sel) * 1e3
let level_mon_sa_mv = v(x1.xmon.sa) * 1e3
let level_mon_s1_mv = v(x1.xmon.s1) * 1e3
let level_mon_s2_mv = v(x1.xmon.s2) * 1e3
let level_mon_mg_mv = v(x1.xmon.mg) * 1e3
let level_mon_mm_mv = v(x1.xmon.mm) * 1e3
let level_mon_vm_mv = v(x1.xmon.vm) * 1e3
let level_mon_b1_mv = v(x1.xmon.b1) * 1e3
let level_mon_b2_mv = v(x1.xmon.b2) * 1e3
let level_mon_nb_mv = v(x1.xmon.nb) * 1e3
echo "level_enb_mv = $&level_enb_mv"
echo "level_vdds_mv = $&level_vdds_mv"
echo "level_vg_mv = $&level_vg_mv"
echo "level_vk_mv = $&level_vk_mv"
echo "level_va_mv = $&level_va_mv"
echo "level_vb_mv = $&level_vb_mv"
echo "level_vbn_mv = $&level_vbn_mv"
echo "level_iptat_mv = $&level_iptat_mv"
echo "level_mout_mv = $&level_mout_mv"
echo "level_vout_mv = $&level_vout_mv"
echo "level_ota_n1_mv = $&level_ota_n1_mv"
echo "level_ota_tail_mv = $&level_ota_tail_mv"
echo "level_start_sense_mv = $&level_start_sense_mv"
echo "level_start_k1_mv = $&level_start_k1_mv"
echo "level_out_nr_mv = $&level_out_nr_mv"
echo "level_out_nd_mv = $&level_out_nd_mv"
echo "level_out_nk_mv = $&level_out_nk_mv"
echo "level_out_ns_mv = $&level_out_ns_mv"
echo "level_out_ncs_mv = $&level_out_ncs_mv"
echo "level_pd_cb_mv = $&level_pd_cb_mv"
echo "level_vt_mv = $&level_vt_mv"
echo "level_mon_selb_mv = $&level_mon_selb_mv"
echo "level_mon_sel_mv = $&level_mon_sel_mv"
echo "level_mon_sa_mv = $&level_mon_sa_mv"
echo "level_mon_s1_mv = $&level_mon_s1_mv"
echo "level_mon_s2_mv = $&level_mon_s2_mv"
echo "level_mon_mg_mv = $&level_mon_mg_mv"
echo "level_mon_mm_mv = $&level_mon_mm_mv"
echo "level_mon_vm_mv = $&level_mon_vm_mv"
echo "level_mon_b1_mv = $&level_mon_b1_mv"
echo "level_mon_b2_mv = $&level_mon_b2_mv"
echo "level_mon_nb_mv = $&level_mon_nb_mv"

* pm high: still powered down
let pm_high = v(vsup)
alter vpm dc = $&pm_high
op
let pm_idd_off_na = -i(vsup) * 1e9
let pm_level_vout_mv = v(vout) * 1e3
let pm_level_vdds_mv = v(x1.vdds) * 1e3
let pm_level_vt_mv = v(x1.vt) * 1e3
let pm_level_mon_selb_mv = v(x1.xmon.selb) * 1e3
let pm_level_mon_sel_mv = v(x1.xmon.sel) * 1e3
let pm_level_mon_sa_mv = v(x1.xmon.sa) * 1e3
let pm_level_mon_mg_mv = v(x1.xmon.mg) * 1e3
let pm_level_mon_vm_mv = v(x1.xmon.vm) * 1e3
let pm_level_mon_nb_mv = v(x1.xmon.nb) * 1e3
echo "pm_idd_off_na = $&pm_idd_off_na"
echo "pm_level_vout_mv = $&pm_level_vout_mv"
echo "pm_level_vdds_mv = $&pm_level_vdds_mv"
echo "pm_level_vt_mv = $&pm_level_vt_mv"
echo "pm_level_mon_selb_mv = $&pm_level_mon_selb_mv"
echo "pm_level_mon_sel_mv = $&pm_level_mon_sel_mv"
echo "pm_level_mon_sa_mv = $&pm_level_mon_sa_mv"
echo "pm_level_mon_mg_mv = $&pm_level_mon_mg_mv"
echo "pm_level_mon_vm_mv = $&pm_level_mon_vm_mv"
echo "pm_level_mon_nb_mv = $&pm_level_mon_nb_mv"
.endc
.end
