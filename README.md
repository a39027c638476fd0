# tsense

tsense is an on-die temperature sensor macro for an image sensor on IHP SG13G2, 198.3 by 134.0 µm (26,572 µm²). With its enable `en` high it gives the column ADC a PTAT voltage, about 0.32 V at -20 °C and 0.45 V at 85 °C, from the 1.2 V logic rail (1.08 to 1.32 V). The firmware fits a line through the readings at -20 and 85 °C, and the error left after that fit must stay within ±2.0 °C. With `pm` high as well, `vout` carries the process monitor instead: the gate-source voltage of a minimum-length NMOS at a PTAT current, which the firmware turns into a process index (-1 at the slow corner, 0 at typical, +1 at the fast corner) with `tsense.monitor`. With `en` low the sensor is powered down whatever `pm` is: every branch is off and `vout` is pulled to vss. The sensor has no trim, and its only logic is the inverter that makes en's complement and the gate that selects the mode.

An integrator gets the GDS and the LEF that `make layout` writes (`build/layout/tsense.gds` and `tsense.lef`), the netlist `cells/tsense.spice` with its leaf cells, the xschem symbol `xschem/tsense.sym`, the Verilog-A model `model/tsense.va` and the datasheet `doc/datasheet.md`.

![tsense macro, from make pictures](doc/layout_tsense.png)

## Pins

Every pin sits on metal at the macro's edge. The netlist's port order is `vdd vss en pm vout`.

| Pin | Type | Direction | Levels | Metal, place |
| --- | --- | --- | --- | --- |
| vdd | supply | input | 1.08 to 1.32 V | Metal4 strap along the top edge |
| vss | ground | input | 0 V, also the substrate | Metal3 strap along the bottom and west edges |
| en | digital | input | CMOS from the same rail, high runs the sensor (threshold 0.54 to 0.62 V over the corners). Gates only. | Metal3, top edge |
| pm | digital | input | CMOS from the same rail, high with en high puts the process monitor on vout (threshold 0.53 to 0.63 V). Gates only. | Metal3, top edge |
| vout | analog | output | 0.31 to 0.45 V over -20 to 85 °C in temperature mode, 0.24 to 0.41 V in monitor mode, vss in power-down, into the ADC's 2 pF sampling capacitor | Metal3, top edge |

The datasheet (Pins) gives where each level comes from.

## Modes

| en | pm | Mode | vout | Supply current, typical, 27 °C |
|---|---|---|---|---|
| high | low | temperature | PTAT voltage, 0.376 V and 1.24 mV/°C at 27 °C | 29.6 µA |
| high | high | process monitor | MNm's gate-source voltage, 0.326 V at 27 °C | 34.3 µA |
| low | either | power-down | pulled to vss | 0.38 nA |


## Results

The tables below are `spec/table.md` from `make test` (which runs `signoff run` on each configuration in `signoff/`) in a fresh clone of commit 34a080b with an empty HOME, run with `bash .ci/run` on 2026-12-25. It passed in 10 min 19 s. The datasheet's tables and plots (`doc/datasheet.md`, `doc/plots/`) come from the same run.

The macro's configuration, `signoff/tsense_macro.toml`, judges DRC in the kit's KLayout deck, LVS against `cells/tsense.spice`, the LEF that Magic writes, and its rows on the whole macro extracted flat (capacitance only), wires between the blocks included: the locked `fit_error` and the project's own `settle`, `psrr`, `noise` and `enable`. Its planted slip, the OTA's supply left out of the top layout, was caught on `fit_error`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point fitted error, -20 to 85 degC, with the whole macro drawn and extracted | at most 2 | 0.045404 | degC | fast | 0.0080138 | 0.045404 | met |
| error 1 us after the 2 pF load, held 0.3 V away, is switched on | at most 0.1 | 0.0088632 | degC | tt | 0.0077905 | 0.0088632 | met |
| least attenuation of a ripple at the vdd pin to vout, 1 kHz to 100 MHz | at least 30 | 37.858 | dB | tt | 37.858 | 39.307 | met |
| output noise into 2 pF, 1 Hz to 1 GHz, in degC rms through the corner's slope (an estimate from .noise) | at most 0.3 | 0.26313 | degC | fast | 0.22348 | 0.26313 | met |
| output within 0.1 degC of its final value after en rises, following 1 us and 1 ms in power-down | at most 50 | 25.144 | us | slow | 18.542 | 25.144 | met |

`signoff/tsense_straps.toml` extracts the same macro with its wire resistance and judges the largest drop from the vdd and vss pins to any device terminal on those nets, in temperature and monitor mode, at the fast corner and 85 °C. The macro's other rows stay on the capacitance-only extraction, because with every wire's resistance their transient decks run for many minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest drop from the vdd and vss pins to any point of their nets, in temperature and monitor mode, at the fast corner and 85 degC | at most 1 | 0.50758 | mV | fast | 0.50758 | 0.50758 | met |

