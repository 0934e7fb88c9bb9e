LO leakage study
================

The lo_leakage row asks that every one of 40 fixed-seed mismatch samples at tt, slow_hot and fast_cold reads at
most -35 dBc of LO at the IF pins, relative to the IF tone, with the LO at 23, 35 and 47 GHz and the RF 3 GHz
below at -30 dBm. The first sizing missed it by about 20 dB. This study records where that leakage came from, and
the attempts that were made on it. Every figure names the run that made it. The attempts ran on 2026-12-22 and the
compact floor plan's runs on 2026-12-24. The specification then judged the row at tt alone, so every leakage figure
in the study is at tt. The committed sizing has moved on since, and the README's sections Runs and Figures give it.

Repeating the runs
------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it runs
   * - ``make leakage-parts``
     - ``studies/leakage_parts.py``, the parts of the first sizing below. It reads the schematic and the extracted
       netlist of the first sizing from ``build/study/landed/``. To make them, check out commit 5835319 in a
       separate clone and run ``make netlist layout`` and ``signoff run signoff/mixer.toml --only pex`` there.
       Copy its ``build/netlist/mixer.spice`` and ``build/signoff/mixer/netlists/mixer.spice`` into
       ``build/study/landed/`` as ``schematic.spice`` and ``extracted.spice``, with the commit's hash in a file
       named ``commit`` beside them. It writes ``build/study/parts/parts.md``.
   * - ``signoff sim signoff/mixer.toml leakage --schematic --samples 40 --corner tt``
     - The 40 samples of the row at tt on the schematic of the committed sizing
   * - ``signoff sim signoff/mixer.toml leakage --samples 40 --corner tt``
     - The same on the extracted layout, as signoff ran the row when the study was made
   * - ``signoff sim signoff/mixer.toml BENCH --corner CORNER --schematic``
     - The other benches on the schematic, for the attempt tables. For an earlier attempt, render its sizing (the
       committed one with the changes that the later sections list undone) and point a copy of
       ``signoff/mixer.toml`` at it
   * - ``make mc``
     - 200 samples on the extracted layout, with the report in ``build/mc/leakage.md``

The parts of the first sizing
-----------------------------

The first sizing is the design of commit 5835319, with a plain rsil load on each IF pin. ``make leakage-parts`` ran
the leakage bench on its schematic with 40 samples for each group, keeping the kit's mismatch only in that group and
setting ``mm_ok=0`` on every other instance in a copy of the netlist. A control with no mismatch at all reads the
bench's own floor.

.. list-table:: Worst of 40 samples, median, and samples at or under -35 dBc at every LO point
   :header-rows: 1
   :widths: 30 22 22 14

   * - Mismatch in
     - Worst at LO 23 / 35 / 47 GHz (dBc)
     - Median at LO 23 / 35 / 47 GHz (dBc)
     - Samples that hold
   * - every device
     - -16.2 / -17.6 / -18.5
     - -27.5 / -29.7 / -32.0
     - 8 of 40
   * - sg13_hv_nmos sinks and reference
     - -20.7 / -23.7 / -25.9
     - -34.9 / -37.9 / -40.1
     - 20 of 40
   * - quad Q3 to Q6
     - -20.5 / -21.3 / -21.8
     - -34.1 / -35.3 / -35.7
     - 13 of 40
   * - transconductor Q1, Q2
     - -26.0 / -26.4 / -27.5
     - -39.7 / -40.3 / -41.4
     - 29 of 40
   * - resistors, rppd and rsil
     - -27.1 / -30.2 / -32.4
     - -37.2 / -40.0 / -42.2
     - 25 of 40
   * - cmim capacitors
     - -65.8 / -72.9 / -77.6
     - -66.0 / -73.0 / -77.9
     - 40 of 40
   * - no device (control)
     - -66.0 / -73.0 / -77.9
     - -66.0 / -73.0 / -77.9
     - 40 of 40

The sinks, the quad, the transconductor and the resistors each reach -20 to -27 dBc alone, so no single means closes
the gap. The capacitors' 1% area spread does not show at all. The kit skips the random draw of a device with
``mm_ok=0``, so sample N of one group is not the same draw as sample N of another.

The quad's mechanism
~~~~~~~~~~~~~~~~~~~~

