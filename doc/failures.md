# Design failures

Each note is a failure met while designing, with its cause and fix. The numbers come from ngspice runs of the cells at the corner named, made with a scratch harness of the blocks while designing.

## OTA inputs swapped

The first core latched at 374 µA with `vg` at 0.33 V. The OTA's output is on the drain of the device whose gate is the inverting input, and we had put `vb` on that gate, so the loop had positive feedback. The fix was to put `vb` on the gate of the diode-side device.

## OTA systematic offset

With the OTA load at the core source's size (1.5 µA in a 1 µA unit) the OTA balanced 13 mV away from the `vg` the core needs. At an OTA gain near 30 this gave about 1 mV of input offset, 2 % of ΔVBE. The load now runs at the source's current density (15 µm for 1.5 µA), and the offset is about 0.3 mV at typical.

## Follower in triode

The follower's drain cascode first took its gate from one long NMOS diode, which sat at only 0.54 V. The follower then had 3 to 10 mV across it and the fitted error at typical was 2.7 °C. The diode now stands on a second, weak-inversion diode, so the cascode gate is at 0.8 to 1.0 V and the follower keeps 0.15 to 0.25 V.

## M5's gate bias too low

A narrow PMOS diode (0.5/4 µm) for M5's gate put the mirror input at 0.14 V at the slow corner, which crushed the core's cascoded sink MNc. The diode is now wide (20/2 µm), and M1 and M2 are four times wider, so the mirror input sits at 0.36 to 0.44 V at the slow corner.

## Start-up device left on

With a 20 µm pull-up and a half-size sense device, the sense node did not fall far enough and the kick device kept feeding `vg`. The core current then bent by 17 °C at typical. The pull-up is now 60 µm long, the sense device a whole `vbn` unit, and the kick device 20 µm long, so its leakage at the fast corner is about 1 nA. Both long devices are series stacks of 10 µm units, because the kit's MOS model holds only to 10 µm (design review case C6).

## IB2 reference stack crushed at 1.08 V

The first IB2 reference stacked two PMOS diodes over a cascoded sink. At the slow corner the sink's cascode had 0.13 V left, IB2 fell short of IB1, and the copy error reached 1.8 %. The cascode bias for IB2 now comes from its own branch with a wide upper diode, and the copy error at the slow corner is under 0.1 %.

## NMOS drain-induced threshold shift

The kit's `sg13_lv_nmos` at 1 µA in weak inversion has an Early voltage of only 1.5 to 2.5 V, even at L = 8 µm. Every NMOS copy therefore depends on its drain voltage. The core's sink MNc copies MNd with a matched cascode (MNc's drain held at MNd's VGS), and the cascodes are 4 µm long. The copy ratio still bows by about 0.1 % at the fast corner, which leaves about 0.65 °C of curvature in the mirror's input current there. This is still open.

## Supply shift

The supply row allows 0.5 °C of output change from 1.08 to 1.32 V at 27 °C. The first complete sensor moved by 1.1 °C at typical and 1.7 °C at the slow corner in the `supply` bench. It took four attempts, and the fourth meets the row at every corner.

1. The follower's cascode gate was fed by an uncascoded `vbn` sink whose drain followed vdd, so the gate rose 32 mV over the sweep and the follower's DIBL moved vout by 2 mV. The gate is now fed from a `vg` PMOS copy into a shorter diode stack (0.79 to 0.92 V), and MNr and MNf are 1 µm long, which cut the follower's part to about 0.4 mV.
2. M5's gate bias was taken from vdd, so the mirror input node, and with it the drain of the core's sink MNc, followed vdd. The NMOS cascode could not hold MNc's current against that (drain-induced threshold shift again). The gate bias now comes from vss (a replica of M5 over a diode), and the input node moves by under 5 mV.
3. The core's bias copy MPc had its drain at 0.41 V and MP2 at 0.70 V, so their currents followed vdd differently and the copy changed by 0.6 % over the sweep. A third diode in the MNd stack lifts MPc's drain near `vb`, which brought the change to about 0.2 % at typical and slow.

After these the row read 0.44 °C at typical, 0.61 °C at slow and 1.10 °C at fast. The rest came from the channel-length modulation of the core's PMOS sources, which differed between MP2 and MPc at the fast corner.