In the sensor's configuration, `signoff/tsense.toml`, every leaf cell is simulated from its extracted layout (capacitance only) in every row, and the top cell from its netlist, which carries no wiring between the blocks (the macro's rows above have it). Only the mirror's rows still read "on the schematic", because their peer, the conventional FVF mirror, is a netlist that is never drawn. The model rows compare the Verilog-A model with the extracted sensor. The rows from `fit_error_fine` on are the project's own, beyond the specification: the fitted error with the parabola cancelled, the fast corner's mismatch, the copy error at every corner, noise, pin-referred supply rejection, the 30 µA budget, the power-down current, the follower cascode's loop, the enable time, the clamps' leakage, and for the process monitor the leakage of its clamps and switches, the 38 µA of monitor mode, the process index at typical in 40 mismatch runs and at the slow and fast corners, the monitor's headroom, its settling into the 2 pF load, the mode-change time and the model's agreement in monitor mode.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point fitted error, -20 to 85 degC | at most 2 | 0.0080296 | degC | tt | 0.0080296 | 0.0080296 | met |
| two-point fitted error, -20 to 85 degC, extracted core; the main function at every corner | at most 2 | 0.045391 | degC | fast | 0.0080296 | 0.045391 | met |
| every one of 40 fixed-seed mismatch runs | at most 2 | 0.27482 | degC | slow sample 22 | 0.004241 | 0.27482 | met |
| modified FVF mirror input resistance at its design current | at most 1000 | 641.78 | ohm | slow temp=27 | 365.44 | 641.78 | met on the schematic |
| the same mirror without its feedback device shows the higher input resistance | at least 1 | 47.171 |  | slow temp=27 | 47.171 | 70.447 | met on the schematic |
| systematic copy error, worst over -20 to 85 degC | at most 1 | 0.078868 | % | slow | 0.078868 | 0.078868 | met |
| output change from 1.08 to 1.32 V | at most 0.5 | 0.26746 | degC | slow temp=27 | 0.069388 | 0.26746 | met |
| error 1 us after the 2 pF load, held 0.3 V away, is switched on | at most 0.1 | 0.0090328 | degC | tt | 0.007901 | 0.0090328 | met |
| idd | at most 60 | 29.576 | uA | tt | 29.576 | 29.576 | met |
| phase margin of the core's OTA loop | at least 45 | 62.74 | deg | fast | 62.74 | 67.598 | met |
| phase margin of the mirror's feedback loop | at least 45 | 54.039 | deg | fast | 54.039 | 61.196 | met |
| output within 0.1 degC of its final value after the supply ramps up, fast and slow ramps | at most 100 | 27.821 | us | slow | 20.015 | 27.821 | met |
| Verilog-A model against the extracted transistors | at most 0.4 | 0.11117 | degC | tt | 0.10221 | 0.11117 | met |
| fit_error_stretch | at most 1.5 | 0.045391 | degC | fast | 0.0080296 | 0.045391 | met (stretch) |
| operation at 1.0 V | at most 2 | 0.82634 | degC | slow vdd=1.0 | 0.27459 | 0.82634 | met (stretch) |
| two-point fitted error, -20 to 85 degC, with the parabola cancelled in Rout, at every corner | at most 0.2 | 0.045391 | degC | fast | 0.0080296 | 0.045391 | met |
| every one of 40 fixed-seed mismatch runs at the fast corner | at most 1 | 0.25552 | degC | fast sample 34 | 0.028186 | 0.25552 | met |
| systematic copy error, worst over -20 to 85 degC, at every corner | at most 1 | 0.14515 | % | fast | 0.078868 | 0.14515 | met |
| output noise into 2 pF, 1 Hz to 1 GHz, in degC rms through the corner's slope (an estimate from .noise) | at most 0.3 | 0.26332 | degC | fast | 0.22363 | 0.26332 | met |
| least attenuation of a ripple at the vdd pin to vout, 1 kHz to 100 MHz | at least 30 | 36.476 | dB | fast | 36.476 | 39.542 | met |
| supply current in temperature mode | at most 30 | 29.576 | uA | tt | 29.576 | 29.576 | met |
| supply current with en low, averaged from 1.1 to 1.3 ms after en falls | at most 10 | 0.37866 | nA | tt | 0.37866 | 0.37866 | met |
| phase margin of the output stage's regulated cascode loop | at least 45 | 86.765 | deg | slow | 86.765 | 87.494 | met |
| output within 0.1 degC of its final value after en rises, following 1 us and 1 ms in power-down | at most 50 | 25.128 | us | slow | 18.564 | 25.128 | met |
| worst power-down clamp leakage with en high, against the current of the net it clamps | at most 0.01 | 0.0068012 | % | fast | 5.8459e-05 | 0.0068012 | met |
| worst leakage of the monitor's clamps and of the open mode switch, in either mode, against the current of its net | at most 0.01 | 0.0078628 | % | fast | 2.7787e-07 | 0.0078628 | met |
| supply current in monitor mode | at most 38 | 34.34 | uA | tt | 34.34 | 34.34 | met |
| process index magnitude at typical, every one of 40 fixed-seed mismatch runs | at most 0.3 | 0.19983 |  | tt sample 15 | 0.0028249 | 0.19983 | met |
| process index at the slow corner | at most -0.7 | -0.95665 |  | slow | -0.95665 | -0.95665 | met |
| process index at the fast corner | at least 0.7 | 0.95718 |  | fast | 0.95718 | 0.95718 | met |
| what the monitor feed's cascode keeps over its saturation voltage, with the replica and MNm below it | at least 0 | 153.87 | mV | slow | 153.87 | 622.43 | met |
| monitor mode: error 1 us after the 2 pF load, held 0.3 V away (at vss at least), is switched on, in degC through the corner's slope | at most 0.1 | 0.014101 | degC | fast | 0.00018273 | 0.014101 | met |
| output within 0.1 degC of its final value after pm rises and after it falls | at most 5 | 1.897 | us | fast | 1.3985 | 1.897 | met |
| Verilog-A model against the transistors in monitor mode, -20 to 85 degC | at most 2 | 0.03917 | mV | slow | 0.017951 | 0.03917 | met |

