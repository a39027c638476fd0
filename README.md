# tsense

tsense is an on-die temperature sensor for an image sensor on IHP SG13G2. It gives the column ADC a PTAT voltage, about 0.30 V at -20 °C and 0.44 V at 85 °C, from the 1.2 V logic rail (1.08 to 1.32 V). The firmware fits a line through the readings at -20 and 85 °C, and the error left after that fit must stay within ±2.0 °C. The sensor has no trim, enable or logic.

A delta-VBE core (npn13G2 at 1:8 with an rppd resistor and a five-transistor OTA) sets a current proportional to absolute temperature. A modified flipped-voltage-follower (FVF) mirror copies it at a gain of two into an output resistor of the same rppd unit, and a source follower drives the ADC's 2 pF sampling capacitor. The mirror's feedback device M5 divides the mirror's input resistance by its intrinsic gain, so the core's output node sees about 460 Ω at typical where a conventional FVF mirror of the same devices shows 27 kΩ (the `mirror_rin` bench in the run below).

```
 +---------+  kick vg   +-------------+   va, vb   +------------+
 | startup +----------->| ptat_core   +----------->| ota        |
 +---------+            | Q1:Q2 = 1:8 |<-----------+ 5T, NMOS   |
                        | R1 (rppd)   |     vg     | input pair |
                        +------+------+            +------------+
                   iptat, 2 uA |   vg and vbn bias every block
                        +------v------+   4 uA   +-------------+
                        | fvf_mirror  +--------->| out_stage   +--> vout, 2 pF ADC load
                        | modified x2 |          | MNr + Rout  |
                        +-------------+          | MNf, sink   |
                                                 +-------------+
```

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | 0 V, also the substrate |
| vout | output | PTAT voltage into the 2 pF sampling capacitor, 0.36 V and 1.27 mV/°C at 27 °C (typical, `settle` bench of the run below) |

## Results

The tables below are `spec/table.md` from `make test` (which runs `signoff run` on each configuration in `signoff/`) in a fresh clone of commit 148fc7f with an empty HOME, run with `bash .ci/run` on 2026-12-25. It passed in 1 min 48 s. The datasheet's tables and plots (`doc/datasheet.md`, `doc/plots/`) come from the same run.

In the sensor's configuration, `signoff/tsense.toml`, every row runs on the extracted core: `ptat_core` and `fvf_mirror` come from their layouts, and the OTA, the start-up and the output stage from their SPICE netlists. Sign-off's table calls such a mixed netlist "the schematic", which `signoff/pending` lists as a `tool:` row. The model row compares the Verilog-A model with that same extracted core. All three configurations end in SIGNOFF PASS, and only SIGNOFF PASS is signed off. `signoff run --release` on each of the three configurations, run in the same clone right after CI, also ended in SIGNOFF PASS. `signoff/pending` still holds two `tool:` rows, one about the kit's DRC deck and one about sign-off's labels, and neither is a row of the specification.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point fitted error, -20 to 85 degC | at most 2 | 0.59515 | degC | tt | 0.59515 | 0.59515 | met on the schematic |
| two-point fitted error, -20 to 85 degC, extracted core; the main function at every corner | at most 2 | 0.69201 | degC | fast | 0.52137 | 0.69201 | met on the schematic |
| every one of 40 fixed-seed mismatch runs | at most 2 | 0.65244 | degC | slow sample 5 | 0.31742 | 0.65244 | met on the schematic |
| modified FVF mirror input resistance at its design current | at most 1000 | 622.7 | ohm | slow temp=27 | 357.88 | 622.7 | met on the schematic |
| the same mirror without its feedback device shows the higher input resistance | at least 1 | 47.684 |  | slow temp=27 | 47.684 | 70.862 | met on the schematic |
| systematic copy error, worst over -20 to 85 degC | at most 1 | 0.079152 | % | slow | 0.079152 | 0.079152 | met on the schematic |
| output change from 1.08 to 1.32 V | at most 0.5 | 0.12811 | degC | fast temp=27 | 0.035118 | 0.12811 | met on the schematic |
| error 1 us after the 2 pF load, held 0.3 V away, is switched on | at most 0.1 | 0.018424 | degC | slow | 0.00045688 | 0.018424 | met on the schematic |
| idd | at most 60 | 32.163 | uA | tt | 32.163 | 32.163 | met on the schematic |
| phase margin of the core's OTA loop | at least 45 | 59.109 | deg | fast | 59.109 | 63.53 | met on the schematic |
| phase margin of the mirror's feedback loop | at least 45 | 63.322 | deg | slow | 63.322 | 66.794 | met on the schematic |
| output within 0.1 degC of its final value after the supply ramps up, fast and slow ramps | at most 100 | 6.1601 | us | slow | 5.109 | 6.1601 | met on the schematic |
| Verilog-A model against the extracted transistors | at most 0.4 | 0.13763 | degC | fast | 0.015487 | 0.13763 | met on the schematic |
| fit_error_stretch | at most 1.5 | 0.69201 | degC | fast | 0.52137 | 0.69201 | met on the schematic (stretch) |
| operation at 1.0 V | at most 2 | 0.52211 | degC | fast vdd=1.0 | 0.37453 | 0.52211 | met on the schematic (stretch) |

