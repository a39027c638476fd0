tsense net levels in power-down
.include cells/tsense.spice

* supply through the rail's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100n

* en held low through a logic driver's impedance
Ven ensrc 0 0
Ren ensrc en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
op
let idd_off_na = -i(vsup) * 1e9
echo "idd_off_na = $&idd_off_na"

* every net of the top cell and of the undrawn blocks, in mV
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
.endc
.end