Each drawn cell has a configuration of kind analog that judges zero DRC errors in the kit's KLayout deck, an LVS match and its rows on the extracted cell, with the other blocks on their netlists. Every one ends SIGNOFF PASS, and only SIGNOFF PASS is signed off.

`signoff/ota.toml`, the OTA:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the core's OTA loop, with the OTA drawn and extracted | at least 45 | 62.657 | deg | fast | 62.657 | 67.549 | met |

`signoff/out_stage.toml`, the output stage:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error 1 us after the 2 pF load, held 0.3 V away, is switched on, with the output stage drawn and extracted | at most 0.1 | 0.0089564 | degC | tt | 0.0079164 | 0.0089564 | met |

`signoff/startup.toml`, the start-up:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output within 0.1 degC of its final value after the supply ramps up, fast and slow ramps, with the start-up drawn and extracted | at most 100 | 27.776 | us | slow | 20.192 | 27.776 | met |
| two-point fitted error, -20 to 85 degC, with the start-up drawn and extracted | at most 2 | 0.0080063 | degC | tt | 0.0080063 | 0.0080063 | met |

`signoff/powerdown.toml`, the power-down cell:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output within 0.1 degC of its final value after the supply ramps up with en tied to the rail, fast and slow ramps, with the power-down cell drawn and extracted | at most 100 | 27.676 | us | slow | 20.155 | 27.676 | met |
| worst power-down clamp leakage with en high, against the current of the net it clamps | at most 0.01 | 0.0068013 | % | fast | 5.8459e-05 | 0.0068013 | met |
| supply current with en low, averaged from 1.1 to 1.3 ms after en falls | at most 10 | 0.38718 | nA | tt | 0.38718 | 0.38718 | met |
| output within 0.1 degC of its final value after en rises, following 1 us and 1 ms in power-down | at most 50 | 25.015 | us | slow | 18.648 | 25.015 | met |

`signoff/monitor.toml`, the process monitor:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error 1 us after the 2 pF load, held 0.3 V away, is switched on, with the process monitor drawn and extracted | at most 0.1 | 0.0076282 | degC | tt | 0.0066467 | 0.0076282 | met |
| process index magnitude at typical, every one of 40 fixed-seed mismatch runs | at most 0.3 | 0.1516 |  | tt sample 7 | 0.00020344 | 0.1516 | met |
| process index at the slow corner | at most -0.7 | -0.95663 |  | slow | -0.95663 | -0.95663 | met |
| process index at the fast corner | at least 0.7 | 0.9572 |  | fast | 0.9572 | 0.9572 | met |
| what the monitor feed's cascode keeps over its saturation voltage, with the replica and MNm below it | at least 0 | 153.88 | mV | slow | 153.88 | 622.44 | met |
| monitor mode: error 1 us after the 2 pF load, held 0.3 V away (at vss at least), is switched on, in degC through the corner's slope | at most 0.1 | 0.01416 | degC | fast | 0.0001652 | 0.01416 | met |
| output within 0.1 degC of its final value after pm rises and after it falls | at most 5 | 1.9037 | us | fast | 1.4026 | 1.9037 | met |
| worst leakage of the monitor's clamps and of the open mode switch, in either mode, against the current of its net | at most 0.01 | 0.0078623 | % | fast | 2.7785e-07 | 0.0078623 | met |

`signoff/ptat_core.toml`, the core:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point fitted error, -20 to 85 degC, with the delta-VBE core drawn and extracted | at most 2 | 0.04536 | degC | fast | 0.0080017 | 0.04536 | met |

`signoff/fvf_mirror.toml`, the mirror:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| modified FVF mirror input resistance at its design current, drawn and extracted | at most 1000 | 641.78 | ohm | slow temp=27 | 365.45 | 641.78 | met |

