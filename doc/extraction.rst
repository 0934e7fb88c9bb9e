Second extraction
=================

signoff extracts the mixer's layout with Magic, and its note says that Magic gives the wires to an npn13G2 no
resistance. The design leans on exactly those wires. Its input P1dB is held in part by emitter wiring that the
schematic does not have, and its LO leakage by the capacitance between the LO, cascode and IF nets. This document
sets a second extraction of the same layout, by klayout-pex, beside Magic's, so that you can see where the two agree
and which of signoff's figures rest on Magic's way of extracting.

The comparison has two parts. The first reads both extracted netlists and compares the parasitics of the named nets.
The second runs the project's benches on both netlists and compares the figures. Every figure below names the run
that made it. The generated tables come from the committed layout. The bench figures and the resistor counts come
from the layout of commit 866b20a, whose IF chain was resized afterwards, so that the two extractions of the
committed layout have not been run through the benches.

Running the comparison
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``make kpex``
     - Extracts ``build/gds/mixer.gds`` with klayout-pex and writes ``build/kpex/mixer.spice``, the RC netlist with
       the schematic's net names. One run on 2026-12-25 took 34 s on one core.
   * - ``make extraction-compare``
     - Compares that netlist with signoff's Magic netlist, ``build/signoff/mixer/netlists/mixer.spice``, which
       ``make signoff`` leaves. It writes ``build/kpex/tables.rst`` and fails when the committed
       ``doc/extraction_tables.rst`` differs from it. CI runs it after signoff.
   * - ``make extraction-benches EXTRACTED=NETLIST LABEL=NAME BENCH_ARGS="..."``
     - Runs the benches on any extracted netlist of the mixer with the optimiser's evaluator, which sets a run up
       as signoff does, and writes ``build/studies/extraction_benches/NAME/values.csv``. Outside CI.
   * - ``.venv/bin/python -m pewit.extraction order``
     - With ``--kpex build/kpex/mixer.spice --like MAGIC --schematic build/netlist/mixer.spice -o COPY``, writes
       klayout-pex's netlist with its devices in the order of Magic's netlist, for the leakage samples.
   * - ``.venv/bin/python studies/extraction_shorts.py NETLIST NETS -o COPY``
     - Writes a copy of a netlist with the wire resistance inside the named nets, such as ``e1,e2``, set to 1 mOhm.

How klayout-pex reads the layout
--------------------------------

``make kpex`` runs klayout-pex 0.11.1 with its 2.5D engine in RC mode for the ``ihp-sg13g2`` PDK, in a venv of its
own made from the system's Python 3.13, since klayout-pex needs Python 3.12 or newer. The MIM capacitors stay kit
devices (``--blackbox true``), as in Magic's netlist. Without that option klayout-pex removes them and keeps only
their plates' parasitics.

In a run on 2026-12-25, klayout-pex 0.6.12 stopped in RC mode on this layout, because its technology data has no
layer for the npn13G2 emitter window (emwind_drw, 33/0). Version 0.11.1 extracts the whole layout. It warns that
the machine's KLayout 0.30.8 is older than the 0.30.13 it recommends, and the run completes.

klayout-pex runs its own LVS for connectivity and compares the device count of each class with the schematic that
it is given. The layout holds four dummy npn13G2, one at each end of each quad row, with all terminals on gnd, which
the schematic leaves out. ``make kpex`` therefore hands klayout-pex a copy of the schematic with those four dummies
added, and klayout-pex's own consistency check of the RC netlist against its LVS netlist then passes.

klayout-pex numbers the nets it extracts ($17) and could not take over the schematic's device names on this layout
(it reports that the topology or known device parameters do not match). ``pewit/extraction.py`` pairs the nets
instead. It compares klayout-pex's LVS netlist with the schematic in KLayout's netlist comparer, with the dummies
left out and each MOS of ng fingers counted as ng devices, and the comparison must match. It then writes the RC
netlist again in signoff's naming. A net's main node carries the bare name, at the terminal of the first schematic
device on the net, as Magic ties its device terminals to the bare name. The net's other pieces are NET__PIECE. The
devices follow the schematic's order, so that one layout always gives the same file.

Parasitics of the named nets
----------------------------

The tables below are generated from both netlists of the committed layout by ``make extraction-compare``, which
every ``.ci/run`` repeats and holds against them. The clean-clone ``.ci/run`` of 29c89d3 on 2026-12-25 found them
unchanged. The counts of resistors quoted below were read from the two
netlists of the layout of 866b20a. A net's total capacitance is the sum of its parasitic
capacitors to every other net, gnd included, and leaves out capacitors between two pieces of the same net and the
kit's MIM capacitors. A series resistance is the resistance through the parasitic resistors of one net between two
sets of device terminals, each set tied. The tests in ``tests/test_extraction.py`` check both sums and the
resistance against hand calculations on small netlists.

