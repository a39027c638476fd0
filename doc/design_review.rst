Design review
=============

The plan was reviewed before design work, and again later by a second reading of the plan and the specification. The supply change that cascodes the core's sources on ``vk`` (case C1) got a fresh review from the specification, the plan and the cells alone, without simulation results, which gave cases C2 to C7. Every case found there was low in severity. The landed first version was then read with decks of the review's own on the extracted core (cases L1 and L2), and the plan of the second version, with its output filter, power-down pin and budget, by a reviewer who had only the specification, the plan and the first version's cells (cases V1 to V5). The landed second version was read with decks of the review's own (cases L3 to L5), and the plan of the third version by a reviewer who had only the specification, the plan and the landed project (cases W1 to W5). Each fault below was shown on a concrete case. The figures of the fixes of cases L1 to V5 come from the clean-clone CI run of commit 689b8c4 and its ``make datasheet``. The table keeps the failing case, its severity, the fix (or the reason for none) and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical, 27 °C, vdd from 1.08 to 1.32 V. Uncascoded mirror bias sources whose drains follow vdd move about 12 nA each, which moves vout by about 3.6 °C against the 0.5 °C supply row.
     - high
     - IB1 and IB2 are small and cascoded, and both are copies of cascoded ``vbn`` sinks. They carry 0.373 and 0.375 µA at typical, not the planned 0.5 µA, and IB2's cascode has only about 50 mV across it, so it runs in triode and its drain is not matched to IB1's (case V4). Their difference is about 0.1 % of the input current.
     - ``supply`` bench at every corner, ``mirror_copy`` at the slow corner, and the bias-source table of the datasheet (``currents`` deck, schematic run).
   * - R2
     - A signed figure against a lone maximum: a mirror copying 0.4 % low fails falsely, one at +0.2 % cold and -1.5 % hot passes falsely. A peer built by deleting M5 alone has a dead gate node and a megaohm input resistance.
     - high
     - Every figure held to a maximum is the worst magnitude over its sweep. The peer is a conventional FVF mirror that carries its own 2 µA, and the ``mirror_rin`` deck checks its operating point before it prints the ratio.
     - pytest cases of the fit (errors of both signs, both orders), the ``mirror_rin`` deck's operating-point check.
   * - R3
     - Every corner at 27 °C. With M1 and M3 at equal density, M5 keeps only about 0.1 V and the input resistance lands at 570 to 760 Ω, with little margin to 1 kΩ.
     - medium
     - M3 runs at twice M1's density and M5 is long (4 µm). M5's gate bias was planned so that M5 keeps 0.25 to 0.3 V and M1 0.2 V. In the clean-clone CI run of commit 148fc7f M5 keeps 0.31 V (slow) to 0.70 V (fast) at 27 °C. M1 and M2 are wide enough that the mirror input stays above 0.35 V at the slow corner.
     - ``mirror_rin`` at every corner, which also prints the mirror's headroom. The datasheet lists that operating point at each corner (Mirror operating point).
   * - R4
     - Every corner, -20 to 85 °C. The npn13G2 ideality drift alone leaves a bow of about 0.4 °C after the fit. A copy error that is zero at both ends and 1 % in the middle leaves 3.1 °C while the copy row still passes.
     - medium
     - The error budget carries 0.4 °C for the ideality drift, and the model has it as a term of its own. ``mirror_copy`` prints the copy error's end-to-end drift and its bow as well as its worst value.
     - ``tempsweep`` at typical, ``mirror_copy``'s drift and bow, and the ``model`` row, whose Verilog-A model carries the drift as ``nf`` and ``tnf`` taken from the core at each corner.
   * - R5
     - Slow corner, 100 µs ramp to 1.08 V. Timed from zero, the 100 µs start-up limit leaves about 4 µs for the loop.
     - medium
     - The start-up time counts from the moment vdd reaches its final value, and the deck says so.
     - ``startup`` bench, 1 µs and 100 µs ramps at every corner.
   * - R6
     - Any run once the core is drawn. A models configuration simulates the schematic unless a cell has its layout key, and it runs no DRC or LVS.
     - medium
     - Each drawn cell gets its ``layout`` key with ``parasitics = "c"`` in the sensor's configuration, and its own configuration of kind analog.
     - ``signoff/ptat_core.toml`` and ``signoff/fvf_mirror.toml`` (DRC, LVS, ``fit_error`` and ``mirror_rin`` on the extracted cell), and every row of ``signoff/tsense.toml`` on the extracted core.
   * - R7
     - Slow corner, load 0.3 V above vout. A 5 µm follower and replica put about 1.5 pF on the node above Rout (107 kΩ), which leaves 0.23 °C after 1 µs.
     - medium
     - MNr and MNf are 1 µm long, and their gates put about 0.25 pF on the node above Rout (ngspice operating point at typical). Since the second version that node also carries the 20 pF filter (case L1), so the kick through MNf's gate is divided down further. The follower's drain cascode MNfc takes its gate from the regulator MNa, which holds the follower's drain one VGS above vout.
     - ``settle`` bench at every corner, load above and below.
   * - R8
     - Slow corner at 1.0 V. With the node above Rout at 0.80 V the mirror output has no margin at -20 °C.
     - medium (stretch)
     - The node above Rout stays at or below 0.75 V at the slow corner.
     - ``low_supply_stretch`` row at every corner.
   * - S1
     - The start-up device cut off too early in a 1 µs ramp leaves the core at zero current and vout near 0 V. That is also its final value, so a start-up time taken against the run's own final value reads about 0 µs and passes. The idd row, with only a maximum, passes too.
     - high
     - The ``startup`` deck takes its target from a DC operating point at the same supply and temperature with the core current checked, and times until vout enters and stays within 0.1 °C of it. A run that never gets there fails.
     - ``startup`` bench at every corner.
   * - S2
     - vdd from 1.08 to 1.32 V at 27 °C. An IB2 copied from ``vg`` with its drain following vdd loses about 8 nA of 0.5 µA, because the OTA lowers vdd - vg to hold the core current, which is 1.2 °C against the 0.5 °C supply row.
     - high
     - IB2 is copied from a PMOS diode fed by a cascoded ``vbn`` sink, the same kind of source as IB1, so neither follows ``vg``.
     - ``supply`` bench at every corner, ``mirror_copy`` at the slow corner.
   * - C1
     - Slow corner, -20 °C, supply ramped to 1.08 V in 1 µs or 100 µs. If the diode that makes ``vk`` is fed by a ``vbn`` sink, that sink is off until the core runs, ``vk`` rises with the ramp, and the cascodes hold the core off. The plan's estimate was about 6 ms.
     - high
     - The sink XMVs under the ``vk`` diode is mirrored from its own uncascoded ``vg`` copy (XMVp into XMVn), so the start-up kick on ``vg`` pulls ``vk`` down with it. ``vk`` has no capacitor to vdd.
     - ``startup`` bench with both ramps at every corner and at the crossings, which also prints vdd - ``vk`` after each ramp. Its ``.op`` at the slow corner prints the core current. With the sink moved to ``vbn`` in a scratch copy of the schematic (``signoff sim`` of ``startup`` at slow, with the first 1 µm ``vk`` diode), the output never settled within the bench's 301 µs.
   * - C2
     - 1.08 V at every corner. The cascode added on the follower cascode's gate feed (XMKqc on ``vk``) has only 40 to 50 mV across it, because the gate diode stack sits near 0.9 V. It runs in triode and rejects the supply about three times instead of about fifty.
     - low
     - XMKqc is removed and the feed is a plain ``vg`` copy again. In the second version the diode stack is gone too, and the feed XMKq drives the regulator MNa, which sets ``nk`` (see the design-failure notes, supply shift returned with the 3 µA OTA tail).
     - ``supply`` bench at every corner and at the crossings.
   * - C3
     - Slow corner, -20 °C, 1.0 V. With ``vk`` from a 1/4 µm PMOS diode the core's bottom sources keep 0.15 V, which leaves their cascodes about 0.1 V at 1.0 V, at their saturation limit.
     - low
     - The ``vk`` diode XMVd is 1.5 µm wide. The bottom sources keep 0.12 V and the cascodes 0.20 V at 1.08 V and 0.13 V at 1.0 V (a scratch operating point of the schematic at slow and -20 °C).
     - ``low_supply_stretch`` at every corner and at the crossings.
   * - C4
     - The new net ``vk`` has no estimated wire load in the top cell.
     - low
     - None needed. Once XMKqc was gone (C2), ``vk`` stays inside the core, and the extracted core carries its wiring.
     - ``startup`` bench, which probes ``vk`` on the extracted core.
   * - C5
     - The capacitor on ``n5`` lowers the frequency up to which the input resistance stays under 1 kΩ to about 32 kHz.
     - low
     - None needed. The ``mirror_rin`` deck reads the input resistance at 100 Hz, where it is the DC figure.
     - ``mirror_rin`` at every corner.
   * - C6
     - Three devices are longer than the 10 µm to which the kit's MOS model holds (XMKd at 24 µm, XMNk at 20 µm, the start-up pull-up at 60 µm).
     - low
     - Each is a series stack of units of 10 µm or less (two and six 10 µm units). XMKd left the design with the second version's output stage.
     - ``tempsweep`` and ``startup`` at every corner.
   * - C7
     - The plan's block table lists ``out_stage`` without ``vk`` and its supply total leaves out the ``vk`` generator.
     - low
     - With C2, ``out_stage`` has its old ports again, and the second version adds only ``enb``. The supply current is taken from the ``idd`` bench, not from the plan's sum.
     - ``idd`` at typical.
   * - L1
     - Every corner, ripple at the sensor's own vdd pin. Rejection was -17 dB at 1 MHz and -7 dB at 3.2 MHz at typical, near the mirror loop's unity-gain frequency, where ``n5`` follows the rail. A 120 mV rail step in 10 ns moved vout by 32 mV for 0.6 µs. The output noise into 2 pF was 0.74 °C rms, so a single sample scattered ±2.2 °C at 3σ. The datasheet's -32.9 dB at 1 MHz had been referred to the source behind the benches' 10 Ω and 100 nF.
     - high
     - A 20 pF cap_cmim from the node above Rout (``mout``) to vss in ``out_stage``. An sg13_lv_nmos capacitor was rejected for its gate current (design-failure notes). The ``psrr`` deck now puts the ripple at the pin, and the datasheet gives the 120 mV step.
     - ``psrr`` (at least 30 dB) and ``noise`` (at most 0.3 °C rms) rows at every corner, the ``settle`` and ``startup`` rows with the capacitor in place, and the ``supply_step`` deck of ``make datasheet``.
   * - L2
     - Typical, 27 °C: 32.2 µA, 44 µA at fast and 85 °C. The follower's sink carried 9.5 µA, because its drains sat at vout against MNd's 0.2 V, and the OTA's tail 3.8 µA. IB1 and IB2 carried 0.375 µA, not 0.5 µA.
     - medium
     - The follower's sink is cascoded on a bias of its own (XMSc over eight ``vbn`` units, its gate from XMSq into the diode XMSb), which holds its drains at 0.14 to 0.21 V over the corners (scratch operating points made while sizing it) and gives 8.1 µA at typical. The OTA's tail is narrowed to 6.9 µm for 3.0 µA. The sensor draws 29.6 µA at typical and 40.8 µA at fast and 85 °C. The documents give the real bias currents (V4).
     - ``idd`` and ``idd_budget`` (at most 30 µA at typical) rows, and the datasheet's current split from the ``currents`` deck at typical and 27 °C and at fast and 85 °C.
   * - V1
     - en low, typical, 27 °C, against 10 nA. With ``vbn`` clamped the start-up's sense device is off, the sense node rises, and the kick device pulls 0.3 to 0.6 µA out of the ``vg`` clamp.
     - high
     - The pull-up chain takes its gates from ``enb``, and XMNh1 to XMNh3 hold the sense node low in power-down. The header that was added for the power-down current (design-failure notes) also takes the start-up's supply away.
     - ``idd_off`` row at typical, ``enable`` row at every corner, and the ``leakage`` bench's figure for the sense hold.
   * - V2
     - en falls at typical, 27 °C. The filter holds ``mout`` near 0.6 V for hundreds of microseconds, so the follower keeps driving the vout clamp, about 5 nA for good.
     - medium
     - XMKc clamps ``nk`` to the follower's source, which the monitor's mode switch ties to vout whenever en is low, and XMco clamps vout to vss, so MNfc is off in power-down, and the header cuts the follower's supply. ``idd_off`` is averaged from 1.1 to 1.3 ms after en falls.
     - ``idd_off`` row.
   * - V3
     - pm high to low at typical, 85 °C, with the temperature follower parked by cutting its drain. Its source then sits at the monitor's level and its channel holds 50 to 150 fC, which returns to ``mout`` when pm falls: 2 to 6 °C that decays with the filter's 1.9 µs, so 0.1 °C takes 6 to 8 µs against 5 µs.
     - medium
     - Each follower keeps its own source node and sink, and the monitor cell's CMOS switches, which carry no DC current, put one of the two sources on vout, so the temperature follower and ``mout`` never move. Building it showed two more paths onto ``mout``, through ``vbn`` from a sink switched at its drain and through ``vg`` from the monitor's PTAT feed, and both are closed (design-failure notes). MNm has 2.6 µm² of gate and the replica and its follower 32 µm² each. The feed's cascode keeps its headroom over the replica and MNm at 1.08 V, -20 °C and the slow corner.
     - ``mode_change`` row in both directions at every corner, ``monitor_tt`` in 40 mismatch runs, ``monitor_slow``, ``monitor_fast`` and ``monitor_headroom`` (the cascode's margin over saturation, at every corner).
   * - V4
     - Slow corner, 1.08 V, -20 °C. Every device that sets IB1, IB2 and IB2's cascode gate lies inside the drawn ``fvf_mirror``, so bringing them to 0.5 µA with saturated cascodes means redrawing it.
     - medium
     - IB1 and IB2 stay as drawn. The datasheet gives their currents (0.373 and 0.375 µA at typical, 0.545 and 0.548 µA at fast and 85 °C) and IB2's cascode voltage (about 50 mV, in triode) from the ``currents`` deck on the mirror's schematic. They are mended when ``fvf_mirror`` is redrawn.
     - ``mirror_copy`` row at the slow corner and the datasheet's bias-source table.
   * - V5
     - Every current scales with VT ln 8 / R1, so 30 µA at typical becomes about 40 µA at fast and 85 °C, and the plan's 40 µA left no room for the copies whose drains follow vdd.
     - low
     - The budget expects about 42 µA at fast and 85 °C. The sensor draws 40.8 µA there.
     - The datasheet's current split at fast and 85 °C (``currents`` deck).
   * - L3
     - The 40 fixed seeds of ``tempsweep`` at the fast corner. The worst fitted error was 0.74 °C (σ 0.135 °C) against 0.49 °C at slow, where the locked mismatch row runs, because a threshold mismatch between weak-inversion copies scales the current by exp(ΔVth / n VT), a gain that follows 1/T and that the fit leaves partly as curvature.
     - medium
     - A row of the project's own holds every one of the 40 runs at the fast corner to 1.0 °C. With the parabola cancelled in Rout and every leaf extracted, the worst of them is the figure in the README's results. The 300-run record at slow and fast and the devices whose mismatch drives the spread come with the assembled macro.
     - ``fit_error_mismatch_fast`` row (40 runs at fast) beside the locked ``fit_error_mismatch`` at slow.
   * - L4
     - Typical, 27 °C. Each decade from 1 Hz to 1 kHz adds about 106 µV (0.085 °C) of output noise, so the figure depends on the row's lower bound of 1 Hz, and the datasheet said that averaging samples 10 µs apart lowers it.
     - low
     - The datasheet gives the noise per decade, the flicker corner (about 20 kHz), the part above and below it, the row's lower bound, and says that averaging removes only the white part above the corner. It also gives each block's and the largest devices' share of the output noise.
     - ``noise`` row at every corner, and the datasheet's noise tables from ``make datasheet`` (the ``noise`` bench's spectrum and the ``noise_devices`` deck).
   * - L5
     - Fast, 85 °C, either supply. The mirror's output cascode M4 has 82 mV across it against about 150 mV for saturation, 61 mV with the larger Rout, while ``mirror_copy`` ran at the slow corner only.
     - low
     - ``mirror_copy`` runs at every corner as a row of the project's own. M2 keeps its drain at M1's, so the copy error stays at about 0.15 % at fast (``mirror_copy`` at each corner with the new Rout). M4's gate moves down when ``fvf_mirror`` is redrawn.
     - ``mirror_copy_corners`` row at every corner.
   * - W1
     - The ``model`` row at the fast corner once Rout has a coefficient of its own. The model scaled R1 and Rout by one factor and took Rout from ten long units of its own bench, so it would have kept the parabola that the circuit cancels, about 0.4 °C at fast.
     - high
     - Rout has its own first- and second-order coefficients (``tcrout``, ``tc2rout``) in ``model/tsense.va``, and the ``model`` bench takes them from the real output stage, as the voltage at the node above Rout over the mirror's output current. The model's agreement stays at 0.10 to 0.12 °C over the three corners (``model`` bench at each corner with the new Rout).
     - ``model`` row at every corner and ``make model-sweep``.
   * - W2
     - The faults check of ``signoff/tsense.toml`` once a cell is drawn. A patch to the netlist of a drawn cell reaches no simulation, because the configuration simulates the cell's extraction.
     - high
     - Each slip in a drawn cell is planted in that cell's layout script and built with ``make layout``: the start-up's sense gate on vss, the monitor feed's gate on ``vk``, the output stage's ``nk`` clamp source on vss, and the power-down cell's vout clamp gate on ``en``. The slip in the top cell's wiring stays a netlist patch. Benches that probe devices run through ``tsense.deck``, which finds each probed device among a drawn cell's renumbered ones by its nets, also when a slip has put its gate or one end on another net.
     - The faults check of ``signoff/tsense.toml`` and of each cell's configuration.
   * - W3
     - ``signoff/tsense_macro.toml`` at every corner. The decks judged a dead core from ``@q.x1.xcore.xq1.qnpn13g2[ic]``. In the flat extraction of the drawn macro that device is named with its instance path, and sign-off rewrites node paths but not device probes, so the run would give no value.
     - medium
     - Every deck judges a dead core from the supply current at its own source, which no extraction renames: below 5 µA it prints an error. A running sensor drew 21 µA or more at every corner and in 40 mismatch draws at typical (mismatch at slow was not run for this), a dead one under 1 µA (each changed deck at the three corners, live and on a copy of the top cell held dead, before commit 2b402cc; ``tests/test_dead_core.py`` reads the threshold in every guarded deck). The decks of the macro's rows (``tempsweep``, ``settle``, ``psrr``, ``noise`` and ``enable``) probe no device at all. Device probes stay only where a deck measures a device (``currents``, ``leakage``, ``monitor``, ``idd_off`` and the model's block deck), and those run only in configurations where each leaf is extracted on its own, through ``tsense.deck``.
     - The ``fit_error``, ``settle``, ``psrr``, ``noise`` and ``enable`` rows of ``signoff/tsense_macro.toml``, and its planted top-layout slip ``ota_supply_left_out``, which the macro's ``fit_error`` row catches.
   * - W4
     - ``ota.toml``, ``out_stage.toml``, ``powerdown.toml`` and ``startup.toml``. ``settle.sp``, ``supply.sp`` and ``startup.sp`` included only the top cell, and the loop bench edited subcircuits that the handed netlist lacks when only the OTA is listed.
     - medium
     - Every deck includes every leaf cell's netlist, and sign-off drops the includes of the cells it hands over. The loop bench and ``tsense.deck`` add the schematic of every leaf that the handed netlist lacks (``tsense.netlist.with_leaves``).
     - Each block's configuration ending SIGNOFF PASS.
   * - W5
     - The monitor judged on ``settle`` runs in temperature mode, where its branch is off. The power-down cell judged on ``supply`` runs with en high at 27 °C, where no clamp acts.
     - medium
     - The power-down cell's locked row is ``startup`` with en tied to the rail, and ``powerdown.toml`` also carries ``clamp_leakage``, ``idd_off`` and ``enable``. ``monitor.toml`` carries the monitor rows and ``mode_change``. The start-up's own row cannot see its slip, which leaves the start-up on and bends the core while the output still settles, so ``startup.toml`` also runs the fitted error at typical.
     - Those rows in each block's configuration.