The two drawn cells pass their own configurations of kind analog (SIGNOFF PASS each): zero DRC errors in the kit's KLayout deck, an LVS match, and their row on the extracted cell, with the other blocks on their SPICE netlists. Extraction puts 248 fF of wiring in `ptat_core` and 158 fF in `fvf_mirror`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point fitted error, -20 to 85 degC, with the delta-VBE core drawn and extracted | at most 2 | 0.69212 | degC | fast | 0.52138 | 0.69212 | met |
| modified FVF mirror input resistance at its design current, drawn and extracted | at most 1000 | 622.7 | ohm | slow temp=27 | 357.89 | 622.7 | met |

## Model and datasheet

`model/tsense.va` is an event-free Verilog-A model of the sensor for OpenVAF. It computes the core current as n VT ln 8 / R1 with an ideality that drifts linearly with temperature, scales it by the copy ratio, the mirror's gain and Rout, adds the follower's offset and a supply term, and drives `vout` through the follower's output resistance while drawing the supply current. The `model` bench (`python3 -m tsense.model`) wires the leaf blocks itself, with an ammeter at every boundary, and takes each parameter from those block simulations at the corner. It then compiles the model and sweeps it beside the transistor sensor from -20 to 85 °C. It prints `error_c`, the worst difference of the two outputs in degrees through the transistors' slope, with the model's own fitted error and every parameter. The block simulations never use the top cell, so a wiring slip there shows as a disagreement, which is what the second planted fault checks.

`doc/datasheet.md` is the integrator's document. Its characteristics, model and operating-point tables and its plots are generated by `make datasheet` from the last full run, and the model's -40 to 125 °C sweeps by `make model-sweep`.

## Drawn core

The core cells `ptat_core` and `fvf_mirror` are drawn by one Magic Tcl script, `layout/draw.tcl`, from the kit's device generators, with the kit's own `npn13G2` cell for the HBTs. `make layout` writes their GDS to `build/layout/` and adds the EXTBlock layer over the rppd units (`layout/extblock.py`), because Magic writes rppd without it.