The quad's worst sample, 19, reads -20.5 dBc at LO 23 GHz, yet its two pairs carry 790.7 and 791.4 uA, a DC
difference of 0.7 uA. Planted alone, that difference would read -47.1 dBc. The runs in
``build/study/parts/mechanism/`` then compare the phase of the leaked LO against two planted cases on the schematic
with no mismatch: a DC current from c1 to gnd, which switches in phase with the LO, and a small capacitor from lb_p to
if_p, which feeds the LO in quadrature.

.. list-table:: Phase of the IF-pin LO component against the LO source, LO 23 GHz
   :header-rows: 1
   :widths: 40 15 15 30

   * - Case
     - Leakage (dBc)
     - Phase (degrees)
     - Angle to the DC line / the capacitor line
   * - quad sample 19
     - -20.5
     - -44.3
     - 25.4 / 73.1
   * - 4 uA from c1 to gnd
     - -32.6
     - 110.3
     - 0 / 81.5
   * - 0.4 fF from lb_p to if_p
     - -31.3
     - 28.8
     - 81.5 / 0
   * - sample 19 with a 15.6 uA DC trim
     - -27.6
     - 24.9
     - 85.4 / 3.9

So the quad's part lies close to the line of a DC imbalance, but its size is 22 to 37 times the real DC difference,
and it grows with the LO frequency (-15.6, -20.5 and -26.1 uA of equal effect at 23, 35 and 47 GHz). It is an
imbalance of the switching itself. A fit of all 40 samples on the four devices' area factors gave each device -34 to
-38 dBc per 10% of area, the c1 pair and the c2 pair with opposite signs, and one term of c1 pair against c2 pair
that carries about 90% of the leakage power. The best DC trim leaves -27.6 dBc, a remainder in quadrature. This is
why the study did not try a trim. The runs do not say which area-scaled term of the kit's model is the cause.

The layout's part
~~~~~~~~~~~~~~~~~

The extracted layout of the first sizing reads -16.5, -14.7 and -13.8 dBc with no mismatch at all. The same study
removed parasitics from a copy of the extracted netlist, one kind at a time.

.. list-table:: Extracted first sizing, no mismatch, LO 23 / 35 / 47 GHz
   :header-rows: 1
   :widths: 65 35

   * - Copy of the extracted netlist
     - Leakage (dBc)
   * - as extracted
     - -16.5 / -14.7 / -13.8
   * - without the lb_p to if_p and lb_n to if_n capacitors
     - -25.1 / -27.5 / -29.9
   * - without every LO-to-IF capacitor and every capacitor on c1 or c2
     - -38.3 / -41.1 / -42.9
   * - without every capacitor
     - -37.0 / -40.0 / -42.1
   * - the same, with the wires of g, s1, s2, sr, nb, nl and vcc shorted
     - -53.6 / -56.7 / -58.5
   * - the same, with every wire shorted
     - -65.4 / -72.3 / -77.2

lb_p coupled 1.49 fF to if_p but only 0.017 fF to if_n, and lb_n the same the other way. The first layout was a mirror
image about the axis that swaps the p and n nets, and such a mirror only makes lb_p to if_p equal lb_n to if_n. The LO
cancels only if each LO net couples equally to both IF nets, and nothing in that layout made it so. The remaining part
came from unequal wire resistance in the bias and supply nets, which unbalances the two pairs' DC currents.

So the layout needs a different symmetry. The quad block is now its own mirror image with k_p and k_n, c1 and c2
swapped and lb_p and lb_n kept. Each LO net then sees both IF nets alike by construction.

Attempt 1: output cascodes and a follower filter
------------------------------------------------

**What changed.** The template gained common-base cascodes Q7 and Q8 between the quad and the loads, with CK1 and
CK2 from their emitters k_p and k_n to gnd, a cascode bias divider RCT and RCB with CC, and after the loads a
unity-gain Sallen-Key low-pass per side around an emitter follower Q9 or Q10 that drives the IF pin. RFE1 and RFE2
bias the followers, and RFC, shared by both collectors, takes about 0.27 V off their VCE. The sizing took two Nx = 1
units per quad device, sinks of twice the width and length, RE at 45 ohm for a P1dB nearer its row, the LO bias at
0.66 vcc so that the quad keeps about 0.6 V of VCE under the cascodes, and RL at 500 ohm.

