Design review
=============

This table keeps the project's design review of the mixer plan. The first nine rows are the findings of the review
that came before any design work. Rows 10 and 11 are cases from a second reading of the plan, and rows 12 to 18 come
from a fresh review of the output stage that the leakage study added, given only the specification and the changed
plan. The figures in their failing cases come from that reviewer's own sketch runs and hand calculations on
2026-12-22, which the project does not keep. Row 19 is a miss that signoff sim found. Each row gives the case that
failed, how serious it is, the fix that the plan now carries, and the test or run that covers it. Where that test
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
       netlist is built this way. The rest of the gap was closed in the leakage study, by output cascodes with
       emitter shunts, a follower filter after the loads, two units per quad device and a quad block drawn so
       that each LO net couples alike to both IF nets.
     - The lo_leakage row, which runs the leakage bench on 40 mismatch samples at tt, slow_hot and fast_cold in
       every signoff run, and ``make mc`` with 200 samples at tt outside CI. The run that the README names gave
       -37.28 dBc at the worst sample on the extracted layout, at fast_cold, so the row is met. The README gives
       the 200-sample figure under Leakage over 200 samples. In ``make test`` on 2026-12-22 a planted 8 uA
       imbalance in ``tests/test_benches.py`` read 0.9 to 1.0 dB under (4/pi) x imbalance x the IF chain's
       transimpedance at the three LO points, against an allowed 2 dB.
   * - 2
     - The replica rule gave 0.38 to 2.97 mA per side for Nx of 1 to 4, so the supply row failed at Nx = 4.
     - serious
     - The replica is gone. The sinks set the current and the base bias is a divider, as the netlist has it.
     - The hand-model agreement test, ``make hand-check``, on five sizings with transconductor Nx from 1 to 4, at
       -40 C and 85 C, and on the committed sizing at slow_hot. In ``make hand-check`` on 2026-12-25 the hand
       model's sink and supply currents came within 1.5% of ngspice's in all six cases, against an allowed ratio
       of 1.2. The current follows the sink and not Nx.
   * - 3
     - A sizing that met 26 ps of RL C at tt fell to 4.6 GHz of IF bandwidth at slow_hot, where rsil is 1.35 times
       its typical value.
     - serious
     - The IF corner is budgeted at slow_hot. The hand model carries rsil's sheet corners and temperature
       coefficient, and since the leakage study it works out the corner of the whole IF chain.
     - The hand corner against ``.ac`` of the IF chain with the quad frozen in one switching state, in ``make
       hand-check``. On 2026-12-25 it agreed within 9.7% in all six cases, which include the committed sizing at
       slow_hot (1.0%). The if_bandwidth row at slow_hot, measured by the ifbw bench, read 6.24 GHz on the extracted
       layout in the run that the README names.
   * - 4
     - A resistor-referenced bias reads 1.32 times its typical current at fast_cold, so 2.18 mA became 2.87 mA.
     - serious
     - The supply current is budgeted under 2.25 mA at tt, and the tail range stops at 1.0 mA per side.
     - The supply_current row at fast_cold, measured by the supply bench in every signoff run (2.95 mA on the
       extracted layout in the run that the README names). ``make hand`` on 2026-12-25 gave 3.10 mA there for the
       committed sizing's schematic, and the fast_cold case of ``make hand-check``, a sizing of its own, agreed
       with ngspice within 0.1% on the same day.
   * - 5
     - The IF sweep ended at 15 GHz and printed nothing for a corner near 16 GHz, and its RF left the band.
     - serious
     - The LO stays at 47 GHz while the IF runs from 1 to 27 GHz. Without a crossing the bench prints 27 as a floor.
     - The ifbw bench's own tests in ``tests/test_spectrum.py``, with a pole that crosses inside the sweep, a
       response 2.99 dB down at 27 GHz that prints the floor and says so, one 3.01 dB down that crosses just
       inside, a notch that comes before the pole, and a missing point that fails. ``tests/test_benches.py``
       holds the bench at slow_hot against ``.ac`` of the frozen IF chain within a ratio of 1.15. The if_bandwidth
       row is met at the three CI corners on the extracted layout, with 6.24 GHz at slow_hot in the run that the
       README names.
   * - 6
     - At fast_cold the transconductor or the quad went above 1.6 V of VCE, and signoff judges no device voltage.
     - moderate
     - The LO common mode is bounded by the VCE budget, and the hbt_vce row holds ``vce_max_v`` to 1.6 V.
     - The hbt_vce row at every CI corner, from ``vce_max_v`` of the compression bench over Q1 to Q10. On the
       extracted layout, in the run that the README names, it read 1.17, 1.11 and 1.24 V at tt, slow_hot and
       fast_cold.
       ``tests/test_benches.py`` holds it against ``.meas`` of every device in separate decks within 5 mV.
   * - 7
     - Opening RBL1 moved the gain by only 0.06 to 0.14 dB, so a gain entry could not catch it.
     - moderate
     - The gain entry stays as a listed miss, and a second entry names lo_leakage.
     - The two bleed_open fault entries in ``signoff/mixer.toml``, whose patch takes away the Via1 cuts on the c1
       head of RBL1. In ``signoff run --only faults`` on 2026-12-23 the gain fell by 0.13 to 0.90 dB over the three
       CI corners, more than the review's sketch gave, and its worst point, 5.54 dB at slow_hot and 44 GHz against
       5.67 dB clean, still met the 5 dB row. That entry is listed in ``signoff/pending`` with this figure. The
       leakage entry caught the fault, with all 120 values from -27.8 to -18.0 dBc against the -35 dBc row.
   * - 8
     - A quad device with half its emitter length is caught by DRC rule npn13G2.a, while the model has no
       emitter-length term and signoff's LVS takes every emitter as 0.9 um.
     - serious
     - Three entries (DRC, LVS, lo_leakage), each tried on a copy first. An unconfirmed catch stays pending.
     - The three quad_half_emitter fault entries, whose patch draws both units of Q3 with a 0.45 um emitter. All
       three caught the fault in ``signoff run --only faults`` on 2026-12-23, but not as the finding expected.
       npn13G2.a reported nothing, because the deck's length filter adds 1 to 0.07 um and so asks for an edge of at
       least 1.07 um and under 0.9 um. DRC failed on V1.c1, M2.c1, pSD.b, V2.c1 and V2.c, from the PCell's via
       rows, which stay where a 0.9 um emitter has them, and from the hand-drawn emitter lanes. LVS failed because
       Magic found no npn13G2 in the two short units, and the extracted netlist then had no Q3, so lo_leakage read
       -8.9 to 3.1 dBc. No entry needed a 'tool:' row.
   * - 9
     - The sizing loop would take about 16 hours on 2 cores.
     - moderate
     - Hand-model screening, tt before the extremes, and candidate counts planned to end within 2 hours on 8 cores.
       The linearised leakage could not be built, because the kit draws each npn13G2's area error inside its own
       subcircuit, so the evaluator runs the 40 leakage seeds worst first in chunks of eight and stops a candidate
       at the first chunk that misses.
     - The optimiser's trial log, ``trials.jsonl``, which ``make optimise`` writes with a line for each candidate
       that gives its stage, the step at which it stopped and the run time of each step. ``studies/candidate_cost.py``
       on 2026-12-24 took the hand sizing through every schematic step in 414 processor-seconds. The counts in
       ``design/space.toml`` were cut after the third ``make optimise`` of 2026-12-24 took 2 hours 12 minutes on 8
       cores. The fourth run, with 144 candidates and the family margins, took 39 minutes with its final stage and
       chose the pick that the committed sizing starts from, as the README's Cost and budget section records.
   * - 10
     - The crossings were to run only the shortest bench, which is the supply bench. A mixer whose sinks leave
       saturation at slow_cold (3.135 V, -40 C, highest VBE) draws less current and passes it, while its gain and
       P1dB are never simulated there.
     - serious
     - The crossings run every bench that measures a binding row (conversion, compression, supply, ifbw) at all four
       crossings, against the binding limits. slow_cold joins the headroom budget, and the sizing file works the
       sink VDS there.
     - ``make crossings``, whose report fails on a miss, a missing figure or a garbled line. Its run on the hand
       sizing on 2026-12-24 held every row at every crossing but the P1dB at slow_cold, -12.306 dBm against
       -12.3 dBm. The optimiser's final stage runs the same benches at the same crossings on each candidate that
       holds on its extracted layout, and its pick held every row at every crossing on 2026-12-24, the P1dB at
       res_slow_hbt_fast by 0.26 dB. The committed sizing, the pick with its IF chain resized, held every row at
       every crossing in the runs of the README's Crossings section on 2026-12-25, the P1dB at slow_cold by
       0.49 dB.
   * - 11
     - A per-side trim that exists only in the leakage bench would sign off a leakage that a fabricated mixer, with
       no trim pin or stored setting, cannot reach. A search at each LO point could also pick a different value at
       23, 35 and 47 GHz.
     - serious
     - A trim, if one is ever tried, is built from kit devices with control pins and discrete codes. The bench
       drives only those pins, and holds one code per sample at all three LO frequencies.
     - The LO leakage study, which met the row without a trim. Its runs showed that the quad's part is not a DC
       imbalance, and that the best DC trim of the quad's worst sample left -27.6 dBc, so a trim was never the means
       of choice. No trim exists in the design.
   * - 12
     - Review of the output stage. With the plan's first sizing of the cascodes and the follower filter, a sketch
       drew 3.37 mA at fast_cold (2.45 mA of tails, 0.15 of reference, 0.39 of followers, 0.35 of dividers). Cutting
       the mirror until fast_cold read 3.02 mA took the P1dB at slow_hot from -12.0 to -12.8 dBm. The current
       budget had no line for the followers or the new divider.
     - serious
     - Every branch counts in the current at fast_cold, each divider draws about 50 uA or less, the bleed share
       stays low because the quad current sets the P1dB, and RE sits at 45 ohm.
     - The supply_current and input_p1db rows at the three CI corners. On the extracted layout in the run that the
       README names, the supply current was 2.95 mA at fast_cold and the P1dB -10.92 dBm at slow_hot.
   * - 13
     - Review of the output stage. In the IF sweep at slow_hot the sketch's corner was 6.35 GHz with RFE at
       10 kohm, 6.15 GHz at 12.5 kohm and 5.95 GHz at 15 kohm, because RL lies in series with RFA and the follower's
       output impedance is inductive at low current. The CK pole was near 18 GHz at tt and 11 GHz at slow_hot, not
       35 GHz.
     - serious
     - The filter is sized on the whole IF chain at slow_hot, with RL inside its first resistor and the extracted
       wiring on each node, and the hand model's IF pole is now the -3 dB corner of that chain.
     - The if_bandwidth row at slow_hot. ``make hand-check`` holds the hand chain against ``.ac`` of the frozen
       quad with the current driven into k_p and k_n. The extracted layout read 6.24 GHz at slow_hot in the run that
       the README names, after two attempts of the leakage study and the resize of row 19 sized the chain for its
       wiring.
   * - 14
     - Review of the output stage. With the LO bias at 0.74 vcc and the cascode base at 0.86 vcc, the quad sat at
       0.36 V of VCE at slow_hot and slow_cold and fell to 0.21 V during compression, so the quad saturated.
     - serious
     - The LO bias is 0.66 vcc, so that the quad and the cascodes share the headroom.
     - The compression bench on the schematic of the study's first attempt at slow_hot, which read the quad's
       VCE between 0.42 and 0.62 V at -11 dBm and between 0.50 and 0.58 V at -30 dBm, and the cascodes' between
       0.69 and 1.08 V. No row judges a least VCE, so this is a run and not a gate.
   * - 15
     - Review of the output stage. The followers Q9 and Q10 carried the largest VCE at fast_cold, 1.57 V at
       -10 dBm and 1.66 V at -5 dBm, since their VCE is the load drop plus VBE plus the IF swing.
     - moderate
     - RFC, one resistor shared by both follower collectors, drops about 0.27 V.
     - The hbt_vce row, whose ``vce_max_v`` now covers Q1 to Q10. The extracted layout read at most 1.24 V, at
       fast_cold, in the run that the README names.
   * - 16
     - Review of the output stage. The sketch held the leakage row at tt with only 3.7 dB to spare (-39.3 dBc at the
       worst of 40 samples at LO 23 GHz), which extraction could take.
     - moderate
     - The quad block is drawn so that each LO net couples alike to k_p and k_n, and the row is judged on the
       extracted layout.
     - The lo_leakage row on the extracted layout, and ``make mc``. The extracted layout read -37.28 dBc at the worst
       of 40 samples, at fast_cold, in the run that the README names.
   * - 17
     - Review of the output stage. The filter's Q is about 0.77 even with an ideal follower, and its LO rejection at
       23 GHz is 11.6 dB at tt but 6.5 dB at fast_cold.
     - moderate
     - The sizing file and the study describe the filter by the measured response of the whole IF chain, not by
       its Q. The leakage row binds at tt, slow_hot and fast_cold, so it judges the lower rejection at fast_cold.
     - The lo_leakage row at tt, slow_hot and fast_cold, and the study, which records the frozen-quad response of
       the extracted chain at tt and slow_hot.
   * - 18
     - Review of the output stage. The plan said that the bleed supplies most of the tail current, which would pull
       the P1dB well under its row.
     - moderate
     - The bleed share stays low. ``make hand`` on 2026-12-25 gave 0.14 at tt for the committed sizing.
     - The input_p1db row at the three CI corners.
   * - 19
     - On 2026-12-25 signoff sim read -30.5 dBc at fast_cold, since the bcs corners raise the IF chain's poles.
     - serious
     - CK, the filter and CIF were resized, moving the filter's poles from 19.9 to 11.8 GHz.
     - The lo_leakage row at three corners.