| Cell | Area (sign-off's area figure in the run above) | Arrangement |
|---|---|---|
| ptat_core | 68 x 59.6 µm (4035 µm²) | Nine HBTs in a 3 x 3 common centroid with Q1 in the middle. R1's two units between two dummy units. The eight PMOS sources in one row (D B A C A B C B A D, with A for MP1, B for MP2, C for MPc) and their cascodes above in the same order. MNd and MNc interdigitated (D d c c d D) with their cascodes above. Substrate ties around the array and along the NMOS rows. |
| fvf_mirror | 43.2 x 39.5 µm (1704 µm²) | M1 and M2 in one 14-finger row (B A B B A B between dummies), M3 and M4 likewise, M5 stacked with its bias replica, the bias chains beside, and the 28 µm MIM capacitor over the PMOS rows. `n5` is labelled for the loop bench. |

![ptat_core](doc/layout_ptat_core.png)

![fvf_mirror](doc/layout_fvf_mirror.png)

The pictures are made by `make pictures` (`layout/picture.py`). Each cell has a configuration of kind analog (`signoff/ptat_core.toml`, `signoff/fvf_mirror.toml`) that judges DRC in the kit's KLayout deck, LVS, and one row on the extracted cell: `fit_error` for the core and `mirror_rin` for the mirror. In `signoff/tsense.toml` both cells have their `layout` key with `parasitics = "c"`, so every row of the sensor runs on the extracted core, the loop bench included. The other blocks (OTA, start-up, output stage) are still simulated from their SPICE netlists, and the top cell keeps estimated wire loads on the nets that run to them (`vg`, `vbn`, `mout`, `vout`).

`make rules` runs the project's own measurement of two of the kit's rules on the GDS just written (`python3 -m tsense.rules`): every part of an N+ area outside a well lies within 20 µm of a contacted substrate tie (LU.b), and the wide-metal spacing on Metal1 to Metal5 and TopMetal2. It prints its counts and fails on a violation, a missing or unreadable file, an empty cell, or a missing Activ or Metal1 layer. The kit's deck does not flag two wide lines side by side, which `signoff/pending` lists as a `tool:` row, so our script measures those pairs with shielding off.

## Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy of the project, and its first lines say that it is a deliberate test bug.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| startup_sense_gate | tsense | the start-up sense device's gate written on vss in place of vbn | `fit_error`, because the kick device keeps pulling `vg` and the core current bends |
| follower_feed_on_vk | tsense | the top cell wires the output stage's `vg` pin to the core's cascode bias `vk` | `model`, because the follower's cascode gate rises towards vdd and lifts vout by about 9 mV at typical (8.9 mV at 27 °C in an ngspice operating point of the blocks with the slip, made while writing the fault), which the block simulations behind the model never see and the two-point fit mostly takes out |
| core_ties_left_out | ptat_core | the substrate ties around the HBT array left out of the layout script | `make rules`, which reports LU.b violations at the HBTs |

All three were caught in the run of the results above (the faults check passed in `signoff/tsense.toml` and `signoff/ptat_core.toml`). Under `follower_feed_on_vk` the model figure reached 4.1 to 12.5 °C against its 0.4 °C limit.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners with a 40-run fixed-seed mismatch set at the slow corner, and holds each figure to the specification. For the drawn cells it also runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with OSDI, OpenVAF for the Verilog-A model, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Magic, KLayout and netgen, for the layout, DRC and LVS.
- Python 3 with numpy, scipy, pytest, matplotlib and the `klayout` module. The Makefile installs them in a virtual environment in `build/venv`.

## Use

| Command | What it does |
| --- | --- |
| `make` | the typical temperature sweep, with its fit figures and the sweep table |
| `make layout` | the GDS of the drawn core in `build/layout/` |
| `make test` | pytest, `make rules` on the GDS, `signoff run` on each configuration in `signoff/` with the pending list, then `make datasheet` |
| `make model-sweep` | the Verilog-A model alone from -40 to 125 °C in 0.5 °C steps, with each corner's parameters from the last full run, in `build/model/` |
| `make datasheet` | the model sweeps, the supply-rejection and noise decks at typical, the plots in `doc/plots/` and the generated tables of `doc/datasheet.md`, from the last full run |
| `make crossings` | every bench at the crossings of the specification's ranges that sign-off does not run, written to `doc/crossings.md` (outside CI) |
| `make pictures` | the layout pictures in `doc/` |

`.ci/run` installs what the project uses and calls `make test`. While designing, one bench at one corner runs with `signoff sim signoff/tsense.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `tsense` |
| `benches/` | the ngspice decks, one per row of the specification |
| `layout/` | the Magic script of the drawn core, the EXTBlock step and the picture script |
| `tsense/` | Python product code: the two-point fit, the loop-gain bench, the start-up timing, the layout rule measurement, the model bench with its parameter fitting, and the datasheet's tables |
| `model/` | the Verilog-A model of the sensor |
| `datasheet/` | the configuration of the decks behind the datasheet's supply-rejection and noise figures |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners and the script that writes their table |
| `doc/` | the datasheet with its plots, the design review table, the design-failure notes, the crossing table and the layout pictures |

## Design notes

Where the design departs from the block descriptions of the Temperature sensor architecture (section Blocks), it does so for a measured reason:

- The output stage takes `vg` as well as `vbn`. Its follower cascode is biased by a `vg` PMOS copy into a diode stack on vss. That feed has no cascode on `vk`, because a cascode there would keep only 40 to 50 mV at 1.08 V (design review case C2).
- M5's gate bias is referred to vss (a replica of M5 over a diode), not to vdd, so the mirror's input node and the drain of the core's sink MNc stay put when vdd moves.
- The core's PMOS sources have cascodes on `vk` as planned. `vk` comes from a 1.5/4 µm PMOS diode fed from its own `vg` copy, so the bottom devices keep 0.12 V at the slow corner and -20 °C (a scratch operating point of the schematic). `ptat_core` brings `vk` out as a port, and the start-up bench probes it.
- The OTA's PMOS load is 30/4 µm and its compensation capacitor 51 µm square (about 4 pF). The longer load halves the OTA's offset drift with vdd, and the larger capacitor restores the core loop's phase margin.
- A 28 µm square MIM capacitor from vdd to `n5` (about 1.2 pF) makes `n5` the dominant pole of the mirror's loop.
- M3 runs at twice M1's current density, and M5 is 4 µm long. At 27 °C M5 keeps 0.31 V at the slow corner and 0.51 V at typical, and M1 0.24 V and 0.40 V (the mirror operating point in `doc/datasheet.md`, from the `mirror_rin` runs of the clean-clone CI run below).
- Devices longer than the 10 µm to which the kit's MOS model holds are series stacks of shorter units (the start-up pull-up and kick device, the follower cascode's gate diode).

The kit's `sg13_lv_nmos` has an Early voltage of only 1.5 to 2.5 V at 1 µA in weak inversion, so every NMOS copy in the sensor is cascoded or has its drain voltage matched. `doc/failures.md` has the details.

The MOS junction areas in the schematic netlists are nonzero, because the kit's subcircuit computes them (`pre_layout=1`). An ngspice `show` of the typical operating point lists, for example, as = 9.1 pm² and ad = 7.6 pm² on the follower unit MNfa, and as = 5.4 pm² on the OTA's input device. The extracted core carries its own areas and wiring capacitance.

Q2 runs at a VBE of 0.55 to 0.64 V above 27 °C, below the 0.65 V where the kit's HBT model is stated to be valid.
