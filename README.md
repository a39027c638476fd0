# tsense

tsense is an on-die temperature sensor for an image sensor on IHP SG13G2. It gives the column ADC a PTAT voltage, about 0.30 V at -20 °C and 0.44 V at 85 °C, from the 1.2 V logic rail (1.08 to 1.32 V). The firmware fits a line through the readings at -20 and 85 °C, and the error left after that fit must stay within ±2.0 °C. The sensor has no trim, enable or logic.

A delta-VBE core (npn13G2 at 1:8 with an rppd resistor and a five-transistor OTA) sets a current proportional to absolute temperature. A modified flipped-voltage-follower (FVF) mirror copies it at a gain of two into an output resistor of the same rppd unit, and a source follower drives the ADC's 2 pF sampling capacitor. The mirror's feedback device M5 divides the mirror's input resistance by its intrinsic gain, so the core's output node sees 459 Ω at typical where a conventional FVF mirror of the same devices shows 27 kΩ (the `mirror_rin` bench in the run below).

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

The table below is `spec/table.md` from `make test` (which runs `signoff run signoff/tsense.toml`) on a fresh clone of this tree, run on 2026-12-25. Every figure comes from the schematic, because the core is not drawn yet. Only SIGNOFF PASS is signed off, and this run ends in SIGNOFF OPEN: the supply row is missed at the slow and fast corners and the model row has no bench yet. Both stand in `signoff/pending` with the parts that are not built yet, and CI prints that list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-point fitted error, -20 to 85 degC | at most 2 | 0.59749 | degC | tt | 0.59749 | 0.59749 | met on the schematic |
| two-point fitted error, -20 to 85 degC, extracted core; the main function at every corner | at most 2 | 0.72946 | degC | fast | 0.29136 | 0.72946 | met on the schematic |
| every one of 40 fixed-seed mismatch runs | at most 2 | 0.4345 | degC | slow sample 22 | 0.055981 | 0.4345 | met on the schematic |
| modified FVF mirror input resistance at its design current | at most 1000 | 621.32 | ohm | slow temp=27 | 354.51 | 621.32 | met on the schematic |
| the same mirror without its feedback device shows the higher input resistance | at least 1 | 47.886 |  | slow temp=27 | 47.886 | 71.156 | met on the schematic |
| systematic copy error, worst over -20 to 85 degC | at most 1 | 0.082978 | % | slow | 0.082978 | 0.082978 | met on the schematic |
| output change from 1.08 to 1.32 V | at most 0.5 | 1.097 | degC | fast temp=27 | 0.43963 | 1.097 | missed on the schematic |
| error 1 us after the 2 pF load, held 0.3 V away, is switched on | at most 0.1 | 0.00015371 | degC | fast | 5.1209e-06 | 0.00015371 | met on the schematic |
| idd | at most 60 | 30.943 | uA | tt | 30.943 | 30.943 | met on the schematic |
| phase margin of the core's OTA loop | at least 45 | 72.37 | deg | fast | 72.37 | 74.718 | met on the schematic |
| phase margin of the mirror's feedback loop | at least 45 | 49.94 | deg | fast | 49.94 | 55.867 | met on the schematic |
| output within 0.1 degC of its final value after the supply ramps up, fast and slow ramps | at most 100 | 5.3263 | us | slow | 4.171 | 5.3263 | met on the schematic |
| Verilog-A model against the extracted transistors | at most 0.4 |  | degC |  |  |  | not measured |
| fit_error_stretch | at most 1.5 | 0.72946 | degC | fast | 0.29136 | 0.72946 | met on the schematic (stretch) |
| operation at 1.0 V | at most 2 | 0.53043 | degC | fast vdd=1.0 | 0.25841 | 0.53043 | met on the schematic (stretch) |

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners with a 40-run fixed-seed mismatch set at the slow corner, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy and pytest. The Makefile installs them in a virtual environment in `build/venv`.

## Use

| Command | What it does |
| --- | --- |
| `make` | the typical temperature sweep, with its fit figures and the sweep table |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then the pending list |

`.ci/run` installs what the project uses and calls `make test`. While designing, one bench at one corner runs with `signoff sim signoff/tsense.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `tsense` |
| `benches/` | the ngspice decks, one per row of the specification |
| `tsense/` | Python product code: the two-point fit, the loop-gain bench and the start-up timing |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table and the design-failure notes |

## Design notes

Where the first cut departs from the block descriptions of the Temperature sensor architecture (section Blocks), it does so for a measured reason:

- The output stage takes `vg` as well as `vbn`. Its follower cascode is biased by a `vg` PMOS copy, because an NMOS `vbn` copy with its drain on a vdd-referred node moved with the supply.
- M5's gate bias is referred to vss (a replica of M5 over a diode), not to vdd, so the mirror's input node and the drain of the core's sink MNc stay put when vdd moves.
- The core's NMOS diode stack has a third diode on top, which lifts the bias copy MPc's drain near `vb` so that MPc and MP2 see similar drain voltages.
- M3 runs at twice M1's current density, and M5 is 4 µm long. In an operating point at typical, M5 keeps 0.25 to 0.3 V and M1 about 0.2 V.

The kit's `sg13_lv_nmos` has an Early voltage of only 1.5 to 2.5 V at 1 µA in weak inversion, so every NMOS copy in the sensor is cascoded or has its drain voltage matched. `doc/failures.md` has the details.

We confirmed that the MOS junction areas are nonzero in the schematic netlists. An ngspice `show` of the typical operating point lists, for example, as = 3.4 pm² and ad = 1.9 pm² on the core source MP1a, and as = 9.1 pm² on the follower MNfa. The top cell carries estimated wire loads of 10 to 30 fF on the nets between blocks.

Q2 runs at a VBE of 0.55 to 0.64 V above 27 °C, below the 0.65 V where the kit's HBT model is stated to be valid.