`signoff run --release` on each of the ten configurations, run in the same clone right after CI, also ended in SIGNOFF PASS. `signoff/pending` holds one `tool:` row about the kit's DRC deck, which is not a row of the specification, and the OTA's share of the output noise (11.5 % against the 5 % of the plan, design-failure notes).

Outside CI, `make crossings` was not run again on this version, so `doc/crossings.md` still holds the crossings of commit 82cf7d0 (the second version, every row met there), and `make monitor-coefficients` was not run again either, so the monitor's curves are still those of commit 82cf7d0. `make mismatch` ran 300 mismatch draws at each of the slow and fast corners at commit 7552518: the worst fitted error was 0.814 °C at slow and 0.395 °C at fast, both from draw 286, with no draw failing (`doc/records/mismatch.md`). `make mismatch-blocks` at the same commit found the fast corner's spread in the core's MNd and MNc (datasheet, Mismatch, and `doc/records/mismatch_blocks.md`).

## Design

A delta-VBE core (npn13G2 at 1:8 with an rppd resistor and a five-transistor OTA) sets a current proportional to absolute temperature. A modified flipped-voltage-follower (FVF) mirror copies it at a gain of two into an output resistor of the same rppd film, whose short units cancel the output's curvature, a 20 pF capacitor on that node filters the noise and the rail's ripple, and a source follower drives the ADC's 2 pF sampling capacitor. The mirror's feedback device M5 divides the mirror's input resistance by its intrinsic gain, so the core's output node sees about 470 Ω at typical where a conventional FVF mirror of the same devices shows 28 kΩ (the `mirror_rin` bench of the run under Results). A power-down cell switches the sensor's own rail `vdds` with a PMOS header and clamps the bias nets. The monitor cell holds the process monitor's own branch and follower and the mode switch, two CMOS switches that put either follower's source on `vout`.

```
                  en -->+-----------+  enb, vdds (header), clamps on vg vbn iptat vout
                        | powerdown +----------------------------------------------+
                        +-----------+                                              |
 +---------+  kick vg   +-------------+   va, vb   +------------+                  |
 | startup +----------->| ptat_core   +----------->| ota        |                  |
 +---------+            | Q1:Q2 = 1:8 |<-----------+ 5T, NMOS   |                  |
                        | R1 (rppd)   |     vg     | input pair |                  |
                        +------+------+            +------------+                  |
                   iptat, 2 uA |   vg and vbn bias every block                     |
                        +------v------+   4 uA   +-------------------+             |
                        | fvf_mirror  +--------->| out_stage         |             |
                        | modified x2 |   mout   | MNr + Rout, 20 pF |             |
                        +-------------+          | MNf, sink         |             |
                                                 +---------+---------+             |
                                                           | vt                    |
                                          vg, vk  +--------v----------+            |
                                    pm ---------->| monitor           +------------+--> vout, 2 pF ADC load
                                                  | MNm, follower,    |
                                                  | mode switch       |
                                                  +-------------------+
```

## Model and datasheet

`model/tsense.va` is an event-free Verilog-A model of the sensor for OpenVAF, with the ports `vdd vss en pm vout`. It computes the core current as n VT ln 8 / R1 with an ideality that drifts linearly with temperature, scales it by the copy ratio, the mirror's gain and Rout, which has first- and second-order temperature coefficients of its own taken from the output stage's own Rout, adds the follower's offset and a supply term, and drives `vout` through the follower's output resistance while drawing the supply current. A smooth step of en against half the supply, with no event, blends that into power-down, where it draws its off current and pulls `vout` to vss. A second smooth step, of pm, blends in monitor mode, where `vout` follows the monitor's own equation: a threshold with first- and second-order temperature terms plus nm VT ln(I / I(27 °C)) at the model's PTAT current and a supply term, behind the monitor follower's output resistance, with monitor mode's own supply current. The `model` bench (`python3 -m tsense.model`) wires the leaf blocks itself, with an ammeter at every boundary, and takes each parameter from those block simulations at the corner, the off current and pull-down from runs with en low, and the monitor's parameters from runs with pm high (nm is MNm's own current over its conductance at 27 °C). It then compiles the model and sweeps it beside the transistor sensor from -20 to 85 °C in both modes. It prints `error_c`, the worst difference of the two outputs in temperature mode in degrees through the transistors' slope, and `monitor_error_mv`, the worst difference in monitor mode in millivolts, with the model's own fitted error and every parameter. The block simulations never use the top cell, so a wiring slip there shows as a disagreement, which is what the second planted fault checks.

`doc/datasheet.md` is the integrator's document. Its characteristics, model, operating-point, current, supply and rejection tables and its plots are generated by `make datasheet` from the last full run and the datasheet decks, the model's -40 to 125 °C sweeps by `make model-sweep`, and the mismatch records by `make mismatch` and `make mismatch-blocks`.

## Drawn cells

