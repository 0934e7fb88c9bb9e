Design review
=============

This table keeps the project's design review of the mixer plan. The first nine rows are the findings of the review
that came before any design work. Rows 10 and 11 are cases from a second reading of the plan. Each row gives the case
that failed, how serious it is, the fix that the plan now carries, and the test or run that covers it. Where that test
or run does not exist yet, the row says so, and ``signoff/pending`` holds the missing part.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - LO leakage with the replica-biased pseudo-differential pair reached -8.6 dBc at the worst of 40 samples, since
       each side's current follows its own VBE and every npn13G2 has a 10% area spread.
     - serious
     - Each side's current comes from its own degenerated sg13_hv_nmos sink, and the sides meet only through CE. The
       netlist is built this way. The rest of the gap is closed by the recorded means of the leakage plan.
     - The lo_leakage row, which runs the leakage bench on 40 mismatch samples at tt in every signoff run, and
       ``make mc`` with 200 samples outside CI. The run that the README names gave -12.3 dBc at the worst sample
       on the extracted layout, so the row is open in ``signoff/pending``. The same layout with no mismatch read
       -16.5 to -13.8 dBc in the ``signoff sim`` run that the README names, so the layout's own imbalance now
       dominates. In ``make test`` on 2026-12-22 a planted 8 uA imbalance in ``tests/test_benches.py`` read 1.2
       to 1.5 dB under (4/pi) x imbalance x the IF impedance at the three LO points, against an allowed 2 dB.
   * - 2
     - The replica rule gave 0.38 to 2.97 mA per side for Nx of 1 to 4, so the supply row failed at Nx = 4.
     - serious
     - The replica is gone. The sinks set the current and the base bias is a divider, as the netlist has it.
     - The hand-model agreement test, ``make hand-check``, on five sizings with transconductor Nx from 1 to 4, at
       -40 C and 85 C, and on the committed sizing at slow_hot. On 2026-12-22 the hand model's sink and supply
       currents came within 1.1% of ngspice's in all six cases, against an allowed ratio of 1.2. The current follows
       the sink and not Nx.
   * - 3
     - A sizing that met 26 ps of RL C at tt fell to 4.6 GHz of IF bandwidth at slow_hot, where rsil is 1.35 times
       its typical value.
     - serious
     - RL C is budgeted at slow_hot. The hand model carries rsil's sheet corners and temperature coefficient, and
       the sizing file states its IF pole at slow_hot, 6.7 GHz with the last extraction's wiring.
     - The hand pole against ``.ac`` with the quad frozen in one switching state, in ``make hand-check``. On
       2026-12-22 it agreed within 2.7% in all six cases, which include the committed sizing at slow_hot (1.9%).
       The if_bandwidth row at slow_hot, measured by the ifbw bench, read 6.97 GHz on the extracted layout in the
       run that the README names.
   * - 4
     - A resistor-referenced bias reads 1.32 times its typical current at fast_cold, so 2.18 mA became 2.87 mA.
     - serious
     - The supply current is budgeted under 2.25 mA at tt, and the tail range stops at 1.0 mA per side.
     - The supply_current row at fast_cold, measured by the supply bench in every signoff run (2.33 mA on the
       extracted layout in the run that the README names). The hand model gives 2.45 mA there for the schematic,
       and its fast_cold case in ``make hand-check`` agreed with ngspice within 0.2%.
   * - 5
     - The IF sweep ended at 15 GHz and printed nothing for a corner near 16 GHz, and its RF left the band.
     - serious
     - The LO stays at 47 GHz while the IF runs from 1 to 27 GHz. Without a crossing the bench prints 27 as a floor.
     - The ifbw bench's own tests in ``tests/test_spectrum.py``, with a pole that crosses inside the sweep, a
       response 2.99 dB down at 27 GHz that prints the floor and says so, one 3.01 dB down that crosses just
       inside, a notch that comes before the pole, and a missing point that fails. ``tests/test_benches.py``
       holds the bench at slow_hot against ``.ac`` of the frozen IF node within a ratio of 1.15. The if_bandwidth
       row is met at the three CI corners on the extracted layout, with 6.97 GHz at slow_hot in the run that the
       README names.
   * - 6
     - At fast_cold the transconductor or the quad went above 1.6 V of VCE, and signoff judges no device voltage.
     - moderate
     - The LO common mode is bounded by the VCE budget, and the hbt_vce row holds ``vce_max_v`` to 1.6 V.
     - The hbt_vce row at every CI corner, from ``vce_max_v`` of the compression bench. On the extracted layout, in
       the run that the README names, it read 1.34, 1.22 and 1.52 V at tt, slow_hot and fast_cold.
       ``tests/test_benches.py`` holds it against ``.meas`` of every device in separate decks within 5 mV.
   * - 7
     - Opening RBL1 moved the gain by only 0.06 to 0.14 dB, so a gain entry could not catch it.
     - moderate
     - The gain entry stays as a listed miss, and a second entry names lo_leakage.
     - The two bleed_open fault entries. Not yet written.
   * - 8
     - A quad device with half its emitter length is caught by DRC rule npn13G2.a, while the model has no
       emitter-length term and signoff's LVS takes every emitter as 0.9 um.
     - serious
     - Three entries (DRC, LVS, lo_leakage), each tried on a copy first. An unconfirmed catch stays pending.
     - The three quad_half_emitter fault entries. Not yet written.
   * - 9
     - The sizing loop would take about 16 hours on 2 cores.
     - moderate
     - Hand-model screening, tt before the extremes, linearised leakage, and a trial budget for 2 hours on 8 cores.
     - The optimiser's trial log. Not yet written.
   * - 10
     - The crossings were to run only the shortest bench, which is the supply bench. A mixer whose sinks leave
       saturation at slow_cold (3.135 V, -40 C, highest VBE) draws less current and passes it, while its gain and
       P1dB are never simulated there.
     - serious
     - The crossings run every bench that measures a binding row (conversion, compression, supply, ifbw) at all four
       crossings, against the binding limits. slow_cold joins the headroom budget, and the sizing file works the
       sink VDS there.
     - The crossings run. Not yet written. Its rule stands in the pending row for the crossings. A first look with
       ``signoff sim`` on the extracted netlist at slow_cold, on 2026-12-22, gave 7.22 to 8.66 dB of conversion
       gain and 1.59 mA, so the first sizing is not starved there. P1dB and bandwidth were not run.
   * - 11
     - A per-side trim that exists only in the leakage bench would sign off a leakage that a fabricated mixer, with
       no trim pin or stored setting, cannot reach. A search at each LO point could also pick a different value at
       23, 35 and 47 GHz.
     - serious
     - A trim, if the leakage study comes to it, is built from kit devices with control pins and discrete codes.
       The bench drives only those pins, and holds one code per sample at all three LO frequencies.
     - The leakage study. Not yet written. Its rule stands in the pending row for the leakage study.
