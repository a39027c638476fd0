mirror input resistance, modified FVF against the conventional peer
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice
.include cells/fvf_conventional.spice

* supply through the rail's source impedance
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100n

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

* modified mirror in its own sensor
Xcore vdds 0 vg vk va vb vbn iptat ptat_core
Xota vdds 0 vb va vg vbn ota
Xstart vdds 0 vg vbn enb startup
Vin min iptat 0
Xmirror vdds 0 min mout vg vbn fvf_mirror
Vout mout sin 0
Xout vdds 0 sin vt vg vbn enb out_stage
Xmon vdd vdds 0 en pm vg vk vt vout monitor
Xpd vdd 0 en enb vdds vg vbn iptat vout powerdown
XCload vout 0 cap_cmim w=36.3u l=36.3u
Iac 0 min dc 0 ac 1

* conventional peer, biased by a second core
Xcore_peer vdds_peer 0 vg_peer vk_peer va_peer vb_peer vbn_peer iptat_peer ptat_core
Xota_peer vdds_peer 0 vb_peer va_peer vg_peer vbn_peer ota
Xstart_peer vdds_peer 0 vg_peer vbn_peer enb_peer startup
Vin_peer min_peer iptat_peer 0
Xmirror_peer vdds_peer 0 min_peer mout_peer vg_peer vbn_peer fvf_conventional
Vout_peer mout_peer sin_peer 0
Xout_peer vdds_peer 0 sin_peer vt_peer vg_peer vbn_peer enb_peer out_stage
Xmon_peer vdd vdds_peer 0 en pm vg_peer vk_peer vt_peer vout_peer monitor
Xpd_peer vdd 0 en enb_peer vdds_peer vg_peer vbn_peer iptat_peer vout_peer powerdown
XCload_peer vout_peer 0 cap_cmim w=36.3u l=36.3u
Iac_peer 0 min_peer dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* bias of both mirrors
let vdd_v = v(vdds)
let iin_ua = i(vin) * 1e6
let iout_ua = i(vout) * 1e6
let vin_v = v(min)
let peer_iin_ua = i(vin_peer) * 1e6
let peer_iout_ua = i(vout_peer) * 1e6
let peer_vin_v = v(min_peer)
echo "iin_ua = $&iin_ua"
echo "iout_ua = $&iout_ua"
echo "vin_v = $&vin_v"
echo "peer_iin_ua = $&peer_iin_ua"
echo "peer_iout_ua = $&peer_iout_ua"
echo "peer_vin_v = $&peer_vin_v"

* headroom of the modified mirror's devices
let m1_vsd_v = v(vdds) - v(xmirror.n2)
let m3_vsd_v = v(xmirror.n2) - v(min)
let m5_vds_v = v(xmirror.n5) - v(min)
let m2_vsd_v = v(vdds) - v(xmirror.n3)
let m4_vsd_v = v(xmirror.n3) - v(mout)
let mout_v = v(mout)
echo "m1_vsd_v = $&m1_vsd_v"
echo "m3_vsd_v = $&m3_vsd_v"
echo "m5_vds_v = $&m5_vds_v"
echo "m2_vsd_v = $&m2_vsd_v"
echo "m4_vsd_v = $&m4_vsd_v"
echo "mout_v = $&mout_v"

* A mirror counts as running when it takes 1.5 to 3 uA, copies it at two within 5 %
* and holds its input at least 0.2 V from either rail. A dead core or a mirror
* stuck off can read a low Rin, so we print no resistance for it.
let alive = (iin_ua gt 1.5) and (iin_ua lt 3) and (abs(iout_ua / (2 * iin_ua) - 1) lt 0.05) and (vin_v gt 0.2) and (vin_v lt vdd_v - 0.2)
let peer_alive = (peer_iin_ua gt 1.5) and (peer_iin_ua lt 3) and (abs(peer_iout_ua / (2 * peer_iin_ua) - 1) lt 0.05) and (peer_vin_v gt 0.2) and (peer_vin_v lt vdd_v - 0.2)

* 1 A into each input in turn, so v(in) reads ohms
ac dec 10 10 100meg
alter @iac[acmag] = 0
alter @iac_peer[acmag] = 1
ac dec 10 10 100meg

* both inputs against frequency, on the second sweep's scale
setplot ac2
let zin = mag(ac1.v(min))
let zin_peer = mag(v(min_peer))
wrdata rin.dat zin zin_peer

* The figures are read at 100 Hz, index 10 of the sweep, so the index must follow any change of the sweep.
setplot op1
if abs(ac2.frequency[10] - 100) > 1e-6
  echo "Error: the sweep has no point at 100 Hz"
end
let rin = ac2.zin[10]
let peer_rin = ac2.zin_peer[10]

if alive
  echo "rin_ohm = $&rin"
else
  echo "modified mirror is off its bias point, no rin_ohm"
end
if peer_alive
  echo "peer_rin_ohm = $&peer_rin"
end
if alive and peer_alive
  let ratio = peer_rin / rin
  echo "rin_ratio = $&ratio"
else
  echo "a mirror is off its bias point, no rin_ratio"
end
.endc
.end