Every leaf cell is drawn by a short Magic Tcl script of its own, `layout/CELL.tcl`, from the kit's device generators, with the kit's own `npn13G2` cell for the HBTs. The few procedures they share (rectangles, vias and via stacks, wires, taps, port labels and the placement of one generated device) are in `layout/common.tcl`. `make layout` writes each GDS to `build/layout/` and adds the EXTBlock layer over the rppd units of `ptat_core` and `out_stage` (`layout/extblock.py`), because Magic writes rppd without it. `layout/tsense.tcl` then draws the macro from the leaf cells' GDS: it places each cell and writes each wire between them, with no router, and Magic writes the macro's GDS and LEF.

The output stage's filter covers that cell with a Metal5 plate on vss, and its devices fill only one corner, so the core and the start-up, monitor and power-down cells sit under the plate, wired on Metal1 to Metal4. The OTA and the mirror carry capacitors of their own and stand in a column to the east. The nets between the blocks run on Metal2 in a channel between the filter and that column and in a second one along the top, and reach the cells' ports on Metal3 or Metal4. vss runs as a Metal3 strap along the bottom and west edges and also ties the filter's plate, and vdd as a Metal4 strap along the top. The power-down header carries the whole supply current, so its feed from the vdd strap has rows of vias (design-failure notes).

| Cell | Area, µm² (sign-off's area figure in the run above) | Arrangement |
|---|---|---|
| ptat_core | 4035 (68 x 59.6 µm) | Nine HBTs in a 3 x 3 common centroid with Q1 in the middle. R1's two units between two dummy units. The eight PMOS sources in one row (D B A C A B C B A D, with A for MP1, B for MP2, C for MPc) and their cascodes above in the same order. MNd and MNc interdigitated (D d c c d D) with their cascodes above. Substrate ties around the array and along the NMOS rows. |
| fvf_mirror | 1703 (43.2 x 39.5 µm) | M1 and M2 in one 14-finger row (B A B B A B between dummies), M3 and M4 likewise, M5 stacked with its bias replica, the bias chains beside, and the 28 µm MIM capacitor over the PMOS rows. `n5` is labelled for the loop bench. |
| ota | 2827 | The input pair in two rows of 14 fingers with a dummy at each end (a b b a a b over b a a b b a, one centroid), the load in one row with dummies in its well, the tail as one three-finger device, and the 4 pF capacitor over all of them. |
| out_stage | 14173 (119.6 x 118.5 µm) | The four 5 pF cap_cmim of the filter in a 2 x 2 tile over every device, bottom plates on vss. Under them, MNr and the two follower units in one row of two-finger units (D F R F F R F F R F F R F D, one centroid), Rout's 80 units in four rows of 20 with a dummy at each end, and the regulator, the sink and its cascode beside. |
| startup | 347 | The six pull-up units in two rows in one well, the kick, hold and sense devices in the NMOS row. |
| powerdown | 134 | The header as one eight-finger device in the vdd well with the inverter, the `vg` and `iptat` clamps in a `vdds` well of their own, the NMOS clamps on the header's `enb` gate strip. |
| monitor | 393 | MNm's four fingers split 1 + 2 + 1 around its replica's two, with the follower's halves at the ends (one centroid), the follower's sink beside, the mode logic in a vdd well of its own. |
| tsense, the macro | 26572 (198.3 x 134.0 µm) | The output stage in the west with the core and the three small cells under its filter, the OTA and the mirror in a column to the east, a Metal2 channel between them and one along the top, the vss strap along the bottom and west edges and the vdd strap along the top. |

![ptat_core](doc/layout_ptat_core.png)

![fvf_mirror](doc/layout_fvf_mirror.png)

![ota](doc/layout_ota.png)

![out_stage](doc/layout_out_stage.png)

![startup](doc/layout_startup.png)

![powerdown](doc/layout_powerdown.png)

![monitor](doc/layout_monitor.png)

The pictures are made by `make pictures` (`layout/picture.py`). Each cell has a configuration of kind analog, named after it, that judges DRC in the kit's KLayout deck, LVS, and its rows on the extracted cell with every other block on its netlist: `fit_error` for the core, `mirror_rin` for the mirror, `core_loop` for the OTA, `settle` for the output stage, `startup` (and the fitted error at typical) for the start-up, `startup` with en tied to the rail, `clamp_leakage`, `idd_off` and `enable` for the power-down cell, and `settle`, the monitor rows and `mode_change` for the monitor. In `signoff/tsense.toml` every leaf has its `layout` key with `parasitics = "c"`, so every row of the sensor runs with every leaf extracted. Benches that probe a device by name (`leakage`, `monitor`, the model bench and the datasheet's `currents` deck) run through `python3 -m tsense.deck`, because the extraction renumbers a drawn cell's devices. It finds each probed device among them by its model, length and nets, and sums a multi-finger device over its fingers. The macro's configuration, `signoff/tsense_macro.toml`, lists every cell with a layout on `tsense` alone, so its rows run on the macro's flat extraction, where devices carry their instance paths in their names. Its decks therefore probe no device, and every deck judges a dead core from the supply current at its own source (design review W3). Magic writes the macro's LEF, which that configuration checks, and `tests/test_symbol.py` has xschem netlist a testbench that uses `xschem/tsense.sym` and checks the instance line against the netlist's port order.

