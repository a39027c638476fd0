# tsense datasheet

tsense is an on-die temperature sensor for the image sensor on IHP SG13G2. With en high it puts out a voltage proportional to absolute temperature, about 0.30 V at -20 °C and 0.44 V at 85 °C, for the column ADC to sample on its 2 pF capacitor. With en low it is powered down, draws well under 10 nA and holds its output at vss. It runs from the 1.2 V logic rail and has no trim or digital interface beyond the enable.

## Using the output

Each die is calibrated at two temperatures, -20 °C and 85 °C. The firmware stores the two readings, V(-20) and V(85), and turns every later reading V into a temperature with

    T = -20 °C + 105 °C x (V - V(-20)) / (V(85) - V(-20))

The fit takes out the sensor's offset and gain, which vary from die to die with process and mismatch. What is left is the curvature of the output against temperature, its change with supply, its noise and the settling after the sampling switch closes. The specification holds that residual within ±2.0 °C from -20 to 85 °C, over 1.08 to 1.32 V. For example, at typical the slope is about 1.26 mV/°C, so 1 mV of error at the ADC input is 0.8 °C.

The output is a DC level behind a 20 pF filter. It is ready within the start-up time after the rail comes up, or within the enable time after en rises, and the ADC may sample it at any time after that. A single sample carries the noise given under Supply rejection and noise, about 0.25 °C rms, so one sample stays inside the ±2.0 °C window at 3σ beside the curvature, and averaging samples taken 10 µs or more apart lowers it somewhat.

## Modes

| en | Mode | vout | Supply current |
|---|---|---|---|
| high | temperature | PTAT voltage | 29.6 µA at typical and 27 °C, 40.8 µA at fast and 85 °C (Supply current) |
| low | power-down | pulled to vss | 0.3 nA at typical (`idd_off` row) |

When en rises, the start-up restarts the core and the output settles within the enable time below, whether en was low for 1 µs or for 1 ms. When en falls, every branch stops and vout is clamped to vss within microseconds. The ADC should not sample until the enable time has passed.

## Block diagram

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
                        | fvf_mirror  +--------->| out_stage         +--> vout, 2 pF ADC load
                        | modified x2 |   mout   | MNr + Rout, 20 pF |
                        +-------------+          | MNf, sink         |
                                                 +-------------------+