**Which part it acts on.** Every part. Whatever LO current the mismatch puts into the quad's collectors meets the
current divider of the cascodes' 1/gm and CK before the loads, then the load pole and the filter's complex pole pair,
while the IF at 3 GHz passes. The second unit per quad device halves the quad's area spread in power.

**Review.** A fresh reviewer, given only the specification and the changed plan, found three serious faults and four
moderate ones. Rows 12 to 18 of the design review hold them with their cases. This sizing answers the three serious
ones on the schematic: the bleed share is low and each divider draws 50 uA or less, the filter was checked on the
whole IF chain at slow_hot, and the LO bias was lowered from 0.74 to 0.66 vcc so that the quad is not saturated.

.. list-table:: Attempt 1, leakage over 40 samples, worst / median / samples over -35 dBc
   :header-rows: 1
   :widths: 30 23 23 24

   * - Netlist
     - LO 23 GHz
     - LO 35 GHz
     - LO 47 GHz
   * - schematic
     - -41.9 / -49.8 / 0
     - -46.1 / -54.6 / 0
     - -45.0 / -54.5 / 0
   * - extracted, first drawing
     - -39.3 / -45.4 / 0
     - -41.2 / -47.1 / 0
     - -41.9 / -47.3 / 0

.. list-table:: Attempt 1, other binding rows
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - Gain at 20 / 44 GHz, schematic (dB)
     - 9.14 / 8.75
     - 9.18 / 8.54
     - 8.22 / 8.05
   * - Gain at 20 / 44 GHz, extracted (dB)
     - 7.43 / 5.44
     - 6.43 / **3.62**
     - 7.66 / 6.32
   * - Input P1dB, schematic / extracted (dBm)
     - -11.64 / -9.48
     - -11.82 / -9.72
     - -11.33 / -9.24
   * - Supply current, schematic / extracted (mA)
     - 2.36 / 2.15
     - 1.96 / 1.80
     - 2.84 / 2.56
   * - IF corner, schematic / extracted (GHz)
     - 9.32 / **5.95**
     - 6.77 / **4.44**
     - 13.28 / 8.03
   * - Largest VCE, schematic / extracted (V)
     - 1.15 / 1.23
     - 1.13 / 1.17
     - 1.24 / 1.26

The drawn area was 23467 um2. The schematic figures come from ``signoff sim`` of each bench at each corner with
``--schematic``, and the extracted ones from one ``signoff run signoff/mixer.toml`` of the first drawing. With no
mismatch, ``signoff sim signoff/mixer.toml leakage --samples 0`` on the first drawing read -50.2 to -46.2 dBc, so
the new quad block removed the layout's own leakage.

**Result.** The leakage row held on the extracted layout with 4.3 dB to spare, but the first drawing missed two
other rows at slow_hot. The IF corner fell to 4.44 GHz and the gain at 44 GHz to 3.62 dB. The extraction put 3 to
15 fF of wiring on each node of the IF chain, and the side columns ran c1 beside b1 for most of their height, which
coupled them by 6.25 fF. The attempt stops here, as not meeting every row.

Attempt 2: the IF chain sized for its wiring
--------------------------------------------

**What changed.** The topology stayed. The layout moved each side-column part level with what it feeds (the bleed
resistors beside the c pins, the RF coupling and base feeds beside the transconductor, the LO coupling and feeds
beside the LO band), and took the c1 and c2 risers 4 um either side of the axis instead of 1.25 um. The sizing took
CFB down to the kit's least cmim (2.2 fF), RFA and RFB to 450 ohm, RL to 420 ohm, CK to 100 fF, RFE to 10 kohm and
CFA to 15 fF, so that the IF corner holds with the extracted wiring, and RE to 35 ohm to win back the gain that the
wiring's emitter resistance takes.