.. include:: extraction_tables.rst

Differences over 20%
~~~~~~~~~~~~~~~~~~~~

Every total capacitance and every coupling agrees within 20%. Neither extractor finds any capacitance between the
LO bases and the IF nets, which lie far apart in the floor plan.

The series resistances differ, and most of the difference comes from one thing. Magic ties every npn13G2 terminal
of a net to the net's one main node, so the wiring between two transistors gets no resistance at all, which is the
trap that the plan lists. klayout-pex gives each transistor terminal its own node in the net's resistor network.

- Quad emitters to the transconductor collectors on c1 and c2, and quad collectors to the cascode emitters on k_p and
  k_n. Magic reads 0 ohm, because the quad, transconductor and cascode terminals all sit on the main node, and its
  netlist holds a single resistor on each of these four nets. klayout-pex reads 32.5 to 33.4 ohm on c1 and c2 and
  14 ohm on k_p and k_n. The c1 lanes climb from Metal1 to Metal5 and back down, and both extractors take 9 ohm for each
  cut of Via1 to Via4 from the kit's Magic extraction table. Alone, each quad unit reads 40.7 to 48.5 ohm to the
  transconductor collectors in klayout-pex's netlist, as the last table shows.
- Q1 and Q2 emitters to RE1 and RE2. Magic reads 4.98 and 5.41 ohm from its main node, where the emitters of both
  units sit. klayout-pex reads 4.65 and 5.07 ohm from each unit of Q1 alone and 3.43 ohm from both together, so the
  difference is the two units' straps in parallel, which Magic cannot see.
- CRF1 and CRF2 to the transconductor bases, and CLO1 and CLO2 to the quad bases. Magic lumps each of these nets into
  one resistor of 56.6 or 57.4 ohm between the capacitor's plate and a node that holds the bases, while klayout-pex
  resolves them into 21 or 22 resistors that read 32.6 to 42.8 ohm. Why Magic's lumped figure is higher was not
  found, and this difference stays listed here.
- RS1 and RS2 to the gnd pin. Magic reads 2.38 ohm and klayout-pex 4.12 ohm. Why they differ was not found
  either, and this difference stays listed here too. The gnd net is a large mesh, and either figure is under 3% of
  the 150 ohm of RS, so the tail current hardly sees it.

Benches on both netlists
------------------------

The Magic figures come from the spec check of the clean-clone ``.ci/run`` of 866b20a on 2026-12-25. The klayout-pex
figures come from ``studies/extraction_benches.py`` on ``build/kpex/mixer.spice`` on 2026-12-25. The same script run
on that CI run's Magic netlist gave every one of signoff's conversion, compression, ifbw and leakage figures at tt,
slow_hot and sample 32 to the last printed digit, so the two columns differ only in the netlist.

.. list-table:: Conversion, compression and IF corner
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure
     - Magic, tt
     - klayout-pex, tt
     - Magic, slow_hot
     - klayout-pex, slow_hot
   * - Gain at 20 GHz
     - 9.35 dB
     - 8.53 dB
     - 8.54 dB
     - 7.92 dB
   * - Gain at 32 GHz
     - 8.73 dB
     - 7.82 dB
     - 7.52 dB
     - 6.83 dB
   * - Gain at 44 GHz
     - 7.91 dB
     - 6.90 dB
     - 6.19 dB
     - 5.44 dB
   * - Input P1dB at 30 GHz
     - -10.99 dBm
     - -11.21 dBm
     - -11.23 dBm
     - -11.40 dBm
   * - Largest VCE in the compression sweep
     - 1.19 V
     - 1.14 V
     - 1.10 V
     - 1.08 V
   * - IF corner
     - 8.33 GHz
     - 8.09 GHz
     - 6.19 GHz
     - 6.05 GHz

klayout-pex's netlist meets every row there, with less margin. Its gain is 0.6 to 1.0 dB lower, most at 44 GHz,
and its least gain is 5.44 dB at slow_hot and 44 GHz against the 5 dB row. Its IF corner at slow_hot is 6.05 GHz,
0.05 GHz over the 6 GHz row. The wire resistance on the quad's nets accounts for a large part of the gain. With the
parasitic resistors inside c1, c2, k_p and k_n set to 1 mOhm in a copy of klayout-pex's netlist, the gain at tt read
8.91 dB at 20 GHz and 7.66 dB at 44 GHz, so those wires cost 0.38 to 0.77 dB there. The copy came from
``studies/extraction_shorts.py`` and the run from ``studies/extraction_benches.py``, both on 2026-12-25.