4. Every PMOS source of the core (MP1, MP2, MPc) now has a cascode on one gate `vk`, which a narrow PMOS diode holds about 0.57 V below vdd. The bottom devices keep 0.12 V at the slow corner and -20 °C (0.15 V with the first 1 µm diode, widened to 1.5 µm for design review case C3), and the third diode of MNd's stack is gone. With the 1 µm diode the row read 0.11 °C at typical, 0.05 °C at slow and 0.20 °C at fast (`signoff sim signoff/tsense.toml supply`, each corner). The next section has the final figures.

## Follower feed cascode made the supply shift worse

With the core cascoded we also put the follower cascode's gate feed (XMKq) on a `vk` cascode. The supply row went from 0.11 to 0.22 °C at typical and from 0.20 to 0.30 °C at fast. A scratch sweep of the blocks at 27 °C, 1.08 to 1.32 V, split the shift. The core current still fell 0.09 % at typical, the mirror took off another 0.07 %, and the follower's own offset moved vout up 0.32 mV, because its drain cascode MNfc has vdd on its drain.

The 0.09 % of the core came from the OTA. Its input offset moved 52 µV over the sweep (va - vb), which is 0.1 % of ΔVBE. Making the OTA's PMOS load 4 µm long (30/4 µm, same density) cut that to 34 µV.

The feed cascode itself had only 40 to 50 mV across it at 1.08 V, because the gate diode stack sits near 0.9 V (design review case C2), so it ran in triode and did little. We removed it. With the plain feed, the longer OTA load, the 1.5 µm `vk` diode of case C3 and the gate diode of the next section, the row reads 0.04 °C at typical, 0.10 °C at slow and 0.13 °C at fast on the drawn core, and at most 0.25 °C at the crossings (`make crossings`, slow MOS with bcs passives).

## Follower feed squeezed at a crossing

The first `make crossings` run on the drawn core met every row, but the supply row read 0.49 °C at slow MOS with bcs passives (27 °C, against 0.5 °C). Earlier that crossing had read 0.29 to 0.32 °C. The follower cascode's gate diode had just become a stack of three 8 µm units (design review case C6), and the body effect of the upper units lifted its gate `nk` to 0.98 V. The feed XMKq was then left 96 mV at 1.08 V, close to triode, so `nk` moved 18 mV over the supply sweep and the follower's drain-induced shift moved vout by 0.9 mV. The units are now 0.6 µm wide in place of 0.5 µm. The feed keeps 124 mV at that crossing, the follower still keeps 120 mV at fast MOS with wcs passives and 85 °C, and the supply row at the crossing reads 0.25 °C.

## Core loop margin after the longer OTA load

The 30/4 µm load doubled the gate area at the OTA's mirror node, and the core loop's phase margin fell from 69 ° to 46 ° at the fast corner (`loop` bench). The compensation capacitor went from 36 to 51 µm square (about 4 pF), and the margin is back to 58.5 ° at fast and 63 ° at slow (`loop` bench on the schematic, before the core was drawn).

## Mirror loop margin

The mirror's loop through M5 had 49.9 ° at the fast corner on the schematic, and extraction adds capacitance at `n5` and the input node. A 28 µm square cap_cmim from vdd to `n5` (about 1.2 pF) makes `n5` the dominant pole. The margin is now 66 ° at fast and 63 ° at slow, and the unity-gain frequency dropped from 4.7 to 2.9 MHz at fast (`loop` bench on the schematic, before the core was drawn). A 20 µm capacitor gave only 60 °, which left too little for the extraction.

## Peer mirror out of step

When M1, M2, M3 and M4 of `fvf_mirror` were widened, the conventional peer kept the old sizes, so the `mirror_rin` comparison was made against a different mirror (56 kΩ). The peer now has exactly the modified mirror's sizes again and reads 25 to 30 kΩ (`mirror_rin`, all three corners). The ratio still exceeds 47 at every corner.

## Supply shift returned with the 3 µA OTA tail

Narrowing the OTA's tail from 8 to 6.9 µm, for 3.0 µA in place of 3.8 µA, took the supply row from 0.09 to 0.45 °C at the slow corner with the old output stage (`signoff sim` of `supply`, extracted core). A scratch sweep of the blocks from 1.08 to 1.32 V split it. With the 8 µm tail the core and mirror moved vout by -0.56 mV at typical, and the follower by +0.49 mV, because its cascode MNfc has vdd on its drain and moved the follower's drain by 10 mV. The old row had met its limit by the two cancelling. With the 3 µA tail the core's part changed sign (+0.12 mV), so both added up.