**Which part it acts on.** None directly. It trades LO rejection for the IF corner and the gain that attempt 1 lost on
the extracted layout. Scratch runs of a frozen-quad ``.ac`` of the IF chain on extracted netlists, with the current
driven into k_p and k_n, guided the values. They are not kept in the project. On this attempt's extracted netlist such
a run read 6.44 GHz at slow_hot against the ifbw bench's 6.93 GHz, so it reads about 7% low. On the first pass below
it showed that taking the capacitance off any one node of the chain gained only 0.2 to 0.7 GHz at slow_hot, and that
removing the wiring of the whole chain took the corner from 6.0 to 8.8 GHz. A first pass with CK at 120 fF, RFE at 14
kohm, CFA at 20 fF and RE at 45 ohm read -36.6 dBc at the worst of 40 extracted samples, but only 6.0 GHz of frozen-
chain corner at slow_hot and 3.85 dB of gain at 44 GHz, so the values moved on to those above.

.. list-table:: Attempt 2, leakage over 40 samples, worst / median / samples over -35 dBc
   :header-rows: 1
   :widths: 30 23 23 24

   * - Netlist
     - LO 23 GHz
     - LO 35 GHz
     - LO 47 GHz
   * - schematic
     - **-29.5** / -38.0 / 12
     - -37.3 / -45.3 / 0
     - -40.8 / -50.3 / 0
   * - extracted
     - **-31.9** / -43.5 / 1
     - -38.0 / -47.7 / 0
     - -39.9 / -48.7 / 0

.. list-table:: Attempt 2, other binding rows
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - Gain at 20 / 44 GHz, schematic (dB)
     - 8.64 / 8.24
     - 8.73 / 8.08
     - 7.77 / 7.60
   * - Gain at 20 / 44 GHz, extracted (dB)
     - 8.16 / 6.82
     - 7.46 / 5.21
     - 8.37 / 7.61
   * - Input P1dB, schematic / extracted (dBm)
     - **-12.66** / -10.84
     - **-12.69** / -10.90
     - **-12.50** / -10.98
   * - Supply current, schematic / extracted (mA)
     - 2.49 / 2.24
     - 2.08 / 1.88
     - 2.99 / 2.66
   * - IF corner, schematic / extracted (GHz)
     - 16.40 / 9.02
     - 11.87 / 6.93
     - 23.66 / 11.87
   * - Largest VCE, schematic / extracted (V)
     - 1.18 / 1.07
     - 1.12 / 1.02
     - 1.27 / 1.12

The drawn area was 27536 um2. The extracted figures come from one ``signoff run signoff/mixer.toml`` of this
attempt, which ended SIGNOFF OPEN with every binding row met but lo_leakage.

**Result.** Every other binding row held at the three CI corners, the thinnest being the gain at 44 GHz at slow_hot
(5.21 dB) and the IF corner at slow_hot (6.93 GHz). One sample of 40, number 32, read -31.9 dBc at LO 23 GHz, and the
next worst was -37.3 dBc. Sample numbers draw different area errors whenever the netlist changes, so the one miss
is the tail of the distribution rather than a fault of one device. The schematic of this attempt misses both the
leakage and the P1dB rows, because the chain is now sized for wiring that the schematic does not have. Its IF
corner is 11.9 to 23.7 GHz, so it rejects much less LO, and its RE lacks the extracted emitter wiring. From here on
the extracted figures are the ones that count, as they are for signoff.


Attempt 3: more gain and more rejection
---------------------------------------

**What changed.** RE went from 35 to 28 ohm, at 8 um wide since the kit's least length rules out 6 um at that value.
CK went back to 120 fF and CFA to 20 fF. The layout did not change beyond the wider RE.

**Which part it acts on.** Every part. The lower RE raises the IF tone against whatever LO reaches the pins, and
spends the extracted P1dB margin that attempt 2 left (1.4 dB at slow_hot). CK and CFA add LO rejection at 23 GHz
and spend part of the IF-corner margin at slow_hot (0.93 GHz).

.. list-table:: Attempt 3, leakage over 40 samples, worst / median / samples over -35 dBc
   :header-rows: 1
   :widths: 30 23 23 24

   * - Netlist
     - LO 23 GHz
     - LO 35 GHz
     - LO 47 GHz
   * - schematic
     - **-32.7** / -41.2 / 5
     - -40.7 / -48.7 / 0
     - -42.7 / -52.2 / 0
   * - extracted
     - -36.9 / -44.4 / 0
     - -41.1 / -48.5 / 0
     - -42.3 / -49.3 / 0