```

A delta-VBE core forces VT ln 8 across R1, so its current is proportional to absolute temperature. A copy of two thirds of it (2 µA at 27 °C) goes to a modified flipped-voltage-follower mirror, which doubles it into Rout, five times R1 and of the same rppd unit. The output is therefore

    vout = (2/3) x 2 x (Rout / R1) x n VT ln 8

with the sheet resistance and its temperature coefficient cancelled in the ratio. A replica diode above Rout and a source follower at the same current density bring that voltage to `vout` with the follower's gate-source drop cancelled. A 20 pF capacitor on the node above Rout (`mout`) filters the noise of the many microamp copies and the rail's ripple, and a regulated cascode keeps the follower's drain one gate-source drop above vout. The mirror's feedback device M5 divides its input resistance by its intrinsic gain, so the core's output sees a few hundred ohms and the copy stays accurate at microamps. The power-down cell makes en's complement, switches the sensor's rail `vdds` with a PMOS header and clamps `vg`, `vbn`, `iptat` and `vout`.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | 0 V, also the substrate |
| en | input | 1.2 V CMOS level from the same rail, high runs the sensor. Gates only. |
| vout | output | PTAT voltage, about 0.37 V and 1.26 mV/°C at 27 °C, into the ADC's 2 pF sampling capacitor |

## Operating conditions

| Condition | Range |
| --- | --- |
| Supply vdd | 1.08 to 1.32 V (1.0 V is a stretch case) |
| Temperature, specified | -20 to 85 °C |
| Load on vout | the ADC's 2 pF sampling capacitor, switched on with up to 0.3 V on it |
| Supply source | every row except `psrr` and the supply step feeds vdd through 10 Ω with 100 nF at the sensor. The supply rejection and the step are taken with the ripple or step at the vdd pin itself. |
| en | driven from the rail through 1 kΩ, with 1 ns edges in the enable and power-down benches |
| Supply ramp | 1 µs to 100 µs from 0 V, with en tied to the rail |

## Electrical characteristics

Every row of the specification is listed, then the rows of the project's own, with the worst, typical and best figure of the run named below and where each was taken. "Extracted core" marks the rows of `signoff/tsense.toml`, where `ptat_core` and `fvf_mirror` are simulated from their extracted layouts and the OTA, start-up, output stage and power-down cell from their SPICE netlists. The two drawn cells also have rows of their own in `signoff/ptat_core.toml` and `signoff/fvf_mirror.toml`, with every other block on its SPICE netlist. The model row compares the Verilog-A model with the extracted core. Stretch rows gate nothing. The noise figure is an estimate from `.noise`, because ngspice's devices make no noise in a transient.

<!-- characteristics: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25.

| Row | Conditions | Limit | Unit | Worst | Typical | Best | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt: two-point fitted error, -20 to 85 degC | tt | at most 2 | degC | 0.3659 (tt) | 0.3659 (tt) | 0.3659 (tt) | extracted core |
| fit_error: two-point fitted error, -20 to 85 degC, extracted core; the main function at every corner | tt, slow, fast | at most 2 | degC | 0.4295 (fast) | 0.3659 (tt) | 0.3581 (slow) | extracted core |
| fit_error_mismatch: every one of 40 fixed-seed mismatch runs | slow; 40 mismatch samples | at most 2 | degC | 0.4933 (slow sample 10) | 0.3354 (median) | 0.2192 (slow sample 6) | extracted core |
| mirror_rin: modified FVF mirror input resistance at its design current | tt, slow, fast; temp = 27 degC | at most 1000 | ohm | 641.5 (slow temp=27) | 474.3 (tt temp=27) | 365.3 (fast temp=27) | extracted core |
| mirror_peer: the same mirror without its feedback device shows the higher input resistance | tt, slow, fast; temp = 27 degC | at least 1 |  | 47.17 (slow temp=27) | 59.03 (tt temp=27) | 70.45 (fast temp=27) | extracted core |
| mirror_copy: systematic copy error, worst over -20 to 85 degC | slow | at most 1 | % | 0.0773 (slow) | no tt run | 0.0773 (slow) | extracted core |
| supply: output change from 1.08 to 1.32 V | tt, slow, fast; temp = 27 degC | at most 0.5 | degC | 0.1929 (slow temp=27) | 0.08635 (tt temp=27) | 0.003961 (fast temp=27) | extracted core |
| settle: error 1 us after the 2 pF load, held 0.3 V away, is switched on | tt, slow, fast | at most 0.1 | degC | 0.00875 (slow) | 0.008566 (tt) | 0.007389 (fast) | extracted core |
| idd | tt | at most 60 | uA | 29.57 (tt) | 29.57 (tt) | 29.57 (tt) | extracted core |
| core_loop: phase margin of the core's OTA loop | tt, slow, fast | at least 45 | deg | 61.94 (fast) | 64.14 (tt) | 66.46 (slow) | extracted core |
| mirror_loop: phase margin of the mirror's feedback loop | tt, slow, fast | at least 45 | deg | 56.55 (fast) | 61.44 (tt) | 61.44 (tt) | extracted core |
| startup: output within 0.1 degC of its final value after the supply ramps up, fast and slow ramps | tt, slow, fast | at most 100 | us | 27.12 (slow) | 21.95 (tt) | 18.97 (fast) | extracted core |
| model: Verilog-A model against the extracted transistors | tt, slow, fast | at most 0.4 | degC | 0.1166 (slow) | 0.1137 (tt) | 0.1032 (fast) | model against extracted core |
| fit_error_stretch | tt, slow, fast | at most 1.5 | degC | 0.4295 (fast) | 0.3659 (tt) | 0.3581 (slow) | extracted core, stretch row |
| low_supply_stretch: operation at 1.0 V | tt, slow, fast; vdd = 1.0 V | at most 2 | degC | 0.3157 (fast vdd=1.0) | 0.3019 (tt vdd=1.0) | 0.1985 (slow vdd=1.0) | extracted core, stretch row |
| noise: output noise into 2 pF, 1 Hz to 1 GHz, in degC rms through the corner's slope (an estimate from .noise) | tt, slow, fast | at most 0.3 | degC | 0.2676 (fast) | 0.2435 (tt) | 0.2218 (slow) | extracted core, own row |
| psrr: least attenuation of a ripple at the vdd pin to vout, 1 kHz to 100 MHz | tt, slow, fast | at least 30 | dB | 34.38 (fast) | 36.5 (tt) | 38.03 (slow) | extracted core, own row |
| idd_budget: supply current in temperature mode | tt | at most 30 | uA | 29.57 (tt) | 29.57 (tt) | 29.57 (tt) | extracted core, own row |
| idd_off: supply current with en low, averaged from 1.1 to 1.3 ms after en falls | tt | at most 10 | nA | 0.2799 (tt) | 0.2799 (tt) | 0.2799 (tt) | extracted core, own row |
| follower_loop: phase margin of the output stage's regulated cascode loop | tt, slow, fast | at least 45 | deg | 87.33 (slow) | 87.6 (tt) | 87.94 (fast) | extracted core, own row |
| enable: output within 0.1 degC of its final value after en rises, following 1 us and 1 ms in power-down | tt, slow, fast | at most 50 | us | 24.49 (slow) | 20.76 (tt) | 17.65 (fast) | extracted core, own row |
| clamp_leakage: worst power-down clamp leakage with en high, against the current of the net it clamps | tt, slow, fast | at most 0.01 | % | 0.006799 (fast) | 5.798e-05 (tt) | 8.093e-08 (slow) | extracted core, own row |
| fit_error: two-point fitted error, -20 to 85 degC, with the delta-VBE core drawn and extracted | tt, slow, fast | at most 2 | degC | 0.4296 (fast) | 0.366 (tt) | 0.3581 (slow) | extracted ptat_core |
| mirror_rin: modified FVF mirror input resistance at its design current, drawn and extracted | tt, slow, fast; temp = 27 degC | at most 1000 | ohm | 641.5 (slow temp=27) | 474.3 (tt temp=27) | 365.3 (fast temp=27) | extracted fvf_mirror |

<!-- characteristics: end -->

## Supply current

The current of every branch comes from an operating point of the `currents` deck, which builds the sensor from its blocks with an ammeter on each block's rail. The split of the specification is 6 µA for the core, 3 µA for the OTA, 1 µA for start-up, 8 µA for the mirror and its bias sources, 4 µA for the output branch and 8 µA for the buffer. Every current is VT ln 8 / R1 times a fixed ratio, so at fast and 85 °C, where R1 is about 10 % lower and T 19 % higher, the 30 µA of typical becomes about 40 µA.

<!-- currents: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25 and the datasheet decks of `make datasheet`.

| Branch | Unit | tt, 27 degC | fast, 85 degC | Run |
|---|---|---|---|---|
| Q1, fed by MP1 | uA | 3.12 | 4.13 | extracted core and mirror |
| Q2 and R1, fed by MP2 | uA | 3.11 | 4.13 | every cell on its schematic |
| vk bias, MVp and MVd | uA | 1.28 | 1.76 | every cell on its schematic |
| MPc into MNd, which makes vbn | uA | 2.08 | 2.76 | every cell on its schematic |
| ptat_core, at its vdd pin | uA | 9.6 | 12.8 | extracted core and mirror |
| OTA | uA | 3 | 4.16 | extracted core and mirror |
| start-up | uA | 0.0956 | 0.118 | extracted core and mirror |
| mirror input, drawn by MNc | uA | 2.08 | 2.76 | extracted core and mirror |
| mirror bias branches, at its vss pin | uA | 2.28 | 3.29 | extracted core and mirror |
| mirror output, into MNr and Rout | uA | 4.15 | 5.52 | extracted core and mirror |
| fvf_mirror, at its vdd pin | uA | 8.5 | 11.6 | extracted core and mirror |
| follower sink, MSc | uA | 8.09 | 11.8 | extracted core and mirror |
| output stage feeds, MKq and MSq | uA | 0.565 | 0.737 | extracted core and mirror |
| out_stage, at its vdd pin | uA | 8.37 | 12.1 | extracted core and mirror |
| power-down cell, the rest | uA | 0.00119 | 0.00848 | extracted core and mirror |
| whole sensor, at the vdd pin | uA | 29.6 | 40.8 | extracted core and mirror |
| drop across the header | mV | 3.42 | 4.33 | extracted core and mirror |

<!-- currents: end -->

<!-- budget: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25 and the datasheet decks of `make datasheet`.

| Line of the split | Budget at tt, 27 degC (uA) | tt, 27 degC | fast, 85 degC | Made of |
|---|---|---|---|---|
| core | 6 | 7.52 | 10 | ptat_core less MPc |
| OTA | 3 | 3 | 4.16 | OTA |
| start-up | 1 | 0.0956 | 0.118 | start-up |
| mirror and its bias sources | 8 | 6.43 | 8.81 | MPc, mirror input and bias branches |
| output branch | 4 | 4.15 | 5.52 | mirror output |
| buffer | 8 | 8.37 | 12.1 | out_stage |
| whole sensor | 30 | 29.6 | 40.8 | vdd pin |

<!-- budget: end -->

The core's line carries the `vk` bias (1.3 µA at typical), which came with the cascodes of the core's sources after the split was set, and the buffer's line carries the output stage's two small feeds (0.56 µA). The whole sensor stays within its 30 µA.

### Bias sources

The mirror's bias sources IB1 and IB2 are copies of `vbn` inside the drawn `fvf_mirror`. They were planned at 0.5 µA and carry less, and IB2's cascode runs in triode, so its drain is not matched to IB1's. Their difference adds to the mirror's input current, and it stays at about 0.1 % of it. The figures come from the same deck run on the mirror's schematic, whose device names the probes need.

<!-- bias sources: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25 and the datasheet decks of `make datasheet`.

| Quantity | Unit | tt, 27 degC | fast, 85 degC |
|---|---|---|---|
| IB1 (XMI1), drawn for 0.5 uA | uA | 0.373 | 0.545 |
| IB2 (XMI2), drawn for 0.5 uA | uA | 0.375 | 0.548 |
| IB2's reference sink (XMR2) | uA | 0.377 | 0.552 |
| bias of IB2's cascode (XMY) | uA | 0.443 | 0.761 |
| bias of IB1's cascode (XMPn) | uA | 0.544 | 0.717 |
| M5's gate bias (XMB5p) | uA | 0.54 | 0.713 |
| IB1 less IB2, as a share of the input current | % | -0.0922 | -0.109 |
| source-drain voltage of IB2's cascode XMI2c | mV | 51.7 | 50.2 |
| the same voltage on the extracted mirror | mV | 51.7 | 50.2 |

<!-- bias sources: end -->

## Supply change

The output change from 1.08 to 1.32 V is the `supply` bench, run by `make datasheet` at -20, 27 and 85 °C at each corner. The specification holds it at 27 °C (0.5 °C).

<!-- supply: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25 and the datasheet decks of `make datasheet`.

| Corner | -20 degC | 27 degC | 85 degC |
|---|---|---|---|
| tt | 0.0935 degC (0.118 mV) | 0.0864 degC (0.109 mV) | 0.131 degC (0.165 mV) |
| slow | 0.179 degC (0.225 mV) | 0.193 degC (0.242 mV) | 0.224 degC (0.281 mV) |
| fast | 0.0212 degC (0.0268 mV) | 0.00396 degC (0.005 mV) | 0.113 degC (0.143 mV) |

<!-- supply: end -->

![Output against supply](plots/vout_supply.png)

Output voltage against supply at 27 °C.

A 120 mV step of the rail in 10 ns, applied at the vdd pin with no decoupling, moves the output as below (`supply_step` deck at typical).

<!-- supply step: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25 and the datasheet decks of `make datasheet`.

| Step at the vdd pin | Peak deviation (mV) | Peak deviation (degC) | Back within 0.1 degC (us) |
|---|---|---|---|
| up by 120 mV in 10 ns | 1.44 | 1.14 | 5.25 |
| down by 120 mV in 10 ns | 1.69 | 1.34 | 5.14 |

<!-- supply step: end -->

![Supply step](plots/supply_step.png)

## Supply rejection and noise

These figures come from the `psrr` and `noise` rows at each corner. The rejection is referred to the vdd pin, with 1 V of ripple behind 10 Ω and no decoupling, and it is the least attenuation from 1 kHz to 100 MHz. The benches' 100 nF at the pin is a 159 kHz low-pass that no on-die rail has, so it is left out here.

<!-- rejection: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25, the psrr and noise benches.

| Figure | Unit | tt | slow | fast |
|---|---|---|---|---|
| least rejection from the vdd pin to vout, 1 kHz to 100 MHz | dB | 36.5 | 38 | 34.4 |
| frequency of the least rejection | MHz | 2.51 | 2 | 3.16 |
| rejection at 1 kHz | dB | 65.7 | 72.9 | 76.1 |
| rejection at 1 MHz | dB | 39.2 | 40.2 | 39.6 |
| 20 mV of ripple at the pin at that frequency, as temperature | degC | 0.238 | 0.2 | 0.303 |
| output noise into 2 pF, 1 Hz to 1 GHz (estimate from .noise) | uV rms | 306 | 279 | 338 |
| the same as temperature (estimate) | degC rms | 0.243 | 0.222 | 0.268 |

<!-- rejection: end -->

![Supply rejection](plots/psrr.png)

![Output noise](plots/noise.png)

The noise figure is an estimate from `.noise`, integrated from 1 Hz to 1 GHz into the 2 pF load. The filter's pole near 80 kHz takes out most of the white noise of the copies between the core and Rout. About half of what is left lies below 10 kHz (flicker of the core's, the mirror's and the OTA's devices), which no filter at the output reaches. The filter's time constant is about 2 µs, so samples taken 10 µs or more apart are independent in their white part. Averaging takes out only that part, so 16 averaged samples lower the figure by about a third (at the fast corner, 0.34 mV rms in all, of which 0.23 mV lies below 10 kHz, in a scratch `.noise` run of the sensor made while choosing the filter).

## Power-down

With en low the header XMh opens the sensor's rail `vdds`, and the clamps hold `vg` and `iptat` at `vdds`, `vbn` and `vout` at vss, and the follower cascode's gate `nk` at vout. The start-up's pull-up takes its gates from en's complement, and three short devices hold its sense node low. In an operating point with en low at typical every net of the sensor lies within about 1 mV of vss, except en's complement, which is at vdd (`levels_off` deck of `make datasheet`, listed in the README's design notes).

| Figure | Where | Value |
|---|---|---|
| supply current with en low, averaged from 1.1 to 1.3 ms after en falls | typical | `idd_off` row above |
| time from en's rising edge to vout within 0.1 °C, after 1 µs and after 1 ms low | every corner | `enable` row above |
| worst clamp leakage with en high, against the current of its net | every corner | `clamp_leakage` row above |
| header drop with en high | typical, fast | Supply current above |

The enable time is dominated by the filter, which recharges through the node above Rout (about 97 kΩ) once the core has restarted.

## Process monitor

<!-- monitor: generated by python3 -m tsense.characteristics, do not edit -->

<!-- monitor: end -->

<!-- monitor coefficients: generated by python3 -m tsense.characteristics, do not edit -->

<!-- monitor coefficients: end -->

<!-- modes: generated by python3 -m tsense.characteristics, do not edit -->

<!-- modes: end -->

## Behavioural model

`model/tsense.va` is an event-free Verilog-A model of the whole sensor with the ports `vdd vss en vout`, compiled by OpenVAF and loaded into ngspice as an OSDI device:

    Nsensor vdd 0 en vout tsense_model
    .model tsense_model tsense_va nf=... (parameters as printed by the model bench)
    .control
    pre_osdi tsense.osdi
    .endc

It computes the core current as n VT ln 8 / R1 with the ideality n = nf (1 + tnf (T - 27 °C)), which gives the curvature, multiplies it by the copy ratio, the mirror gain and Rout, adds the follower's offset and a supply term, and drives `vout` through the follower's output resistance. It draws the sensor's supply current from vdd. A smooth step of en against half the supply, with no event, moves it to power-down, where it draws `ioff` (with its exponential temperature coefficient `tcioff`) and pulls `vout` to vss through `roff`. The `model` bench takes every parameter from block simulations at the corner (the core's current over temperature, R1 and Rout, the copy ratio, the mirror's gain, the follower's offset, output resistance and supply sensitivity, the supply current, and with en low the off current and the pull-down), compiles the model and compares it with the transistor sensor from -20 to 85 °C in temperature mode. The parameters of each corner are printed by that bench and kept in its run folder as `model_params.json`.

<!-- model parameters: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25.

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| nf | 1 | 1.0214 | 1.0196 | 1.0228 |
| tnf | ppm/K | 179.49 | 180.96 | 180.12 |
| r1 | kΩ | 17.61 | 19.357 | 15.863 |
| tcr1 | ppm/K | 161.1 | 161.9 | 160.12 |
| tcr2 | ppm/K² | 0.39682 | 0.39711 | 0.39647 |
| copy | 1 | 0.66581 | 0.66521 | 0.66635 |
| tccopy | ppm/K | 22.979 | 22.249 | 25.094 |
| gain | 1 | 1.9979 | 1.9989 | 1.9974 |
| tcgain | ppm/K | -1.9096 | -2.7901 | -0.81738 |
| rout | kΩ | 88.052 | 96.787 | 79.317 |
| vos | mV | 1.2555 | 1.9038 | 0.67959 |
| tcvos | µV/K | -34.692 | -34.623 | -35.684 |
| psr | mV/V | 0.46747 | 0.98928 | 0.56681 |
| ro | kΩ | 4.0232 | 4.7542 | 3.3922 |
| idd | µA | 29.599 | 26.333 | 33.51 |
| tcidd | ppm/K | 3721 | 3768.5 | 3692.6 |
| vnom | V | 1.2 | 1.08 | 1.32 |
| ioff | µA | 0.00030346 | 6.0587e-05 | 0.0015039 |
| tcioff | ppm/K | 45678 | 50013 | 42093 |
| roff | kΩ | 2.895 | 3.6392 | 2.9519 |

<!-- model parameters: end -->

The model figures below come from the Verilog-A model alone (`make model-sweep`), with each corner's parameters taken by the `model` bench of the same run.

<!-- model sweep: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25 and `make model-sweep`.

| Corner | Points | Slope | Worst fitted error, -20 to 85 degC | Worst fitted error, -40 to 125 degC |
|---|---|---|---|---|
| tt | 331, -40 to 125 degC | 1.259 mV/degC | 0.538 degC | 1.13 degC |
| slow | 331, -40 to 125 degC | 1.256 mV/degC | 0.537 degC | 1.13 degC |
| fast | 331, -40 to 125 degC | 1.262 mV/degC | 0.548 degC | 1.16 degC |

<!-- model sweep: end -->

![Model over a wide range](plots/model_sweep.png)

The model's error after the two-point fit from -40 to 125 °C, with each corner's parameters.

## Typical performance curves

The plots are generated by `make datasheet` (`doc/plots/make_plots.py`) from the run named above.

![Output against temperature](plots/vout_temperature.png)

Output voltage against temperature at the three corners.

![Fitted error](plots/fit_error.png)

Error left after the two-point fit, at the three corners and in the 40 mismatch runs at the slow corner.

![Settling](plots/settling.png)

Output after the 2 pF sampling capacitor, held 0.3 V above or below the output, is switched on at 1 µs (typical corner).

![Start-up](plots/startup.png)

Output during supply ramps of 1 µs and 100 µs, with en tied to the rail.

![Mirror input resistance](plots/mirror_rin.png)

Input resistance of the modified mirror and of the conventional peer, each in its own sensor at typical. The modified mirror holds its low resistance up to about 10 kHz. Above that the capacitor on n5, which makes n5 the dominant pole of the mirror's loop, takes the loop gain away, and near 3 MHz the modified mirror is higher than the peer. The mirror copies a DC current, so only the low-frequency figure matters here.

## Mismatch

The 40 mismatch runs of the sign-off run are in the characteristics above. `make mismatch` runs the same temperature sweep with 300 fixed-seed mismatch runs at the slow corner, outside CI, and keeps the result in `doc/records/mismatch.md`.

<!-- mismatch: generated by python3 -m tsense.characteristics, do not edit -->

From make mismatch at commit aa8b1cd on 2026-12-25.

| Figure | Value | Unit |
|---|---|---|
| runs | 300 |  |
| runs without a value | 0 |  |
| worst fitted error | 0.524 (slow sample 212) | degC |
| mean | 0.344 | degC |
| standard deviation | 0.0712 | degC |
| runs over the limit | 0 |  |

<!-- mismatch: end -->

## Mirror operating point

The modified mirror's devices keep the headroom below at 27 °C, each corner at its own supply, in its own sensor on the extracted core. M5 must keep about 0.2 V or more to stay out of its saturation knee, where its intrinsic gain and with it the input resistance would fall. The output node must stay below about 0.83 V at 1.08 V so that M2 and M4 keep their headroom. The source-drain voltages of M1 and M2 are taken from the sensor's rail `vdds`.

<!-- mirror: generated by python3 -m tsense.characteristics, do not edit -->

From the clean-clone CI run (bash .ci/run, empty HOME) of commit 689b8c4 on 2026-12-25, the mirror_rin bench at 27 degC.

| Quantity | Unit | tt | slow | fast |
|---|---|---|---|---|
| input current | uA | 2.077 | 1.884 | 2.31 |
| output current | uA | 4.15 | 3.767 | 4.615 |
| input node in | V | 0.3391 | 0.3698 | 0.3093 |
| M1 source-drain | V | 0.4015 | 0.2353 | 0.5695 |
| M3 source-drain | V | 0.4554 | 0.4706 | 0.4374 |
| M5 drain-source | V | 0.5025 | 0.3083 | 0.6969 |
| M2 source-drain | V | 0.4003 | 0.2342 | 0.5681 |
| M4 source-drain | V | 0.1909 | 0.1974 | 0.1797 |
| output node, MNr's gate | V | 0.6048 | 0.6441 | 0.5683 |
| input resistance at 100 Hz | ohm | 474.3 | 641.5 | 365.3 |

<!-- mirror: end -->

## Layout

![ptat_core](layout_ptat_core.png)

`ptat_core` is 68 x 59.6 µm. The nine HBTs form a 3 x 3 common centroid with Q1 in the middle, R1's two rppd units sit between dummies, and the PMOS sources and the NMOS copies are interdigitated with dummies at the ends and substrate ties around them. `fvf_mirror` is 43.2 x 39.5 µm. Both pass the kit's DRC deck and LVS, and their extracted netlists are what the rows above simulate. The OTA, the start-up, the output stage and the power-down cell are not drawn yet. The output stage's 20 pF of cap_cmim will take about 13,300 µm², twice the drawn core, and can sit over the output stage's devices.

## Porting from the reference mirror

The mirror is the modified FVF current mirror of N. Raj, "Low Voltage FVF Current Mirror With High Bandwidth and Low Input Impedance" (Iranian Journal of Electrical and Electronic Engineering, 2021). We kept its loop, in which M5 divides the input resistance by its intrinsic gain, and changed the supply, the device type, the sizes and the biasing around it.

| Item | Reference mirror | tsense | Reason |
| --- | --- | --- | --- |
| Supply | ±0.5 V (section 4, Table 1) | one 1.2 V rail, 1.08 to 1.32 V, vss at 0 V | The image sensor's logic rail has no negative supply. At 1.08 V the mirror output must stay under 0.83 V so that M2 and M4 keep about 0.25 V. |
| Device type | NMOS M1 to M4, input current pushed into M3's drain (section 3) | PMOS M1 to M4, NMOS M5, input current drawn out of `in` by the core's sink MNc | The output must source 4 µA into Rout, a grounded rppd resistor whose voltage is the output. |
| Sizes (W/L in µm) | M1, M2 25/0.24, M3, M4 5/0.24, M5 0.24/0.24 (Table 1) | M1 40/2, M2 two units of M1, M3 20/2, M4 two units of M3, M5 2/4 | Long channels give the output devices their output resistance and M5 its intrinsic gain, which sets the input resistance. Bandwidth is not needed for a DC copy. |
| M3 against M1 | a fifth of M1's width at the same current (Table 1) | half of M1's width, so twice M1's current density | M5 then keeps 0.31 V or more across it at 27 °C, with M1 at 0.24 V or more (Mirror operating point). |
| Bias sources IB1 and IB2 | 1 µA each (Table 1), ideal current sources in the analysis (section 3.1) | PTAT copies from `vbn`, planned at 0.5 µA, carrying 0.373 and 0.375 µA at typical (Bias sources below). IB1 is a cascoded `vbn` sink. IB2 is a PMOS source mirrored from a diode fed by a second cascoded `vbn` sink, with a cascode that has only about 50 mV across it, so it runs in triode and IB2's drain is not matched to IB1's. | By KCL at `in`, M1 carries Iin + IB1 - IB2, so their difference adds to the copied current. They differ by about 0.1 % of the input current, and the copy error stays under 0.15 %. |
| Current and gain | 65 µA input bias (section 4), 1:1 (M1 = M2 and M3 = M4 in Table 1) | 2 µA at 27 °C, rising with absolute temperature, and a gain of two | The core's copy MNc gives 2 µA, and Rout (ten rppd units) needs 4 µA for 0.36 V at 27 °C. |
| M5's gate bias | biased in saturation, circuit not given (section 3) | a 0.5 µA `vg` copy into a replica of M5 over a 1/4 µm NMOS diode on vss | Referred to vss, the bias holds `in`, and with it the drain of the core's sink MNc, when vdd moves. |
| Input resistance | 17 Ω, against 840 Ω for the conventional mirror (section 4, Table 3) | 358 to 623 Ω on the extracted mirror over the corners, at 2 µA (limit 1 kΩ), 48 to 71 times below the conventional peer | Rin is about 1/(gm1 gm5 ro5) (section 3.1). At 2 µA against 65 µA gm1 is about 30 times lower, while M5's gain divides it by about as much as in the paper (840/17 is about 49). |
| Compensation | none added, a complex pole pair found in section 3.1 | a 28 µm square MIM capacitor (about 1.2 pF) from vdd to n5 | It makes n5 the dominant pole of the loop, with room for the wiring that extraction adds. The phase margin is in the table above. |
| Bandwidth | 4.5 GHz (Table 3) | not a target | The mirror copies a DC current. The output's settling into 2 pF is a row of its own. |
| Corners | slow at 85 °C, fast at -40 °C (section 4, Table 2) | slow at 1.08 V and -20 °C, fast at 1.32 V and 85 °C, with mismatch at the slow corner | These are the ends of the sensor's range where headroom and copy accuracy are least. |

## Known limits

- The kit's HBT model is stated for VBE of 0.65 V and above. Q2 runs at 0.55 to 0.64 V above 27 °C, so the curvature there rests on the model beyond its stated range. The fitted error at 85 °C is zero by construction, but the bow between 27 and 85 °C should be confirmed on silicon.
- The OTA, the start-up, the output stage and the power-down cell are simulated from their SPICE netlists with estimated wire loads on `vg`, `vbn`, `mout`, `vout`, `enb` and `vdds`. Only `ptat_core` and `fvf_mirror` are drawn and extracted (capacitance only).
- The noise figure is an estimate from `.noise`, and its part below 10 kHz is flicker noise that averaging does not remove.
- The model is a DC and small-signal model with a smooth enable. Its supply current does not follow vdd at start-up, and its output has no slew limit or filter, so it does not reproduce the start-up, the enable time or the large-signal part of the settling.
- IB1 and IB2 carry about three quarters of their planned current, and IB2's cascode runs in triode. They are mended when `fvf_mirror` is redrawn.
- One item stands open in `signoff/pending` about the sign-off tool: the kit's DRC deck does not flag two wide metal lines side by side, so the project's own rule script measures those pairs. The process monitor named for a later version is listed there as not built.