Making MNfc and the follower longer did not help, because the kit's NMOS shows about 30 mV/V of gate-source change against drain voltage at 1, 2 and 4 µm alike. The fix was to regulate the follower's drain. MNa, with its gate on the follower's drain and its source on vout, drives MNfc's gate, so the follower's drain sits one VGS of MNa above vout whatever vdd does. The follower's part fell to under 0.03 mV, and the row now reads 0.09 °C at typical, 0.19 °C at slow and 0.004 °C at fast (scratch `supply` runs on the extracted core). Because the follower's drain now follows vout over temperature as well, the fitted error at typical fell from 0.55 to 0.37 °C.

## MOS capacitor for the output filter

An sg13_lv_nmos capacitor of 10 x 10 µm gives 1.2 pF, eight times the density of cap_cmim, and keeps over 1.1 pF at the slow corner and -20 °C. Its gate current at 0.6 V is 6.2 nA at the fast corner and 85 °C, so the 20 pF filter would draw about 100 nA out of the node above Rout against a limit of 0.4 nA (0.01 % of the branch). The filter is cap_cmim (ngspice operating points of the kit's model, made while choosing).

## Power-down current with clamps alone

With only the clamps on `vg`, `vbn`, `iptat`, `vout` and `nk`, the sensor drew 27 nA with en low at typical and 27 °C, against 10 nA. The kit's NMOS leaks about 0.25 nA per µm of width at 1.2 V and 27 °C, a hundred times more than its PMOS, and three NMOS paths stayed between the rails: the follower and its cascode (13 nA), the OTA's input pair and tail from the clamped `vg` (5.9 nA), and the core's and mirror's sinks below the clamped mirror input (3.9 nA). Each carries microamps at a weak-inversion gate voltage, so no clamp can turn it off harder. A PMOS header from vdd to the sensor's rail `vdds` now cuts them all, and the power-down current is 0.3 nA at typical (`idd_off` bench).

## A mismatch draw with no cold operating point

The first `make mismatch` run of the second version lost one of its 300 runs at the slow corner (sample 279). ngspice found no operating point at -20 °C, the first point of `tempsweep`, and stopped in an HBT of the extracted core with "timestep too small" after gmin and source stepping had failed. The same draw had converged before the start-up's sense hold became three devices, so the failure was numerical. `tempsweep` now sweeps from 85 down to -20 °C, reaching the cold end by continuation, and the same draw then converged (ngspice on that run's deck).

## Mode change kicked the filter

With the first monitor cell, vout took 5.2 µs at typical and 5.7 µs at the slow corner to settle within 0.1 °C after pm fell, against 5 µs (`mode_change` bench at each corner). vout reached the temperature follower's source within 0.1 µs. The tail was the 20 pF filter on `mout`, which the mode change had moved by 1.1 to 1.6 mV (about 1 °C) and which recovers with its own 2 to 2.5 µs. Scratch runs of that deck, each holding one bias net with a 1 µF capacitor, traced the kick to `vbn`, and it took two changes to remove it.

1. The monitor follower's sink was two `vbn` units switched at their drain. As that drain swung between 0 and 0.33 V, their gate charge moved `vbn` by about 3 mV, which the core's sink MNc passed on to the mirror's input. The sink now has a bias diode of its own, fed by a switched PTAT copy, and does not touch `vbn`. The slow corner still read 5.4 µs.
2. The rest came through `vg`. The monitor's 2 µA feed was two of the core's 10/2 µm source units, and their gate charge changes as they enter and leave saturation, which moved `vg` by about 3 mV and the core's copy MPc, and with it `vbn`, for a fraction of a microsecond. The feed is now one 10/1 µm device under a 10/0.5 µm cascode, and the sink's bias a 5/1 µm one, a quarter of the gate area. The row reads 2.0 µs at slow, 2.4 µs at typical and 2.5 µs at fast (`signoff sim signoff/tsense.toml mode_change`, each corner), and the spread of the monitor reading in the 40 mismatch runs at typical went from 3.8 to 3.4 mV rms (`monitor` bench with `--samples 40` at typical, before and after).

## The monitor's slope factor