`make rules` runs the project's own measurement of two of the kit's rules on the GDS just written (`python3 -m tsense.rules`): every part of an N+ area outside a well lies within 20 µm of a contacted substrate tie (LU.b), and the wide-metal spacing on Metal1 to Metal5 and TopMetal2. It prints its counts and fails on a violation, a missing or unreadable file, an empty cell, or a missing Activ or Metal1 layer. The kit's deck does not flag two wide lines side by side, which `signoff/pending` lists as a `tool:` row, so our script measures those pairs with shielding off.

## Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy of the project, and its first lines say that it is a deliberate test bug.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| startup_sense_gate | tsense, startup | the drawn start-up sense device's gate strapped to vss in place of vbn | `function_tt`, because the kick device keeps pulling `vg` and the core current bends. At the fast corner the slip turns the output's slope negative and the fit step stops with no figure, which sign-off counts as no value, so the fault is judged on the typical corner's row. |
| follower_feed_on_vk | tsense | the top cell wires the output stage's `vg` pin to the core's cascode bias `vk` (a netlist patch, because `signoff/tsense.toml` simulates the top cell from its netlist) | `model`, because the output stage's two small feeds then run several times above their 0.28 µA, the regulator MNa passes the excess into the follower's source in place of follower current, and vout rises by about 6 mV, which the block simulations behind the model never see and the two-point fit mostly takes out |
| nk_clamp_on_vss | tsense | the drawn output stage's `nk` clamp with its source strapped to the substrate tie in place of the follower's source | `clamp_leakage` at the fast corner, because the clamp then leaks with about 0.8 V across it into vss |
| monitor_feed_on_vk | tsense, monitor | the drawn monitor's PTAT feed MPa with its gate bar strapped to the `vk` track in place of `vg` | `monitor_tt`, because the feed then runs many times its 2 µA, MNm's gate-source voltage rises by about 110 mV at typical, and the index reads about -2 |
| vout_clamp_on_en | powerdown | the drawn power-down cell's vout clamp with its gate dropped onto the `en` track in place of `enb` | `clamp_leakage`, because the clamp is then on while the sensor runs and pulls its net down with several times the follower sink's current |
| ota_supply_left_out | tsense_macro | the top layout leaves out the OTA's vdds feed, so the OTA has no supply | `fit_error` on the whole macro extracted, which misses its limit at the fast corner while typical and slow stay under it |
| core_ties_left_out | ptat_core | the substrate ties around the HBT array left out of the layout script | `make rules`, which reports LU.b violations at the HBTs |

All seven were caught in the run of the results above (the faults checks passed in `signoff/tsense.toml`, in the macro's configuration and in the configurations of the core, the start-up, the power-down cell and the monitor). In the macro's configuration, `ota_supply_left_out` gave 3.26 °C on `fit_error` at the fast corner against 2 °C, and 0.32 °C or less at typical and slow. In `signoff/tsense.toml`, `startup_sense_gate` gave 21.5 °C on `function_tt`, `follower_feed_on_vk` 2.0 to 6.4 °C on `model` against its 0.4 °C limit, `nk_clamp_on_vss` 0.11 % at the fast corner on `clamp_leakage` against 0.01 %, and `monitor_feed_on_vk` an index magnitude of 1.75 to 2.12 in the 40 mismatch runs of `monitor_tt` against 0.3. In their cells' configurations, `vout_clamp_on_en` gave 557 to 650 % on `clamp_leakage`, `startup_sense_gate` 21.5 °C and `monitor_feed_on_vk` 1.80 to 2.17.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners with a 40-run fixed-seed mismatch set at the slow corner, and holds each figure to the specification and to the project's own rows. For the drawn cells it also runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with OSDI, OpenVAF for the Verilog-A model, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Magic, KLayout and netgen, for the layout, DRC and LVS, and xschem for the symbol's test.
- Python 3 with numpy, scipy, pytest, matplotlib and the `klayout` module. The Makefile installs them in a virtual environment in `build/venv`.

## Use

| Command | What it does |
| --- | --- |
| `make` | the layouts if they are missing, then the typical temperature sweep with its fit figures and the sweep table |
| `make layout` | the GDS of every leaf cell and of the macro, and the macro's LEF, in `build/layout/` |
| `make test` | pytest, `make rules` on the GDS, `signoff run` on each configuration in `signoff/` with the pending list, then `make datasheet` |
| `make model-sweep` | the Verilog-A model alone from -40 to 125 °C in 0.5 °C steps, with each corner's parameters from the last full run, in `build/model/` |
| `make datasheet` | the model sweeps, the datasheet decks (supply step, branch currents, power-down levels, supply change at three temperatures), the plots in `doc/plots/` and the generated tables of `doc/datasheet.md`, from the last full run |
| `make mismatch` | `tempsweep` with 300 fixed-seed mismatch runs at each of the slow and fast corners, recorded in `doc/records/mismatch.md` (outside CI) |
| `make mismatch-blocks` | `tempsweep` at the fast corner over 100 fixed seeds with the mismatch of one block, or of one group of the core's devices, at a time, recorded in `doc/records/mismatch_blocks.md` (outside CI) |
| `make crossings` | every bench at the crossings of the specification's ranges that sign-off does not run, written to `doc/crossings.md` (outside CI) |
| `make pictures` | the layout pictures in `doc/` |
| `make monitor-coefficients` | the monitor's ss, tt and ff curves at 1.2 V from the `monitor` bench at the three sign-off corners, written to `tsense/monitor_coefficients.py` (run again after any change in the monitor's path) |

