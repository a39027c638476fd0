Design review
=============

The plan was reviewed before design work, and again later by a second reading of the plan and the specification. Each fault below was shown on a concrete case. The table keeps the failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Rows marked pending name a part that is not built yet, and the same item stands in ``signoff/pending``.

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
     - IB1 and IB2 are 0.5 µA, both cascoded, both copies of a cascoded ``vbn`` sink with matched drain conditions.
     - ``supply`` bench at every corner, ``mirror_copy`` at the slow corner.
   * - R2
     - A signed figure against a lone maximum: a mirror copying 0.4 % low fails falsely, one at +0.2 % cold and -1.5 % hot passes falsely. A peer built by deleting M5 alone has a dead gate node and a megaohm input resistance.
     - high
     - Every figure held to a maximum is the worst magnitude over its sweep. The peer is a conventional FVF mirror that carries its own 2 µA, and the ``mirror_rin`` deck checks its operating point before it prints the ratio.
     - pytest cases of the fit (errors of both signs, both orders), the ``mirror_rin`` deck's operating-point check.
   * - R3
     - Every corner at 27 °C. With M1 and M3 at equal density, M5 keeps only about 0.1 V and the input resistance lands at 570 to 760 Ω, with little margin to 1 kΩ.
     - medium
     - M3 runs at twice M1's density and M5 is long (4 µm). M5's gate bias comes from a wide PMOS diode so that M5 keeps 0.25 to 0.3 V and M1 keeps 0.2 V. M1 and M2 are wide enough that the mirror input stays above 0.35 V at the slow corner.
     - ``mirror_rin`` at every corner.
   * - R4
     - Every corner, -20 to 85 °C. The npn13G2 ideality drift alone leaves a bow of about 0.4 °C after the fit. A copy error that is zero at both ends and 1 % in the middle leaves 3.1 °C while the copy row still passes.
     - medium
     - The error budget carries 0.4 °C for the ideality drift. ``mirror_copy`` prints the copy error's end-to-end drift and its bow as well as its worst value.
     - ``tempsweep`` at typical, ``mirror_copy``'s drift and bow. The model row is pending.
   * - R5
     - Slow corner, 100 µs ramp to 1.08 V. Timed from zero, the 100 µs start-up limit leaves about 4 µs for the loop.
     - medium
     - The start-up time counts from the moment vdd reaches its final value, and the deck says so.
     - ``startup`` bench, 1 µs and 100 µs ramps at every corner.
   * - R6
     - Any run once the core is drawn. A models configuration simulates the schematic unless a cell has its layout key, and it runs no DRC or LVS.
     - medium
     - Each drawn cell gets its ``layout`` key with ``parasitics = "c"`` and its own configuration of kind analog.
     - Pending: the layouts of ``ptat_core`` and ``fvf_mirror`` and their analog configurations are not built yet.
   * - R7
     - Slow corner, load 0.3 V above vout. A 5 µm follower and replica put about 1.5 pF on the node above Rout (107 kΩ), which leaves 0.23 °C after 1 µs.
     - medium
     - MNr and MNf are 1 µm long, and their gates put about 0.25 pF on the node above Rout (ngspice operating point at typical). The follower's drain cascode takes its gate from a diode stack on vss, fed by a ``vg`` PMOS copy.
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