A free least-squares fit of the model's monitor voltage as a threshold with a linear temperature coefficient plus nm VT ln(I / I(27 °C)) gave nm of -3.3 to -3.7 at every corner (the `model` bench at each corner, with that fit in place). The reading bends slightly the other way from the logarithm over -20 to 85 °C, where that term is nearly a straight line, so the fit traded one for the other. The `model` bench now takes nm from MNm's own current over its conductance at 27 °C and gives the threshold a quadratic term. The straight-line threshold with the same nm left 1.1 to 1.2 mV between model and transistors (the same bench, with that form), and the quadratic one leaves 0.02 to 0.04 mV (`model_monitor` row of the run in the README).

## The model's power-down sweep at the slow corner

Once the `monitor` cell was wired into the model's block deck, its power-down sweep over temperature stopped at the slow corner with "timestep too small" at -20 °C, its first point. It now sweeps from 85 down to -20 °C, as `tempsweep` does, and converges at every corner with the same figures at typical.

## The monitor leaked in temperature mode

With its gate clamped, the monitor follower (16/1 µm) still drew 0.32 µA from `vdds` into the clamp on its source at fast and 85 °C in temperature mode, against 0.01 µA at typical (`currents` deck). A PMOS switch in its drain, off in temperature mode, brings the monitor cell to 14 nA there. The clamps that hold the monitor's nodes in temperature mode leaked up to 0.019 % of their nets' currents at the fast corner in monitor mode, and 0.011 % on the sink's 1 µA bias at fast MOS with wcs passives and 1.08 V (`make crossings`). They are now stacks of short devices, three on the bias, and the worst figure of the new `mode_leakage` row is 0.0094 %, from the open monitor switch in temperature mode at that crossing.

## The OTA's share of the output noise

The OTA's four devices carried 16.9 % of the output noise power at typical (16.7 % at slow, 17.9 % at fast), against the 5 % wanted before the OTA was drawn (`noise_devices` deck on the schematics at each corner, at commit 45cb787). Four sizings were tried, each with the `loop` bench at tt, slow and fast and the `noise_devices` deck at typical, all with the tail kept at 3 µA because the supply current stood at 29.6 of its 30 µA.

1. Pair 64/4 µm with the 30/4 µm load: 11.0 %, but the core loop's margin fell to 57.0, 59.9 and 53.8 degrees from 64.6, 66.8 and 62.5.
2. Pair 128/4 µm and load 60/8 µm: 11.9 %, and the larger load put a pole at `n1` that left 15 to 22 degrees. With Cc at 7.8 pF, twice the area, it read 8.7 % and 32 to 41 degrees.
3. Pair 192/1 µm and load 22.5/3 µm: 10.6 %, but the pair sat so low that the supply row read 0.56 °C at slow against 0.5, and the start-up deck stopped with "timestep too small" at slow.
4. Pair 96/2.5 µm and load 22.5/3 µm, the one kept: 11.5 % at typical (12.1 % at slow, 11.2 % at fast), with the margin at 66.9, 69.0 and 64.4 degrees on the schematics.

Of the 11.5 %, about 4.8 % is flicker and 7.1 % the channel noise of the pair and the load, which is white up to the filter's pole. In weak inversion that part is set by the 1.5 µA in each side and does not fall with area, so only more tail current lowers it, and the budget has no room for it. A load at a W/L of 5 or less would cut the load's share, but the operating point then also solves with `vg` near vss and the core above 100 µA. The share stays open in the pending list. The kept sizing costs margin elsewhere: the supply row reads 0.27 °C at slow against 0.20 °C before, and the 1.0 V stretch row 0.83 °C against 0.17 °C (`tempsweep` and `supply` at each corner, before and after, with the OTA extracted after).

## No operating point with the output stage extracted

With `out_stage` extracted in `signoff/tsense.toml`, the `settle` deck found no operating point at the fast corner ("Transient op failed, timestep too small"), so `settle` and `settle_monitor` gave no value there. The extraction leaves each rppd body as a node with only capacitors on it, and sign-off ties such a node to ground through 1e15 Ω, which is below ngspice's pivot tolerance. The output stage has 88 of them (80 units and 8 dummies), the core 4. The same deck converged with those nodes removed, with the tie at 1e12 Ω, or with `rshunt=1e12` among the options (scratch copies of the configuration at fast). Every configuration first set `rshunt=1e12`, which puts 1 TΩ from every node to ground. It moved `idd_off` at typical from 0.348 to 0.386 nA and `settle` by less than 0.001 °C. With it, one of the 40 mismatch runs of the monitor's planted slip (tt, sample 3) still found no operating point in the monitor's configuration, where only the monitor is extracted, so sign-off counted that run as giving no value and the faults check stayed open (clean-clone CI runs of 38bb738 and 3921c02). That run converges with 1e11 Ω and with no shunt (`signoff sim` of the slip's first three draws with each), so the monitor's configuration sets `rshunt=1e11`. The others keep 1e12, because at 1e11 the shunts alone raise `idd_off` at typical to 0.80 nA (`signoff sim` of `idd_off` at tt with 1e11 in the sensor's configuration).