Every target that runs a configuration builds the layouts it reads first. `.ci/run` installs what the project uses and calls `make test`. While designing, one bench at one corner runs with `signoff sim signoff/tsense.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `tsense` |
| `benches/` | the ngspice decks, one per row of the specification or of the project's own, and the datasheet's decks |
| `layout/` | one Magic script per drawn cell and for the macro, their shared procedures, the EXTBlock step and the picture script |
| `xschem/` | the macro's symbol and its xschemrc |
| `tsense/` | Python product code: the two-point fit, the process index with its generated corner curves, the loop-gain bench, the start-up and enable timing, the layout rule measurement, the model bench with its parameter fitting, the datasheet's tables, and the pieces these share (table reading, the run folder, the benches' supply network) |
| `model/` | the Verilog-A model of the sensor |
| `datasheet/` | the configuration of the decks behind the datasheet's own tables |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners and the script that writes their table |
| `doc/` | the datasheet with its plots, the design review table, the design-failure notes, the crossing table, the mismatch records and the layout pictures |

## Design notes

Where the design departs from the block descriptions of the Temperature sensor architecture (sections Blocks and Second version), it does so for a measured reason. The figures in these notes come from the clean-clone run of the results above and its `make datasheet`, unless they name another run.


- Power-down switches the sensor's own rail. The plan had only clamps on `vg`, `vbn`, `iptat` and `vout`, but with those alone the sensor drew 27 nA with en low at typical and 27 °C, because the kit's NMOS leaks about 0.25 nA per µm of width at 1.2 V and three NMOS paths stay between the rails (design-failure notes). A PMOS header XMh (40/0.3 µm) in the power-down cell feeds every other block from `vdds`, and drops 3.4 mV at typical and 4.3 mV at fast and 85 °C with en high. The clamps stay, and `vg` and `iptat` are clamped to `vdds`, because a clamp to vdd would forward-bias the drains of the PMOS devices whose wells sit on `vdds`. With en high the header is the one switch that is on. Every clamp is off, and its leakage at the fast corner is under 0.01 % of the current of its net (`clamp_leakage` row).
- The follower's drain cascode MNfc is regulated. MNa, with its gate on the follower's drain and its source on the follower's source, drives MNfc's gate `nk`, so the follower keeps one VGS of MNa across it over supply and temperature. The plan's diode-stack bias let MNfc's own drain sensitivity through, which the first version's supply row had hidden by cancelling it against the OTA (design-failure notes). The regulator's loop has its own row, `follower_loop`.
- The follower's sink is cascoded on a bias of its own (XMSq into the strong-inversion diode XMSb), which holds its drains at 0.14 to 0.21 V, near MNd's, over the three corners. A drain matched to MNd's would leave the cascode no room at the slow corner and -20 °C, where vout is 0.31 V and `vbn` 0.26 V (scratch operating points of the blocks at each corner, made while sizing the sink).
- The OTA's tail is three `vbn` copies narrowed to 6.75 µm, for 3.0 µA at typical, because its drain sits near 0.51 V against MNd's 0.2 V. Its input pair is 96/2.5 µm, six times the first version's gate area, which brought the OTA's share of the output noise power from 17 % to 11.5 % at typical. The plan's 5 % is out of reach within the supply current (design-failure notes), and the item stays open in `signoff/pending`.
- Rout is 80 short rppd units of 0.5 by 1.95 µm, whose contact heads give Rout / R1 a coefficient of about -1.4e-4 per K and cancel the parabola that the HBT's ideality drift leaves. A sweep of the unit length at a fixed total left the least fitted error over the three corners at 1.95 µm (0.023, 0.007 and 0.041 °C at tt, slow and fast, scratch `tempsweep` runs at commit 53f99c9 with the core and mirror extracted), against 0.10 °C at 1.6 and 2.5 µm. The kit's contact resistance has no corner or mismatch, and 30 % off its nominal value leaves at most 0.14 °C (`make contact` at commit ef18025, the contact resistance record in `doc/records`).
- The output stage takes `vg` as well as `vbn`, for its two small feeds.
- M5's gate bias is referred to vss (a replica of M5 over a diode), not to vdd, so the mirror's input node and the drain of the core's sink MNc stay put when vdd moves.
- The core's PMOS sources have cascodes on `vk` as planned. `vk` comes from a 1.5/4 µm PMOS diode fed from its own `vg` copy, so the bottom devices keep 0.12 V at the slow corner and -20 °C (a scratch operating point of the schematic). `ptat_core` brings `vk` out as a port, and the start-up bench probes it.
- The OTA's PMOS load is 22.5/3 µm, at the core's current density, and its compensation capacitor 51 µm square (about 4 pF). A longer load would lower the pole at `n1`, which sets the core loop's margin.
- A 28 µm square MIM capacitor from vdd to `n5` (about 1.2 pF) makes `n5` the dominant pole of the mirror's loop.
- M3 runs at twice M1's current density, and M5 is 4 µm long (M5's and M1's headroom is in the datasheet's mirror operating point).
- Devices longer than the 10 µm to which the kit's MOS model holds are series stacks of shorter units (the start-up pull-up and kick device).
- The process monitor has its own PTAT feed, replica diode, follower and sink in the `monitor` cell, and each follower keeps its source node (`vt` for the temperature, `vm` for the monitor). The mode switch, two CMOS switches that carry no DC current, puts one of them on vout, so the temperature follower and the filter on `mout` never move across a mode change (design review case V3). The temperature switch is closed whenever en or pm is low, which also gives `vt` and the nk clamp their level in power-down.
- The monitor's sink has a bias diode of its own and its feed is one short device, because a sink on `vbn` switched at its drain, and then the gate charge of two of the core's source units, kicked the filter on `mout` at every mode change (design-failure notes). The sink's bias costs 1 µA in monitor mode only.
- MNm is minimum length (20/0.13 µm, 2.6 µm² of gate), so it tracks the threshold of the readout's minimum-length logic and switches, short-channel roll-off included. Its corner spread at 27 °C is 57 mV to ss and 49 mV to ff (generated corner curves), against a spread of 3.4 mV rms in the 40 mismatch runs at typical. The replica and its follower are 16/1 µm, so MNm and the replica stack fit under the feed's cascode at 1.08 V, -20 °C and the slow corner with 154 mV over its saturation voltage (`monitor_headroom` row).
- The monitor reading moves about 18 mV/V with vdd, because its follower's drain is on the rail and the kit's NMOS has a low Early voltage in weak inversion. Over 1.08 to 1.32 V that is ±2 mV, about ±0.04 in index. A longer replica and follower (32/2 µm) only brought it to 15 mV/V (a scratch run of the `monitor` deck's supply sweep at typical).

With en low every net of the sensor has a defined level, whatever pm is. In an operating point at typical (`levels_off` deck of `make datasheet` in the run above), `enb` and the monitor's `selb` sit at vdd and every other net within about 1 mV of vss, except a few inner nodes left between two off devices: the monitor's NAND node `sa` at 44 mV with pm low (under 0.1 mV with pm high), and the monitor's switched feed nodes `s1`, `s2`, `b1` and `b2` at 1.4 to 5.1 mV. The others read `vdds` 0.74 mV, `va` 0.72 mV, `vb` 0.70 mV, the follower's drain `nd` 0.45 mV, the sink cascode's gate `ncs` 0.06 mV, and `vg`, `vk`, `vbn`, `iptat`, `mout`, `vt`, `vout`, `nk`, the monitor's `mg`, `mm`, `vm` and `nb`, and the OTA's, start-up's and output stage's inner nets under 0.01 mV. The supply current there is 0.38 nA with pm low or high.

The kit's `sg13_lv_nmos` has an Early voltage of only 1.5 to 2.5 V at 1 µA in weak inversion, so the NMOS copies whose current matters are cascoded or have their drains matched: the core's mirror sink MNc (its drain held at MNd's by a matched cascode), IB1 and IB2's reference sink, and the follower's sink. The others are not, because their current sets only a bias: the OTA's tail (sized for its current at its own drain voltage), the `vk` sink XMVs, IB2's cascode-bias sink XMY and the start-up's sense device XMNs. IB1 and IB2 carry 0.373 and 0.375 µA at typical, not the planned 0.5 µA, and IB2's cascode XMI2c has about 50 mV across it, so it runs in triode and IB2's drain is not matched to IB1's (design review case V4). Their difference is about 0.1 % of the mirror's input current, and the copy error stays at 0.08 to 0.14 % (datasheet, bias sources). `doc/failures.md` has the details.

The MOS junction areas in the schematic netlists are nonzero, because the kit's subcircuit computes them (`pre_layout=1`). An ngspice `show` of the typical operating point lists, for example, as = 9.1 pm² and ad = 7.6 pm² on the follower unit MNfa, and as = 5.4 pm² on the OTA's input device. The extracted core carries its own areas and wiring capacitance.

Q2 runs at a VBE of 0.55 to 0.64 V above 27 °C, below the 0.65 V where the kit's HBT model is stated to be valid.