.. list-table:: Attempt 3, other binding rows
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - Gain at 20 / 44 GHz, schematic (dB)
     - 9.39 / 8.97
     - 9.34 / 8.67
     - 8.68 / 8.50
   * - Gain at 20 / 44 GHz, extracted (dB)
     - 8.86 / 7.47
     - 8.00 / 5.67
     - 9.24 / 8.46
   * - Input P1dB, schematic / extracted (dBm)
     - **-13.54** / -11.66
     - **-13.44** / -11.60
     - **-13.54** / -11.95
   * - Supply current, schematic / extracted (mA)
     - 2.50 / 2.25
     - 2.08 / 1.89
     - 2.99 / 2.66
   * - IF corner, schematic / extracted (GHz)
     - 14.96 / 8.27
     - 10.73 / 6.32
     - 21.57 / 10.99
   * - Largest VCE, schematic / extracted (V)
     - 1.17 / 1.07
     - 1.11 / 1.01
     - 1.26 / 1.12

The drawn area was 27536 um2. The extracted figures come from one ``signoff run signoff/mixer.toml`` of this
attempt, whose spec check met every binding row, lo_leakage included.

**Result.** The row holds on the extracted layout at all three LO points, with 1.9 dB to spare at the worst of 40
samples, and every other binding row holds at the three CI corners. This was the committed design when the study
ended, and the study stops here. The thin margins are the P1dB at fast_cold (0.35 dB), the IF corner at slow_hot
(0.32 GHz) and the gain at 44 GHz at slow_hot (0.67 dB). As in attempt 2, the schematic misses the leakage row (5 of
40 samples) and the P1dB row, because it has none of the wiring that the extracted layout adds to the IF chain and
to RE. The sizing file of that day said so. The schematic's supply current at fast_cold, 2.99 mA, is just under its
row, while the extracted layout draws 2.66 mA, since its wiring adds to the sinks' source resistance.

Over 200 samples
~~~~~~~~~~~~~~~~

``make mc`` ran the design of that day, attempt 3, on 200 samples of the extracted layout on 2026-12-22. Its first 40
samples are the 40 of the row, so its worst, -36.9 dBc at sample 4, is the same sample.

.. list-table:: Attempt 3, 200 samples on the extracted layout
   :header-rows: 1
   :widths: 25 25 25 25

   * - LO
     - Worst (dBc)
     - Median (dBc)
     - Samples over -35 dBc
   * - 23 GHz
     - -36.9
     - -46.0
     - 0 of 200
   * - 35 GHz
     - -40.6
     - -49.9
     - 0 of 200
   * - 47 GHz
     - -40.5
     - -50.4
     - 0 of 200

The compact floor plan
----------------------

The compact floor plan of 2026-12-24 drew the same sizing in 10986 um2, and its 40 samples read -32.7 dBc at LO
23 GHz, over the row. Two parts of the layout had moved. The router joined the sink gates in a tree that carried
RREF's current past one sink's gate, which set MT1 and MT2 apart. With no mismatch the compact layout read -48.6 dBc
against the first layout's -50.9 dBc, and -54.9 dBc once the gates shared one Metal2 bus, as they now do. The IF
pins also lost about 3.5 fF of wiring each, and the filter nodes 1 to 2 fF, which the IF chain had been sized to
include. A 23 GHz current pushed into k_p then reached the IF pins 2.7 dB higher against the IF tone than on the
first layout. CIF1 and CIF2, 16 fF from each IF pin to gnd, put that rejection back, and the 40 samples read
-37.1 dBc at worst. The README's section What the compact floor plan moved gives the runs. So a layout with less
wiring on the IF chain did not by itself give more rejection, because much of the first layout's rejection came
from the wiring on the IF pins, a pole with the followers' output that costs the IF corner little.

What the study leaves open
--------------------------

The design meets the row with little margin. That margin rests on the whole IF chain, since the cascode shunts, the
load pole and the filter took about 19 to 20 dB off the LO at 23 GHz against the IF at 3 GHz in the scratch
frozen-chain runs of the extracted netlists, and the IF-corner row at slow_hot bounds them. More margin would have to
come from the quad's own mismatch, for example four units per quad device, which the two-row block now draws, though
in a ``signoff run signoff/mixer.toml --only pex,spec`` of four units on the compact floor plan on 2026-12-24 the
gain at 44 GHz at slow_hot fell to 2.4 dB.