## Drawing the leaf cells

- The start-up's sense device XMNs was first drawn as four 2 µm fingers. That passed LVS, but the fingers simulate as separate narrow devices, which put the sense node higher, and the hold stack's leakage at fast and 85 °C rose from 0.0068 % to 0.0097 % of the pull-up current against the 0.01 % limit (`leakage` in the power-down configuration, before and after). It is one 8 µm finger, as in the netlist, and the extraction then reads 0.0068 %.
- Rout's units at the generator's own 0.98 µm pitch failed EXTB.b, because the EXTBlock that the project adds around each unit left 0.08 µm between neighbours against 0.31 µm. They sit at a 1.3 µm pitch. The generator's Metal2 pads on 0.5 µm units were under Metal2's minimum area (M2.d, 175 errors in the kit's deck), so the units are drawn without them and joined on Metal1.
- The monitor's planted slip first stopped the monitor bench instead of failing its row. With the slip, LVS fails and the extraction's inner nets lose their schematic names, so `tsense.deck` found no device for the feed's cascode. The inner nets `mg`, `s1` and `s2` are now labelled in the monitor's top cell, and the output stage's `nr`, `nd`, `nk`, `ns` and `ncs` likewise.

## The macro's vdd feed dropped 1.6 mV

The first drawing of the macro fed the power-down header, which carries the whole supply current, through one via of each level: Metal4 strap to Metal3, Metal3 to Metal2 and Metal2 to the header's Metal1, then along the 0.16 µm Metal1 of its well tie. On the macro extracted with its wire resistance, the largest drop from the vdd pin to a device terminal was 1.57 mV at the fast corner and 85 °C in monitor mode, against 1 mV (`supply_drop` bench of `signoff/tsense_straps.toml`, run on the drawing before commit 4699902). The kit's extraction rules give each via about 9 Ω, so the chain of single vias and the narrow tie alone made up most of it. The power-down cell now has a Metal2 strap over its well tie with a via on each of the header's source columns (1.17 mV in the same bench), and the macro lands the vdd feed on it with two Metal2 vias and a 0.6 µm Metal3 run with eight Metal3 vias to the strap. At commit 4699902 and in the clean-clone CI run of 34a080b the bench reads 0.51 mV on vdd and 0.39 mV on vss.

## A monitor draw without the top cell's wire loads

Once the estimated wire loads left the top cell's netlist, the `monitor` bench's mismatch draw 22 at typical found no operating point at 85 °C, the first point of its sweep ("Transient op failed, timestep too small"), so `monitor_tt` gave no value in `signoff/tsense.toml` (`signoff sim` of the monitor bench at typical with 22 draws, at commit 4699902 with this change's deck edits not yet committed). The same draw converged with the earlier netlist and its loads, and with the shunt on every node at 100 GΩ instead of 1 TΩ (ngspice on that draw's deck, each way). With the bench's own shunt, `signoff/tsense.toml` passed in full at that state and in the clean-clone CI run of 34a080b. The bench now sets 100 GΩ itself, as the monitor's own configuration does. Its figures are voltages, which 4 pA into a node cannot move.

## Drawing the macro

The first drawing of the top layout had 20 errors in the kit's DRC deck, all at ports, although LVS matched. Several via stacks landed a few tenths of a micron beside a via that the leaf cell already had on the same net, so two via squares overlapped (V1.a and M2.c1) or stood too close (V2.b). Others put a 0.6 µm Metal2 landing between two of the power-down cell's straps (M2.b) or a Metal1 landing next to another net's via (M1.b). Each port is now reached from the leaf's own Metal2 or Metal3 where it has one, the stacks between straps have their landings along x, and the monitor has a `vg` tab where the macro's wire comes down. The DRC check has passed since (`signoff run signoff/tsense_macro.toml --only drc` before commit 4699902, and the clean-clone CI run of 34a080b).