LO leakage
~~~~~~~~~~

ngspice draws each device's mismatch in netlist order, so ``pewit.extraction order`` writes klayout-pex's netlist
with its devices in the order of Magic's netlist, and one seed then draws one sample on both. A copy of Magic's
netlist that took klayout-pex's device names and parameters, written by ``studies/sample_order.py``, read -49.87 dBc
at sample 1 and LO 23 GHz, against -49.20 dBc for Magic's own, while the 40 samples at that LO spread from -64.3 to
-35.7 dBc. The Magic figures are the 40 samples of the lo_leakage row in the CI run named above. The klayout-pex
figures are the same 40 seeds on the reordered netlist, from ``studies/extraction_benches.py`` on 2026-12-25.

.. list-table:: LO leakage over the 40 samples, in dBc
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Magic
     - klayout-pex
   * - Worst sample
     - -35.67, sample 32, LO 23 GHz
     - -36.69, sample 33, LO 23 GHz
   * - Worst at LO 23 / 35 / 47 GHz
     - -35.67 / -41.61 / -44.06
     - -36.69 / -40.25 / -40.18
   * - Median at LO 23 / 35 / 47 GHz
     - -48.5 / -52.4 / -52.7
     - -44.5 / -46.1 / -45.1
   * - Sample 32 at LO 23 / 35 / 47 GHz
     - -35.67 / -41.61 / -44.06
     - -40.40 / -50.20 / -54.17
   * - Samples over -35 dBc
     - 0
     - 0

Both netlists meet the row in every sample. Sample 32, the worst of the 200 samples of ``make mc`` on Magic's
netlist, reads 4.7 dB lower on klayout-pex's. klayout-pex's medians are 4.0 to 7.6 dB higher, though, so its
netlist carries more leakage that does not come from mismatch, and its worst figures at LO 35 and 47 GHz are higher
than Magic's. Which sample sets the row's margin depends on the extraction. The 200 samples of ``make mc`` were not
run on klayout-pex's netlist.

The input P1dB and the emitter wiring
-------------------------------------

The schematic and the hand model put the input P1dB under the -12.3 dBm row, and the extracted layout meets it,
because the emitter wiring adds to RE. The runs below take that wiring out of each netlist, setting the parasitic
resistors inside e1 and e2 to 1 mOhm with ``studies/extraction_shorts.py``, and run the compression bench at tt
with ``studies/extraction_benches.py``, all on 2026-12-25.

.. list-table:: Input P1dB at tt with and without the emitter wiring
   :header-rows: 1
   :widths: 40 30 30

   * - Netlist
     - Emitter path, Q1 to RE1
     - Input P1dB
   * - Magic
     - 4.98 ohm
     - -10.99 dBm
   * - Magic, e1 and e2 wiring taken out
     - 0 ohm
     - -11.59 dBm
   * - klayout-pex
     - 3.43 ohm
     - -11.21 dBm
   * - klayout-pex, e1 and e2 wiring taken out
     - 0 ohm
     - -11.59 dBm

With the emitter wiring taken out, both netlists read the same -11.59 dBm, so the whole difference between the two
extractions' P1dB comes from the emitter paths. The emitter wiring is real, and klayout-pex confirms it, but it is
worth 0.38 dB of P1dB there against Magic's 0.60 dB. The thinnest P1dB of the design is at the crossing
res_slow_hbt_fast. There the same script read -12.04 dBm on Magic's netlist, as ``make crossings`` had on
2026-12-24, and -12.19 dBm on klayout-pex's, 0.11 dB over the row. With the e1 and e2 wiring taken out of klayout-
pex's netlist it read -12.58 dBm there, under the row. At fast_cold the script read -10.95 and -11.17 dBm. The
design's P1dB therefore rests on the emitter wiring, and klayout-pex confirms that the wiring is a real resistance
of about 3.4 ohm, which holds the row at every corner that was run, with 0.11 dB to spare at the thinnest. A layout
with less emitter wiring would need a larger RE.

What stays open
---------------

klayout-pex extracts the whole layout, so the cross-check is built and its row is gone from ``signoff/pending``.
Two differences over 20% are not explained, those of the paths from CRF and CLO to the bases and of the path from
RS to the gnd pin, and they stay listed above. signoff's sign-off still rests on Magic's extraction alone. On
klayout-pex's netlist every figure in this document meets its row, with less margin on the gain, the IF corner and
the input P1dB, and its LO leakage medians are higher. The 200 samples of ``make mc``, the fast_cold corner of the
conversion and ifbw benches and the crossings other than res_slow_hbt_fast were not run on it.
