# Pewit

Pewit sizes, draws and signs off bipolar Gilbert-cell down-converters on IHP SG13G2. Its first block is `mixer`, a
double-balanced npn13G2 mixer with current bleeding for 20 to 44 GHz RF, with the LO 3 GHz above the RF and a 3 GHz
IF. The specification is `signoff/mixer.limits.toml`, a locked copy that the project never edits.

## The design

Each side of the transconductor (Q1, Q2) carries its own current, set by a degenerated sg13_hv_nmos sink that
mirrors a resistor-fed reference. The two sides meet only through the emitter bridge CE, so they share no DC current.
rppd bleed resistors feed part of the tail current from vcc, and the npn13G2 quad switches the RF current at the LO
frequency. Common-base cascodes Q7 and Q8 carry the quad's current to the rsil loads, with CK1 and CK2 from their
emitters to gnd. After each load, an emitter follower (Q9, Q10) in a unity-gain Sallen-Key low-pass drives the IF
pin, where CIF1 and CIF2 shunt it to gnd. The cascode shunts, the filter and the IF-pin shunts take away the LO
that quad mismatch puts into the IF, while the IF at 3 GHz passes, which is how the design meets its LO leakage
row (see the LO leakage study). Dividers on vcc bias the RF and LO bases and the cascodes, and cmim capacitors
couple both ports.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF, AC-coupled on chip |
| lo_p, lo_n | input | LO, AC-coupled on chip |
| if_p, if_n | output | IF from the emitter followers, DC-coupled |
| vcc | supply | 3.3 V |
| gnd | ground | Also the substrate, through the guard ring |

`design/mixer.toml` holds the sizing and explains how each value was reached. `pewit/netlist.py` renders it through
`pewit/templates/mixer.spice.j2` into `build/netlist/mixer.spice`, and `pewit/layout/` draws it into
`build/gds/mixer.gds` with the kit's SG13_dev PCells. Nothing built is committed.

## Set-up

You need the machine's tools on PATH: Python 3.11 as `python3.11`, ngspice, KLayout, GNU make, and `signoff`, the
sign-off command that the project relies on. `PDK_ROOT` must hold `ihp-sg13g2`. Then two commands do everything.

```
make        # venv, netlist, layout, then signoff run signoff/mixer.toml
make test   # the project's own tests
```

`make test` renders the netlist before it runs the tests, because the evaluator's agreement test runs `signoff sim`
on decks that include `build/netlist/mixer.spice`. It needs no other built file, so it works as the first command on
a fresh clone. `.ci/run` runs it first, before anything else is built, to keep that so.

Each command installs what it needs into `.venv`. The Python dependencies are numpy, scipy, optuna 5.1.0, pymoo
0.6.2, jinja2, klayout 0.30.8 and pytest, all installed from PyPI under those names. The two optimisers are pinned,
because their samplers give other points in other versions, and a seeded run must repeat. The klayout module is
pinned to the version of the machine's KLayout, which runs the layout generator, so that the guard-ring check reads
the GDS with the same database code that wrote it.

Only a run of `signoff run signoff/mixer.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items, `signoff/pending`, which CI prints. The list also holds the
project's own rows for what is not built yet, which signoff's verdict does not count.

## Benches

The benches are plain ngspice decks in `benches/`. Each includes `benches/stimulus.sp`, which holds the supply,
a 50 ohm differential RF source, a 50 ohm differential LO source at -10 dBm, the mixer and a 10 fF load on each IF
pin. A deck sets the frequencies and levels as parameters and runs its transients. `pewit/spectrum.py` runs after
each deck as signoff's `post` script and takes the FFT over a window of exactly 1 ns, which holds whole periods of
every tone on the 1 GHz grid. The IF sweep keeps a 2 ns window, because its tones sit on a 0.5 GHz grid.

| Bench | Stimulus | Step | Settling | Prints |
|---|---|---|---|---|
| conversion | RF 20, 24, ... 44 GHz at -30 dBm, LO = RF + 3 GHz | 0.5 ps | 0.5 ns | `gain_db` and `rf_feedthrough_dbc` at each point |
| compression | RF 30 GHz, LO 33 GHz, RF from -30 dBm in strides of 4, 2 and 1 dB, to -5 dBm at most | 0.25 ps | 0.5 ns | `ip1db_dbm`, `vce_max_v` |
| supply | RF 30 GHz at -30 dBm with the LO on | 0.5 ps | 0.5 ns | `idd_ma` |
| ifbw | LO fixed at 47 GHz, RF = LO - IF, 26 IFs from 1 to 27 GHz in six multi-tone runs | 0.5 ps | 0.5 ns | `if_bw_ghz` |
| leakage | LO 23, 35 and 47 GHz, RF 3 GHz below at -30 dBm | 0.5 ps | 1 ns | `lo_leakage_dbc` and `rf_feedthrough_dbc` at each point |

The gain is the differential IF amplitude at 3 GHz over the differential RF amplitude at the RF pins. The leakage
is the differential IF-pin amplitude at the LO frequency over the IF tone, and the feedthrough is the same at the RF
frequency.

The compression deck works out the gain of each step itself. It strides 4 dB on the 1 dB grid while the gain is
less than 0.25 dB below the gain at -30 dBm, 2 dB while it is less than 0.5 dB below, and 1 dB after that, and it
stops at the first step that is 1 dB or more below. A stride of more than 1 dB that lands past the drop goes back to
1 dB past the step before it. The two powers that straddle the drop are therefore the same pair as in a sweep of
every 1 dB step, and `ip1db_dbm` is interpolated between them. `pewit/spectrum.py` walks the same strides over the
files. If the gain has not fallen 1 dB by -5 dBm, no `ip1db_dbm` is printed, so signoff fails the row.
`vce_max_v` is the largest collector-emitter voltage of Q1 to Q10 over the window of the largest drive, the first
step 1 dB down, read at the device terminals. On the extracted layout the sweep runs 8 steps at each CI corner, where
a sweep of every 1 dB step from -30 dBm ran 20.

The IF sweep runs on 26 points of the 0.5 GHz grid, 0.5 GHz apart from 5 to 10 GHz, where the IF corner lies at the
three CI corners, and further apart above. 23.5 GHz is left out, because its RF would fall on its own IF. The points run
in six groups of two to five, one transient each, with one RF tone for each IF of the group. The first tone comes
from the stimulus include and the others are Norton currents into the RF pins, so the source stays 50 ohm. The
tones of a group share the -30 dBm of the single-tone benches. No second- or third-order product of a group's RF
tones lands on one of its IFs, on an RF tone or on the LO, which `spectrum.collisions` checks and `make test` holds
for every group. `studies/if_groups.py` found the six groups. `if_bw_ghz` is the IF at which the gain first falls
3 dB below its value at 1 GHz, interpolated on a log axis. If the gain has not fallen 3 dB by 27 GHz, the bench
prints 27, which is a floor, and says so on its log.

The leakage deck sets no seed. signoff runs it on 40 fixed-seed mismatch samples at tt, and each sample keeps its
mismatch at all three LO points. The row holds only if every sample is at or under -35 dBc at every point.

A waveform file that is missing, cut short, garbled or without a vector that the bench needs stops
`pewit/spectrum.py` with one line that names it, and signoff then fails the bench's rows. A compression sweep
that lacks a step of its walk stops it in the same way.

To run one bench on the schematic while you design, use `make sim BENCH=conversion`. It calls `signoff sim` at the
three CI corners and prints each figure. This is not a sign-off. signoff runs every simulation with the KLU solver
(`[spice]` in `signoff/mixer.toml`). In a timing run on 2026-12-22, one 2 ns transient of the extracted netlist took
8 s with it against 26 s with the default solver, with the same gain to six digits.

### Step, settling and cost

The decks of commit 82b00e8 ran every transient at 0.25 ps with 1 ns of settling and the IF sweep one tone at a
time. `studies/bench_steps.py` reruns their extracted-layout decks with other steps and settling times at tt and
slow_hot, and on leakage samples 4, 2 and 36. A step of 0.5 ps is the largest of that sweep that keeps the gain
within a fifth of its bound in the accuracy table below. It moved the gain at 44 GHz by 0.007 dB, against 0.044 dB
at 1 ps. It moved the P1dB by 0.04 to 0.07 dB, so the compression bench keeps 0.25 ps. Settling of 0.25 ns moved
the gain by less than 0.001 dB, but the benches take 0.5 ns, at which the IF sweep and the compression bench were
proved. With 0.5 ns of settling the leakage of the worst sample moved 0.05 dB, but samples 20 dB under the row moved
by up to 1.4 dB, so the leakage bench keeps 1 ns.

`studies/bench_cost.py` reruns every deck of a signoff spec folder one by one and reads the processor time of each
run from the kernel. These times come from its runs on 2026-12-23 on two spec folders of the same extracted
netlist. Before is the spec check of `.ci/run` on a clean clone of 82b00e8, and after is `signoff run
signoff/mixer.toml --only spec` with the present decks. The wall times of the original runs, read from their
folders' file times, are a second reading, 214, 35, 638, 1352 and 1391 s before and 95, 13, 184, 136 and 708 s
after, bench by bench in the table's order.

| Bench | Runs | Before, per run | After, per run | Before, all runs | After, all runs |
|---|---|---|---|---|---|
| conversion | 3 | 68 to 73 s | 32 to 35 s | 211 s | 99 s |
| supply | 3 | 9 to 10 s | 6 to 7 s | 29 s | 19 s |
| compression | 3 | 189 to 197 s | 61 to 63 s | 576 s | 186 s |
| ifbw | 3 | 387 to 400 s | 43 to 47 s | 1177 s | 136 s |
| leakage | 40 | 28 to 34 s | 16 to 21 s | 1215 s | 700 s |
| All | 52 | | | 3209 s | 1141 s |

The spec check now takes 19 processor-minutes, 36% of the 53 minutes before. `studies/bench_accuracy.py` holds
the figures of the same two folders against each other, after it checks that both simulated the same netlist. Every
figure lies within its bound. The leakage is judged on the worst sample and two others, and over all 40 samples the
largest move was 0.11 dB.

| Figure | Bound | Largest move at tt | Largest move at slow_hot |
|---|---|---|---|
| `gain_db`, 20 to 44 GHz | 0.05 dB | +0.0071 dB | +0.0046 dB |
| `ip1db_dbm` | 0.1 dB | +0.0076 dB | +0.0092 dB |
| `vce_max_v` | 5 mV | +0.3 mV | +0.3 mV |
| `if_bw_ghz` | 2% | +0.010% | +0.046% |
| `idd_ma` | 0.5% | -0.007% | -0.006% |
| `lo_leakage_dbc`, samples 4, 1 and 2 | 0.5 dB | +0.043 dB | |

The leakage of the samples far under the row still moves with longer settling. Sample 2 read -57.2, -56.7 and
-56.5 dBc at LO 35 GHz with 1, 1.5 and 2 ns of settling, while the worst sample stayed within 0.02 dB, so the row's
verdict does not rest on it. The P1dB also moves with longer settling, at 0.5 ps by 0.006 to 0.012 dB lower for
each further 0.5 ns from 1 to 2 ns.

Every figure in this README that a bench prints comes from these decks, except the emitter label table, which ran
with the decks of 82b00e8 and is marked so.

### Second simulations

`tests/test_benches.py` runs the compression, IF bandwidth and leakage benches on the schematic of the committed
sizing and holds each figure against a second source. It is part of `make test`.

| Figure | Second source | Allowed | Found |
|---|---|---|---|
| `ip1db_dbm` at slow_hot | A sweep of separate decks over the same powers, each measured by ngspice's `.four` over the last IF period | 0.2 dB | -13.59 against -13.60 dBm, 0.008 dB apart |
| `ip1db_dbm` at slow_hot | The hand model's degenerated pair, clipped at the quad current | 1.5 dB | -13.59 against -13.65 dBm, 0.06 dB apart |
| `vce_max_v` at slow_hot | `.meas` of the largest VCE of each device in the same decks | 5 mV | 1.1154 against 1.1154 V |
| `if_bw_ghz` at slow_hot | `.ac` of the IF chain with the quad frozen in one switching state and the current driven into k_p and k_n | ratio 1.15 | 9.42 against 9.28 GHz, ratio 1.015 |
| `lo_leakage_dbc` at tt, 8 uA drawn from c1 | (4/pi) x imbalance x the IF chain's transimpedance at the LO, from the same frozen `.ac`, over the IF tone | 2 dB | 0.86 to 1.05 dB under the formula at LO 23, 35 and 47 GHz |
| Gain of the IF sweep's first group at tt, at IF 1, 6.5 and 27 GHz | The same deck run on each of the three IFs alone | 0.03 dB | 0.017 to 0.028 dB under the single tones |

The Found column comes from a run of `tests/test_benches.py` on 2026-12-24, on the schematic of the committed
sizing with CIF1 and CIF2. The hand formula for a DC imbalance reads high, in part because the quad does not
switch as a square wave at these LO frequencies. A swapped LO and RF tone would read the RF feedthrough in place of
the planted leakage.

The multi-tone comparison catches a wrong tone level or a tone read from the wrong bin, but not a product that
lands on a tone. A planted group of 3, 5 and 7 GHz, whose product 2 x 42 - 40 GHz lands on the RF tone of 3 GHz,
read 0.021 to 0.029 dB under the single tones, inside the 0.03 dB that the other tones' drive takes off every tone.
The test stays in as a listed
miss in `signoff/pending`, and the tone plan check, which finds that product, guards the groups.

### Leakage over 200 samples

`make mc` runs the leakage bench on 200 mismatch samples of the extracted layout through `signoff sim`, outside CI,
and writes `build/mc/leakage.md` with the worst, the median and the count of samples over -35 dBc at each LO point.
It took 16 minutes on 8 cores, beside a run of `make space-check`. signoff sim exits with a non-zero status whenever
a sample misses the row, so `make mc` goes on to the report, which fails unless every sample gave a value at every
LO point.

The run of `make mc` on 2026-12-24, on the compact floor plan with CIF1 and CIF2, gave these figures. The first
layout had read -36.9 dBc at worst at LO 23 GHz, with a median of -46.0 dBc.

| LO | Worst | Median | Samples over -35 dBc |
|---|---|---|---|
| 23 GHz | -35.3 dBc (sample 108) | -47.5 dBc | 0 of 200 |
| 35 GHz | -40.0 dBc | -51.1 dBc | 0 of 200 |
| 47 GHz | -40.8 dBc | -52.4 dBc | 0 of 200 |

Over 200 samples the worst is 0.3 dB under the row, where the 40 samples of sign-off leave 2.1 dB. Treat the row's
margin as thin.

### Crossings

`make crossings` runs the conversion, compression, supply and ifbw benches on the extracted layout at the four
crossings of the specification's corner table (slow_cold, fast_hot_low, res_fast_hbt_slow and res_slow_hbt_fast)
through `signoff sim`, outside CI. `pewit/crossings.py` then reads the run's values.csv and judges each binding row
that those benches print at each crossing by its worst figure there. It prints every figure against its limit and
writes `build/crossings/report.md`. It exits with status 1 when a row misses, when a figure is missing, when a
line can't be read or when a figure comes from the schematic. signoff sim exits with a non-zero status whenever a
row misses, so make goes on to the report, which decides.

The first run, on the hand sizing on 2026-12-24 beside a run of `make optimise`, took 3 minutes on 8 cores. It
missed the P1dB row at slow_cold by 0.006 dB, as the table shows, and `signoff/pending` lists the miss as
`crossing:slow_cold:input_p1db`.

| Row | Limit | slow_cold | fast_hot_low | res_fast_hbt_slow | res_slow_hbt_fast |
|---|---|---|---|---|---|
| conversion_gain | at least 5 dB | 6.826 | 7.641 | 5.882 | 9.139 |
| input_p1db | at least -12.3 dBm | -12.306, missed | -11.155 | -10.374 | -12.288 |
| supply_current | at most 3 mA | 2.010 | 2.486 | 2.602 | 2.214 |
| if_bandwidth | at least 6 GHz | 7.895 | 8.911 | 9.129 | 7.861 |
| hbt_vce | at most 1.6 V | 1.198 | 1.090 | 1.159 | 1.129 |

slow_cold has the highest VBE and the lowest vcc, and the P1dB there sits 0.87 dB under the -11.44 dBm that the
CI sign-off of the hand sizing read at slow_hot. The optimiser's P1dB margin keeps that gap (see Evaluation).

### Leakage study

The LO leakage study in `doc/` records where the LO leakage of the first sizing came from and the three attempts
that brought the design under its row. `make leakage-parts` repeats its parts: it runs `studies/leakage_parts.py` on
the first sizing's netlists, with mismatch in one group of devices at a time, the quad's mechanism runs, and the
extracted layout with its parasitics removed one kind at a time. It uses at most 4 cores and took about 9 minutes
when it ran on 2026-12-22. The study says how to build the netlists that it reads, under Repeating the runs. A
rerun from `studies/` on 2026-12-23, with the present decks, took 5 minutes 44 seconds on 8 cores. Every leakage
figure of its parts table, its quad runs and its layout runs came within 0.1 dB of the study's, while the phases of
the quad runs moved by up to 1.7 degrees and the angles between them by up to 2.9 degrees.

## Hand model

`pewit/hand.py` works the mixer out by hand from a sizing file. It is the first step of the flow, and the
optimiser uses it to screen candidates before they are simulated. Run it at any corner of the specification.

```
make hand                                                    # tt, slow_hot and fast_cold
python -m pewit.hand design/mixer.toml --corner slow_cold --rf-ghz 44
```

| Figure | How the model works it out |
|---|---|
| Operating point | The reference and sink currents from a square law for sg13_hv_nmos with RSR and RS, each npn13G2's VBE from the kit's VBIC saturation currents and knee current at its self-heated temperature, the base currents through the three dividers, the bleed current (vcc - c1) / RBL, the quad current as the rest of the tail, the cascode base from RCT and RCB, and the follower current through RFE |
| VCE | Transconductor c1 - e1, quad k_p - c1, cascode ld_p - k_p and follower nf - if_p, at DC |
| Conversion gain | (2/pi) gm RL / (1 + gm RE), with RE including each HBT's emitter resistance and half of CE's reactance at the RF, times five named losses: the transconductor's base resistance and capacitance, CRF against the base input with its Miller capacitance, the RF current lost at c1, switching by a finite LO, and four of the IF chain: the CK shunt against the cascodes' input, the cascodes' alpha, the followers' gain into RFE, and the filter and load node at 3 GHz |
| Input P1dB | The degenerated pair v = VT ln((I0 + i) / (I0 - i)) + 2 RE i, with the RF current reaching the quad clipped where the quad's side current would fall below zero. The drive at the pair is the source EMF times the source, CRF and base-loss dividers of the gain estimate, and the P1dB is where the fundamental has fallen 1 dB |
| IF corner | The -3 dB corner of one side of the IF chain, solved as a nodal matrix of hybrid-pi stages from the quad's collector current at k to the IF pin: CK and the cascode, RL against the load node's capacitance (with 7.6 fF of wiring), the Sallen-Key filter, the follower, RFE, CIF and the 10 fF load |
| Dissipation | vdd times the supply current |

The model reads each corner from the specification's corner table. It carries the rppd and rsil sheet corners with
their temperature coefficients, the cmim corners, the npn13G2 corner factors of the kit's cornerHBT library, vdd and
temperature. Its device constants are the kit's own model parameters, except the sg13_hv_nmos square law, which was
fitted to the kit model in ngspice and is checked against it at three corners by `tests/test_hand.py`. Inside the
model every value is in SI units. The sizing file states its own units once, at its top.

A sizing file with a missing field, a value that is not a number, a resistance that is not positive, or a bleed that
takes the whole tail current stops the model with one line that names the field.

### Agreement with ngspice

`make hand-check` holds the hand model against ngspice on the five sizings `tests/cases/hand_nx*.toml` and on the
committed sizing at slow_hot. Together the cases cover transconductor Nx from 1 to 4, bleed shares from 0.15 to 0.82,
-40 C and 85 C, and the slow_hot and fast_cold corners. Each case runs an operating point, the conversion bench at
20 GHz RF, and an `.ac` run of the IF chain with the quad frozen in one switching state (lb_n held 0.4 V below lb_p,
which stays at the LO bias) and the AC current driven into k_p and out of k_n.
Every figure must agree within a ratio of 1.2 either way, so that a factor of 2 fails.

| Figure | Ratio of hand to ngspice, least and greatest over the six cases |
|---|---|
| Tail current per side | 0.982 to 1.004 |
| Bleed current | 0.983 to 1.005 |
| Load current | 0.985 to 1.063 |
| Follower current | 0.997 to 1.008 |
| Supply current | 0.989 to 1.003 |
| Transconductor VCE | 0.967 to 1.005 |
| Quad VCE | 1.000 to 1.007 |
| Cascode VCE | 0.966 to 1.010 |
| Follower VCE | 0.973 to 1.007 |
| Conversion gain at 20 GHz | 0.947 to 1.075 |
| IF corner | 0.996 to 1.097 |

These ratios come from a run of `tests/test_hand_agreement.py` on 2026-12-24, with CIF1 and CIF2 in every case.
The other rows read as on 2026-12-22, when the gain's greatest ratio was 1.074 and the IF corner's range 1.002 to
1.103. The hand gain lies within 0.5 dB of the schematic's either way. Against the extracted figures under Figures,
at 20 GHz, it is 0.6 dB high at tt, 1.6 dB high at slow_hot and 0.6 dB low at fast_cold, because the model knows no
layout parasitic but the load-node wiring.
Keep that margin when you screen a sizing by hand.

The fault `hand_rl_half` in `signoff/mixer.toml` applies `tests/faults/hand_rl_half.patch`, which halves RL in the
rendered netlist only, and signoff's faults check confirms that `make hand-check` then fails.

## Layout

`pewit/layout/mixer.py` runs inside KLayout (`make layout`) and draws every device of the netlist with the kit's
SG13_dev PCells. The floor plan has a centre column and the parts packed around it.

![Floor plan of the committed sizing](doc/floorplan.png)

The picture is `doc/floorplan.png`, which `make picture` renders from `build/gds/mixer.gds` with
`pewit/layout/picture.py`, a KLayout script. It outlines and names each part from the boxes that the generator
prints, in the viewer's copy of the layout only.

The centre column holds, from the bottom up, RS1 and RS2 under the sinks MT1, MR and MT2, with substrate ties
beside and between them, the bridge CE, the transconductor row of Q1 units then Q2 units with RE1 and RE2 at its
ends, the quad block with the cascodes and CK1 and CK2, CC on the axis just above the cascode bases with the loads
RL1 and RL2 either side of it, and the filter row with the followers. The parts around the column go where
`pewit/layout/packing.py` finds room, in this order.

| Parts | Where they go |
|---|---|
| CRF1, CRF2 | Mirrored, each box spanning the transconductor row's height, so that b1 and b2 run short |
| CLO1, CLO2 | Mirrored, each box spanning the LO band's height, so that lb_p and lb_n run short |
| RBL1, RBL2 | Mirrored, below the quad block, within 30 um of its c pins where there is room, since the block's hand-drawn straps leave c1 and c2 no way through it |
| RFE1, RFE2 | Mirrored, within 25 um of the followers where there is room |
| RB1, RB2, RLO1, RLO2 | Mirrored, near the coupling capacitor that each feeds |
| RCB, RCT, RSR, RREF, RDB, RDT, RBB, RBT | One at a time, wherever the cell grows least |
| CIF1, CIF2 | Mirrored and last, within 25 um of the followers |

The packer tries the places beside and between the boxes already drawn, keeps 1.5 um between boxes, and takes the
place that grows the cell's bounding box least, and among equal growths the one nearest the part's target. A part
that must stay level with a row takes only places whose box spans that row's height. The router runs Metal3 and
Metal4 under the capacitors, whose plates lie on Metal5 and TopMetal1, so the capacitors need no channel of their
own.

The packer is greedy, so the area moves in steps. When one part grows past the room that it had, a later part can
lose its place and go to the top or the side. In a trial drawing on 2026-12-24, before CIF1 and CIF2 were added,
CK of 180 fF in place of 120 fF moved RFE1 and RFE2 above the filter row and grew the cell from 10986 to 12341 um2.

The generator prints the area that the device boxes cover, counting an overlap once, and the utilisation, that
area over the cell's. For the committed sizing it printed `layout: wrote build/gds/mixer.gds, 84.700 x 130.700 um,
11070 um2` and `layout: devices cover 4615 um2, utilisation 41.7%` (`make layout` on 2026-12-24). The layout before
the compact floor plan was 137.20 by 200.70 um, 27536 um2, with side columns for the couplings and the bleeds and
the cascode divider and CC stacked on top of the filter row.

| Feature | How it is drawn |
|---|---|
| Quad | Two rows of units with a dummy tied to gnd at each end, row B below row A and flipped, so that the bases of both rows face each other across the LO band. The table below gives the rows for each unit count |
| Quad routes | Drawn by hand. The rows are their own mirror image with k_p and k_n, c1 and c2 swapped and lb_p and lb_n kept, so that each LO net couples alike to k_p and k_n. lb_p joins on a Metal2 rail above the band centre and leaves to the left, and lb_n joins below it and leaves to the right on Metal3 |
| k and c crossings | Where row B holds k_p on the right, k_p and k_n rise between the outer units and the dummies and cross above row A on Metal4 at two heights. c1 and c2 take two emitter lanes per row, on Metal3 and Metal4 in turn, and leave on Metal5 just outside the inner units |
| Cascodes | One or two units per side above the quad, in the gaps between quad columns, with CK1 and CK2 outside them |
| IF, LO, RF, base, bridge, k, load and filter routes | Routed as exact mirror images about the axis |
| Emitter and bridge paths | e1, e2, x1 and x2 on wide Metal3 and Metal4 straps with via arrays, not by the router |
| Sink sources | Each source bus meets its resistor on wide Metal2, and the resistor's other end drops onto the ring |
| Sink gates | The gates of MT1, MR and MT2 join on one Metal2 bus across the sink row. Only MR's gate and drain and RREF go to the router, so RREF's current never runs along a sink's gate |
| Guard ring | A closed ptap ring on Activ, pSD, Cont and Metal1, tied to gnd and labelled gnd on Metal1 |
| Other nets | A maze router on Metal3 and Metal4 with a 0.25 um grid |

| Units per device | Row A | Row B | Centroids |
|---|---|---|---|
| 1 | Q3 Q5 | Q6 Q4 | Q3 and Q4, and Q5 and Q6, on the diagonals, so that each switching pair has its centroid at the centre |
| 2 | Q3 Q6 Q4 Q5 | Q5 Q4 Q6 Q3 | Every device at the centre |
| 3 | Q3 Q6 Q3 Q5 Q4 Q5 | Q5 Q4 Q4 Q6 Q6 Q3 | Each device within 1.5 um of the centre at Nx = 1 and 1.7 um at Nx = 2, worked from the pitch and the row spacing, the least of the arrangements that keep the mirror |
| 4 | Q3 Q3 Q6 Q6 Q4 Q4 Q5 Q5 | Q5 Q5 Q4 Q4 Q6 Q6 Q3 Q3 | Every device at the centre |

With two or four units, row B is row A reversed, so each column's two bases share an LO net and join across the
band on Metal1. An odd count can't put every centroid at the centre in two rows, and some of its columns hold lb_p
above the band and lb_n below it, each base dropping to its own rail. Quad and cascode units of Nx = 2 are drawn on
a wider pitch, with the emitter cuts placed clear of the PCell's own.

The quad block takes its symmetry from the LO leakage. A mirror image that swaps the p and n nets, as the first
layout had, makes lb_p couple to if_p as lb_n couples to if_n, and that LO does not cancel. The first layout read
-16.5 to -13.8 dBc with no mismatch at all. The LO leakage study shows the runs, under The layout's part.

The emitter and bridge paths are drawn by hand because every single via adds several ohms in the extracted
netlist, and RE is only 28 ohm. An uncommitted draft that routed these nets with single vias gave 3.1 to 5.1 dB of
conversion gain over the three CI corners after the same extraction, against 7.0 to 9.5 dB with the straps, in the
first layout.

If the generator cannot draw a sizing, it prints the reason and exits with status 1. It draws 1 to 4 quad units
of Nx 1 or 2, 1 or 2 cascode units of Nx 1 or 2, and any transconductor row, which covers every count of the search
space. It prints the cell's box to the 5 nm drawing grid, the device cover and utilisation, the quad block's window
from strap to strap, and the box of each named part.

Signoff extracts the layout with Magic, wire resistance included (`parasitics = "rc"` in `signoff/mixer.toml`),
and simulates the benches on that netlist. Magic gives no resistance to the wires that touch an npn13G2 terminal,
so the short stubs at the transistors are counted as capacitance only.

### What the compact floor plan moved

The compact floor plan changed the parasitics that the leakage row rested on, and the layout and the sizing were
mended as follows. Each step was judged by `signoff run signoff/mixer.toml --only pex,spec` on its own build
folder on 2026-12-24.

| Step | Area | LO leakage, worst of 40 | IF corner at slow_hot | Supply current at fast_cold |
|---|---|---|---|---|
| First layout, from the spec check of 2026-12-23 | 27536 um2 | -36.9 dBc | 6.33 GHz | 2.66 mA |
| Compact floor plan, gates routed | 10986 um2 | -32.7 dBc | 6.71 GHz | 2.87 mA |
| Sink gates on one bus | 10986 um2 | -33.6 dBc | 6.71 GHz | 2.87 mA |
| CIF1 and CIF2 of 16 fF | 11070 um2 | -37.1 dBc | 6.25 GHz | 2.87 mA |

The router first joined the sink gates in a tree that RREF's current ran along, and the drop in its Metal3 set MT1
and MT2 apart. With no mismatch at all the extracted layout read -48.6 dBc of LO at LO 23 GHz, and -54.9 dBc with
the wire resistors of g alone shorted. The gate bus gave -54.9 dBc as drawn.

The rest was the IF chain's wiring. The first layout's long IF routes put about 7 fF of wiring on each IF pin, where
the compact one puts about 3 fF, and 1 to 2 fF more on each filter node, and the IF chain was sized with that wiring
in it. A 4 uA
current at 23 GHz pushed into k_p read -46.5 dBc at the IF pins on the first layout against -43.8 dBc on the compact
one, relative to the IF tone. CIF1 and CIF2 put a pole with each follower's output near 30 GHz, which takes LO off
the IF pins at 23 GHz and costs the IF corner little. With 16 fF the IF corner at slow_hot came back to 6.25 GHz,
near the first layout's 6.33 GHz, and the gain at 44 GHz at slow_hot rose from 5.71 to 5.90 dB. A larger CK, CFA or
CFB, or a larger RFE, each cost more IF corner or gain for less rejection.

The no-mismatch runs, the planted current and the trials of CK, CFA, CFB and RFE were scratch runs of signoff's
extracted leakage, ifbw and conversion decks with one element added, one value changed or one net's wire resistors
shorted. They are not kept in the repository, and only the four rows of the table are signoff's own runs.

The supply current rose because RS1 and RS2 now drop straight onto the ring, where the first layout had 18 to 20
ohm of wiring under each. It is still under its row.

### Drawing the whole space

`make space-check` draws every sizing in `tests/cases/space_*.toml`, the corner set and the drawn points below, and
takes each one through signoff's drc and lvs. It runs outside CI, since it takes minutes. `make space-cases` writes the set from
`design/space.toml` with `pewit/corners.py`. Each variable goes to its low and its high bound with every other
variable at the committed point, and a sizing equal to the committed one is left out. Joint sizings put all six
counts at their lows and at their highs, the greatest RL at the least tail current, three quad units, and the
filter pole pair at the four corners of its pole and Q. RL at its high bound with the committed tail current can't
be biased, so that sizing is not in the set (see Search space).

`pewit/space_check.py` gives each sizing its own folder under `build/space/`, renders its netlist, draws its layout
and runs `signoff run signoff/mixer.toml --only drc,lvs` with the build folder and the name set through `[vars]`,
so each sizing gets its own signoff folder. It holds the generator's area, the box that the optimiser takes as the
area, against the box of the drawn GDS to 1 um2, and writes `build/space/report.md`.

`make space-cases` also writes 16 points drawn uniformly over the space with seed 1, as
`tests/cases/space_sample_*.toml`, since the corners move one variable at a time and the optimiser moves them all.
The mapping refused sample 5, whose LO common mode can't keep the followers under 1.6 V of VCE at fast_cold by
hand, and wrote the other 15. They are a score of the generator over the space, not a proof that every point draws.

`make space-check SPACE_JOBS=2` on 2026-12-24 drew all 55 sizings with the compact floor plan, the 40 corners and
the 15 drawn points, clean in 11 min, beside a run of `make mc`, and the generator's area equalled the GDS's to
0.01 um2 in every one. The space is not cut. The table puts each area beside the one that the first floor plan drew
on 2026-12-23, which had no CIF1 and CIF2. The utilisation is the generator's printed figure.

| Sizing | Before, W x H (um) | Before (um2) | Compact, W x H (um) | Compact (um2) | Utilisation | DRC | LVS |
|---|---|---|---|---|---|---|---|
| `bleed_share_high` | 128.20 x 191.95 | 24608 | 86.70 x 130.70 | 11332 | 39.5% | pass | pass |
| `bleed_share_low` | 163.70 x 200.20 | 32773 | 86.70 x 130.70 | 11332 | 43.6% | pass | pass |
| `cascode_nx_high` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 41.9% | pass | pass |
| `cascode_shunt_ff_high` | 137.20 x 200.70 | 27536 | 101.70 x 145.95 | 14843 | 32.8% | pass | pass |
| `cascode_shunt_ff_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 39.9% | pass | pass |
| `cascode_units_high` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 42.5% | pass | pass |
| `counts_high` | 180.20 x 200.70 | 36166 | 152.70 x 130.70 | 19958 | 29.4% | pass | pass |
| `counts_low` | 137.20 x 200.70 | 27536 | 83.20 x 130.70 | 10874 | 40.1% | pass | pass |
| `degeneration_ohms_high` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 42.3% | pass | pass |
| `degeneration_ohms_low` | 137.20 x 200.70 | 27536 | 108.70 x 130.70 | 14207 | 32.8% | pass | pass |
| `filter_high_high` | 140.70 x 200.70 | 28238 | 89.70 x 135.70 | 12172 | 38.5% | pass | pass |
| `filter_high_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 41.5% | pass | pass |
| `filter_low_high` | 137.20 x 200.70 | 27536 | 84.70 x 135.20 | 11451 | 40.7% | pass | pass |
| `filter_low_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 41.6% | pass | pass |
| `filter_pole_ghz_high` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 41.7% | pass | pass |
| `filter_pole_ghz_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 41.7% | pass | pass |
| `filter_q_high` | 140.70 x 200.70 | 28238 | 89.70 x 135.70 | 12172 | 38.5% | pass | pass |
| `filter_q_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 41.5% | pass | pass |
| `follower_current_ma_high` | 137.20 x 194.95 | 26747 | 84.70 x 130.70 | 11070 | 41.6% | pass | pass |
| `follower_current_ma_low` | 146.20 x 198.20 | 28977 | 96.70 x 130.70 | 12639 | 37.5% | pass | pass |
| `lo_common_mode_high` | 132.70 x 200.70 | 26633 | 84.70 x 130.70 | 11070 | 41.2% | pass | pass |
| `lo_common_mode_low` | 141.70 x 200.70 | 28439 | 84.70 x 130.70 | 11070 | 42.1% | pass | pass |
| `lo_coupling_ff_high` | 163.20 x 200.70 | 32754 | 117.20 x 130.70 | 15318 | 37.0% | pass | pass |
| `lo_coupling_ff_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 39.0% | pass | pass |
| `load_ohms_high_tail_low` | 180.70 x 202.70 | 36628 | 86.70 x 150.45 | 13044 | 40.7% | pass | pass |
| `load_ohms_low` | 137.20 x 190.70 | 26164 | 84.70 x 130.70 | 11070 | 41.5% | pass | pass |
| `load_width_high` | 137.20 x 205.20 | 28153 | 84.70 x 148.95 | 12616 | 40.6% | pass | pass |
| `quad_nx_high` | 137.20 x 200.70 | 27536 | 89.70 x 130.70 | 11724 | 40.8% | pass | pass |
| `quad_units_high` | 143.20 x 200.70 | 28740 | 101.70 x 130.70 | 13292 | 37.3% | pass | pass |
| `quad_units_low` | 137.20 x 200.70 | 27536 | 84.70 x 130.70 | 11070 | 40.2% | pass | pass |
| `quad_units_three` | 137.20 x 200.70 | 27536 | 89.70 x 130.70 | 11724 | 40.8% | pass | pass |
| `rf_coupling_ff_high` | 163.20 x 200.70 | 32754 | 110.20 x 130.70 | 14403 | 39.4% | pass | pass |
| `rf_coupling_ff_low` | 137.20 x 200.70 | 27536 | 83.20 x 133.20 | 11082 | 38.9% | pass | pass |
| `sink_area_high` | 171.20 x 210.70 | 36072 | 100.20 x 140.70 | 14098 | 41.3% | pass | pass |
| `sink_area_low` | 132.70 x 195.70 | 25969 | 84.70 x 125.70 | 10647 | 40.1% | pass | pass |
| `tail_current_ma_high` | 137.20 x 200.20 | 27467 | 84.70 x 130.70 | 11070 | 41.5% | pass | pass |
| `tail_current_ma_low` | 180.70 x 191.70 | 34640 | 93.20 x 133.20 | 12414 | 40.6% | pass | pass |
| `transconductor_nx_high` | 137.20 x 200.70 | 27536 | 106.70 x 130.70 | 13946 | 34.2% | pass | pass |
| `transconductor_units_high` | 137.20 x 200.70 | 27536 | 108.70 x 130.70 | 14207 | 33.7% | pass | pass |
| `transconductor_units_low` | 137.20 x 200.70 | 27536 | 83.20 x 130.70 | 10874 | 41.7% | pass | pass |
| `sample_01` | 149.70 x 189.70 | 28398 | 127.70 x 134.20 | 17137 | 32.0% | pass | pass |
| `sample_02` | 191.70 x 197.70 | 37899 | 136.20 x 140.95 | 19197 | 29.7% | pass | pass |
| `sample_03` | 162.20 x 211.95 | 34378 | 123.70 x 153.20 | 18951 | 35.2% | pass | pass |
| `sample_04` | 161.20 x 201.45 | 32474 | 136.70 x 143.95 | 19678 | 33.3% | pass | pass |
| `sample_06` | 152.70 x 193.95 | 29616 | 133.70 x 135.45 | 18110 | 27.6% | pass | pass |
| `sample_07` | 154.70 x 199.20 | 30816 | 113.20 x 133.45 | 15107 | 35.7% | pass | pass |
| `sample_08` | 188.20 x 190.95 | 35937 | 107.20 x 135.70 | 14547 | 38.6% | pass | pass |
| `sample_09` | 144.70 x 199.95 | 28933 | 83.20 x 154.70 | 12871 | 40.1% | pass | pass |
| `sample_10` | 169.20 x 191.95 | 32478 | 130.20 x 133.45 | 17375 | 37.0% | pass | pass |
| `sample_11` | 160.20 x 201.20 | 32232 | 123.70 x 143.45 | 17745 | 36.8% | pass | pass |
| `sample_12` | 183.70 x 214.95 | 39486 | 140.20 x 156.45 | 21934 | 33.1% | pass | pass |
| `sample_13` | 157.20 x 192.70 | 30292 | 103.70 x 126.70 | 13139 | 40.6% | pass | pass |
| `sample_14` | 182.20 x 210.70 | 38390 | 131.20 x 151.70 | 19903 | 32.9% | pass | pass |
| `sample_15` | 185.20 x 209.70 | 38836 | 107.70 x 138.45 | 14911 | 43.0% | pass | pass |
| `sample_16` | 182.70 x 201.45 | 36805 | 139.20 x 142.45 | 19829 | 33.6% | pass | pass |

The compact areas run from 10647 to 21934 um2, 35% to 61% of the first floor plan's, and 54 of the 55 sizings are
under the 20000 um2 stretch row. The utilisation runs from 27.6% (sample 6) to 43.6%. Large capacitors and long
resistor chains that find no room beside the column go to the top or the side and leave gaps, so the widest
sizings use their area least. An earlier run of the same day, before RBL1 and RBL2 were held below the quad block
and before the sink gate bus was lifted off the gate contacts, failed sample 7, where the router could not take c1
through the quad block to a bleed drawn above it, and sample 13, where no Via1 fitted between the gate contacts.

### Quad symmetry check

`pewit/layout/symmetry.py` reads a GDS and the quad window that the generator prints, and holds the block to its
mirror image about the axis. `tests/test_symmetry.py` runs it in `make test` on three corners drawn by the
generator alone (one quad unit, four quad units and quad Nx = 2), on the committed sizing, and on a copy of the
generator patched by `tests/faults/quad_unit_shift.patch`, which moves one quad unit by one 5 nm grid step and must
fail.

| Part | Passes when |
|---|---|
| Devices | Every npn13G2 instance in the window has its mirror instance, of the same cell |
| Activ, Metal1, Via1 | The layer in the window is exactly its own mirror image, with no tolerance |
| Metal1, Metal2 by net | Every shape of an LO net, mirrored, lands on an LO net, every k_p shape on k_n, c1 on c2, and none on another quad net |
| Via2 to Metal5 | Reported per net, not judged |

The check names the nets by connectivity from the units' terminals, so it needs no labels inside the cell. Above
Metal2 the block is not its own mirror image. Row A carries c1 on Metal3 and c2 on Metal4 and row B the other way,
and the LO leads leave on different metals. Either k or c has to cross the axis somewhere, so no drawing can mirror
every shape with both swapped. A strict test of the upper layers stays in as the listed miss
`miss:quad_upper_layers_mirror`.

### Guard-ring check

Extraction cannot see a guard ring that is open or missing, and on the copy of the guard_ring_open fault below DRC
and LVS both pass. `make ring-check` runs `pewit/layout/guard_ring.py` on `build/gds/mixer.gds`, and `.ci/run` runs
it on every fresh layout. It reads the GDS with klayout.db, takes every cell instance in the top cell as a device of
the core and the shapes drawn in the top cell as the ring, and prints one line for each of these checks.

| Check | Passes when |
|---|---|
| Activ | One Activ polygon of the top cell is a ring whose holes hold every device |
| Metal1 | One Metal1 polygon of the top cell is such a ring |
| pSD | pSD covers the whole Activ ring, so the ring is a ptap |
| NWell | No NWell, in any cell, lies over the Activ ring |
| Cont | Each of the four sides has at least one contact inside both rings |
| label | A gnd text on Metal1 text (8/25) sits on the Metal1 ring |

The check exits with status 1 and names the first device left outside when a ring is open. A missing file, a file
that is not a GDSII stream, an unreadable stream or a layout with more than one top cell also fail. On the committed
sizing it found 94 devices inside a ring of 84.50 by 130.50 um with 856 contacts (`make ring-check` on
2026-12-24).

`tests/test_guard_ring.py` draws small GDS files and holds the check to each case. A closed ring passes, and its
printed box and contact counts match the drawing's own arithmetic. A gap of one 5 nm grid step in Activ, pSD or
Metal1, an nSD implant in place of pSD, a ring on Metal2, a ring in NWell, a device outside the ring or on it, a side
without contacts, a missing, misnamed or misplaced label, a layout with no device, and empty, text and truncated
files all fail.

## Optimiser

`make optimise` sizes the mixer for the least drawn area that holds every binding row of the specification. It
reads the search space in `design/space.toml` and starts from the hand sizing. Both of its stages run on the
schematic, and a final stage then judges the least-area candidates on their extracted layouts, at the CI corners
and at the crossings. It runs outside CI and writes its trial log, its Pareto set, the final stage's report and its
pick to `build/optimise/`. No run has yet found a candidate that holds every row on its extracted layout (see
Runs), so `design/mixer.toml` is still the hand sizing, and `signoff/pending` says so.

### Search space

Each variable of the space sets one or more fields of a sizing file of the form of `design/mixer.toml`, and every
other field keeps the committed value. `pewit/space.py` does the mapping. Where the plan names a current, the hand
model solves the resistor that sets it at tt.

| Variable | Range | Kind | Sets |
|---|---|---|---|
| `transconductor_nx`, `transconductor_units` | 1 to 4 each | integer | Q1, Q2 emitter count and units per side |
| `quad_nx`, `quad_units` | 1 to 2, 1 to 4 | integer | Q3 to Q6 |
| `cascode_nx`, `cascode_units` | 1 to 2 each | integer | Q7, Q8 |
| `tail_current_ma` | 0.3 to 1.0 mA per side | continuous | RREF |
| `bleed_share` | 0.05 to 0.9 of the tail | continuous | RBL1, RBL2 |
| `sink_area` | 1 to 16 times 80 um by 0.5 um | logarithmic | MT1, MT2, MR width and length at a fixed W/L |
| `load_ohms` | 200 to 2500 ohm | logarithmic | RL1, RL2, and the filter resistors, width and CFA that keep the pole pair |
| `load_width` | 0.5 to 2 um | continuous | RL1, RL2 width |
| `degeneration_ohms` | 10 to 150 ohm | logarithmic | RE1, RE2, widened until each is one straight segment |
| `cascode_shunt_ff` | 2.2 to 300 fF | continuous | CK1, CK2 |
| `filter_pole_ghz`, `filter_q` | 8 to 20 GHz, 0.5 to 1.2 | continuous | RFA, RFB, their width, CFA and CFB of the Sallen-Key filter |
| `follower_current_ma` | 0.05 to 0.3 mA per side | continuous | RFE |
| `rf_coupling_ff`, `lo_coupling_ff` | 50 to 1000 fF | logarithmic | The RF and LO coupling capacitors |
| `lo_common_mode` | 0.5 to 0.85 of vcc | continuous | The LO divider, at its committed total |

The plan lets the bleed share and CK start at zero, but the netlist always draws RBL and CK, so the space starts
them at a small value.

The pole pair is mapped onto all four filter parts. CFB is held at the kit's least cmim of 2.15 fF, 1.15 um square,
since a 1.14 um square misses the kit's least MIM area. With the follower and about 4 fF of wiring beside it, the
filter's ground capacitance is 8.15 fF, which sets the sum of RL, RFA and RFB for the pole and Q. RFA and RFB take
equal halves of what is left after RL, and CFA follows. The filter width grows from 0.5 um until both resistors are
one straight segment. In the `make space-cases` run of 2026-12-23 the committed point mapped to RFA = RFB = 454
ohm, CFA = 19.85 fF and CFB = 2.15 fF, where `design/mixer.toml` has 450 ohm, 20 fF and 2.2 fF.

Two variables are clipped where the kit or the devices set a bound, and the trial log keeps each clipped value as
drawn. RFA and RFB are held at 200 ohm or more, so a large RL with a high pole and a high Q gets the least CFB and a
lower pole and Q. That happens only where the pole times Q exceeds 1 / (2 pi (RL + 400 ohm) 8.15 fF), 23.8 GHz at
the committed RL of 420 ohm and 6.7 GHz at 2.5 kohm. An LO common mode is lowered until every VCE by hand stays at or
under 1.6 V at fast_cold.

Some points of the space can't be biased, and the mapping refuses them. In the same run, RL of 2 to 2.5 kohm at the
committed tail current of 0.9 mA per side left the cascodes under 0.2 V of VCE at fast_cold by hand at any LO common
mode of the range. A candidate there stops at the mapping with the reason in the trial log, and `signoff/pending` lists the
corner as `miss:space_load_ohms_high`.

### Stages

Stage one is Optuna's TPE sampler, seed 1, multivariate, in batches of eight with the constant liar, and its first
trial is the hand sizing. It minimises the drawn area under one constraint. Stage two is pymoo's NSGA-II, seed 1,
over the drawn area and the worst normalised margin, under the same constraint. Its first population holds stage
one's feasible candidates by least area, then its least violating ones, and is logged as repeats. A point met
before takes its earlier figures and is logged as a repeat too. `design/space.toml` sets 80 TPE candidates and a
population of 16 for 9 generations, 224 candidates in all.

The constraint is the negated worst normalised margin over the figures that the candidate has, plus 10 for each
row's worth of places without a figure. A candidate stops at its first failing step, so without that term one that
misses a corner row by a hair would rank ahead of one that holds every corner and misses the leakage. The first two
runs had no such term, and their second stage settled on candidates that missed the supply current at fast_cold,
most of them by a few uA, and never reached the leakage bench (see Runs).

The pick is the final stage's. `pewit/rows.py` holds the rows, the judgement and the least-area choice that the
final stage makes among the candidates that hold.

### Final stage

`pewit/final.py` takes the least-area candidates that hold every row on the schematic, four of them by
`design/space.toml`, and skips any whose sizing file repeats an earlier one. For each it renders the netlist, takes
the GDS that the evaluator drew, and runs `signoff run signoff/mixer.toml --only drc,lvs,pex,spec` in its own
build folder under `build/optimise/final/`. The spec check simulates every bench on the extracted netlist at the
three CI corners and the leakage bench on the 40 samples at tt, and every binding row is judged there at its
limit. The candidates that hold then run `signoff sim` of conversion, compression, supply and ifbw at the four
crossings, judged as `make crossings` judges them. The candidates run side by side, with the cores shared out
among them.

The pick is the least-area candidate that holds at both. The trial log gets a line for each final candidate with
its schematic, extracted and crossing figures side by side and the shift of each row, and `final.md` tabulates
them. The largest shift of each row is the margin that the schematic needs on the next run.

`make optimise-final` runs the final stage again on the trial log of an earlier run, and `make optimise-random`
runs the baseline, a random search of the same 224 candidates through the same schematic steps, without a final
stage.

### Evaluation

`pewit/evaluate.py` takes each candidate through these steps and stops at the first that it misses.

| Step | What runs | The candidate stops when |
|---|---|---|
| Map and screen | The mapping, then the hand model at the three CI corners | A hand figure misses its limit by more than the row's screen allowance, or a device's VCE by hand is under 0.3 V |
| Layout | `pewit/layout/mixer.py` in KLayout on the candidate's sizing file | The generator draws nothing. The area is the box that it reports |
| tt | conversion, compression, supply, and ifbw in four parts of the IF points | A run fails, `pewit/spectrum.py` prints no figure, or a row misses its required value |
| slow_hot and fast_cold | The same runs at both corners | The same |
| Leakage | The leakage deck on the 40 mismatch seeds at tt, in chunks of eight, worst seed of the run so far first | A chunk holds a seed over its required value |

Every run is a fresh `ngspice -b` process in its own folder, with one thread, the candidate's netlist beside it, and
the deck that `signoff sim` would write: the same model sections, seed, KLU option and temperature. It uses
`subprocess`, not spicelib. spicelib's ngspice runner adds its own `-D ngbehavior` mode and a raw file of every
vector to each command line and writes every run to one output folder, and the decks must match signoff's as they
are. The candidates of a batch share one pool of threads, one per core, so that the runs of all of them keep the
cores busy. A run that fails or prints a line that can't be read rejects the candidate with the reason in the log.
ngspice or KLayout missing from PATH, or a run past an hour, stops the whole loop.

The rows are judged on the schematic with a margin for what the layout costs. Each margin is the hand sizing's
shift from schematic to extracted figure at its least favourable CI corner, from `signoff sim --schematic` against
the clean-clone CI sign-off of d80ab43. The P1dB margin also keeps the 0.87 dB by which `make crossings` read the
hand sizing's P1dB at slow_cold under the CI sign-off's at slow_hot. `design/space.toml` names each shift. The
final stage of the third run measured larger shifts on the candidates that the search prefers (see Runs).

| Row | Limit | Required of the schematic | Normalised by | Hand screen allows |
|---|---|---|---|---|
| conversion_gain | at least 5 dB | at least 8.0 dB | 1 dB | 1.0 dB below the limit |
| input_p1db | at least -12.3 dBm | at least -13.5 dBm | 1 dB | 2.5 dB below |
| supply_current | at most 3 mA | at most 3.12 mA | 0.3 mA | 0.5 mA above |
| if_bandwidth | at least 6 GHz | at least 9.2 GHz | 0.6 GHz | none |
| lo_leakage | at most -35 dBc | at most -35.4 dBc | 1 dB | not screened |
| core_area | at most 48000 um2 | at most 48000 um2 | 4800 um2 | not screened |
| hbt_vce | at most 1.6 V | at most 1.65 V | 0.16 V | none |

The first two runs held the leakage at -37.4 dBc on the schematic, so that the pick would read -37 dBc on its
extracted layout, 2 dB under the row, for the samples beyond the 40 of the row. The 13 candidates of those runs
that reached the leakage bench missed it by 1.7 to 6.3 dB, and none held every row. The third run asks only for
the row and the shift. `make mc` reads a pick's samples beyond the 40.

A run writes these files.

| File | Contents |
|---|---|
| `trials.jsonl` | One line per candidate: count, stage, variables, area, verdict, worst margin, figures by place, the reason it stopped, the drawn values and the run times |
| `candidate_NNNN/` | The sizing file, GDS and run folders of each candidate |
| `pareto.csv` | NSGA-II's last non-dominated set, area and worst margin first |
| `final/candidate_NNNN/` | The netlist, GDS, signoff folder and crossings folder of each final candidate |
| `final.md` | The final stage's verdicts, and each final candidate's schematic and extracted figures and shifts side by side |
| `pick.toml` | The pick as a sizing file, written only when a final candidate holds every row |

### Runs

These runs were made on 2026-12-24, each with seed 1 and the hand sizing as its first candidate. The first two
held the leakage at -37.4 dBc on the schematic and had no term for unseen rows in the constraint. The third used the
space file as it is committed. The second repeated the first's 176 candidates before it went on.

| Run | Candidates | Simulated | Through all three corners | Through the leakage | Feasible on the schematic | Final stage |
|---|---|---|---|---|---|---|
| First `make optimise`, TPE 80, NSGA-II 16 by 6 | 176 | 119 | 61 | 10 | 0 | not reached |
| Second `make optimise`, TPE 80, NSGA-II 16 by 11 | 256 | 198 | 128 | 13 | 0 | not reached |
| Third `make optimise`, TPE 80, NSGA-II 16 by 9 | 224 | 172 | 152 | 57 | 44 | 4 extracted, none held |
| `make optimise-random`, seed 1 | 224 | 3 | 0 | 0 | 0 | none |

In the first two runs, stage two settled on candidates that missed the supply current at fast_cold, most of them
by 1 to 7 uA, and never reached the leakage bench, while each of the 13 distinct candidates that did reach it
missed -37.4 dBc by 1.7 to 6.3 dB. The third run found its first schematic-feasible candidate at count 64 and its least area, 12304 um2, at
count 193. The random search stopped 221 of its 224 candidates at the mapping or the hand screen, and none of its
three simulated candidates held the rows at tt.

| Sizing | Drawn area | Run |
|---|---|---|
| Hand sizing on the compact floor plan | 11070 um2 | The clean-clone `.ci/run` of d80ab43 |
| Least schematic-feasible area of TPE and NSGA-II | 12304 um2, candidate 193 | Third `make optimise` |
| Least schematic-feasible area of the random search | none of 224 candidates | `make optimise-random` |
| Least extracted-feasible area, the pick | none of 4 candidates | Final stage of the third `make optimise` |

`doc/area_margin.png` plots the drawn area of every simulated candidate of the third run and of the random search
against its worst normalised margin on the schematic, with the four final candidates ringed. `make area-margin`
draws it and prints the figures of the table above. It installs matplotlib into `.venv` for this plot alone, from
the project's `study` extra.

![Area against worst normalised margin](doc/area_margin.png)

The optimiser's least area is larger than the hand sizing's, and the trial log of the third run shows why. The hand
sizing, candidate 1, read -13.58 dBm of P1dB at tt against the -13.5 dBm that its margin asks of the schematic, and
`make crossings` read its extracted P1dB at slow_cold 0.006 dB under the row, so it can't be the pick as it stands.
Only five simulated candidates were smaller than 12304 um2, and each missed a row. Candidate 195, at 11904 um2,
missed the leakage by 0.004 dB at seed 12. Every one of the 44 schematic-feasible candidates has three
transconductor units and four quad units, where the hand sizing has two of each, with sinks of 6.5 to 9.1 times the
first sizing's gate area against 4, and RE of 33 to 36 ohm against 28.

The final stage took the four least-area candidates through signoff, and each missed the gain on its extracted
layout. Their figures at the least favourable CI corner, from `build/optimise/final.md`, are these.

| Candidate | Drawn area | Gain, schematic | Gain, extracted | IF corner, schematic | IF corner, extracted | Worst leakage, schematic | Worst leakage, extracted |
|---|---|---|---|---|---|---|---|
| 193 | 12304 um2 | 8.17 dB | 3.67 dB | 9.63 GHz | 6.31 GHz | -35.58 dBc | -38.08 dBc |
| 214 | 12304 um2 | 8.03 dB | 3.37 dB | 9.60 GHz | 6.13 GHz | -35.87 dBc | -41.06 dBc |
| 217 | 12304 um2 | 8.17 dB | 3.65 dB | 9.63 GHz | 6.32 GHz | -35.62 dBc | -38.29 dBc |
| 222 | 12621 um2 | 9.35 dB | 4.23 dB | 9.41 GHz | 5.97 GHz | -35.48 dBc | -40.74 dBc |

Their gain fell 4.5 to 5.1 dB from schematic to extracted layout, where the hand sizing's falls 3.0 dB and the run
allowed 3.0 dB. Their P1dB rose 2.0 to 2.1 dB, their leakage fell 2.5 to 5.3 dB, their supply current fell 0.12 mA
and their IF corner fell 3.3 to 3.5 GHz. The shift of the gain grows with the device counts, so a fixed margin
taken from the hand sizing does not hold for the candidates that the search prefers. The LO leakage study saw the
same on the hand sizing, whose gain at 44 GHz at slow_hot fell to 2.4 dB with four quad units. A margin of 5.1 dB
would not be enough either. No candidate of the three runs held 10.1 dB of gain at all three corners together with
the IF corner and the supply current under the shifts above. The next run needs a schematic that carries the
layout's wiring on the gain path, or an extraction of each candidate before it is ranked, and `signoff/pending`
keeps the sizing open until then.

`studies/seed_check.py` held candidate 193's 40 leakage seeds from the trial log against `signoff sim
signoff/mixer.toml leakage --schematic --samples 40` on the netlist that the final stage rendered for it, on
2026-12-24. All 40 seeds agreed to within 0.0001 dB at every LO point, against the 0.01 dB that it allows, so the
evaluator's seed N is signoff's sample N.

### Tests

`make test` runs these proofs of the loop.

| Test | What it holds |
|---|---|
| `tests/test_rc_toy.py` | Both stages and the pick on an RC problem whose least area lies on its corner-frequency row, worked in closed form in the test, the random search's count, seed and start, the final stage's hook, and the rank of a candidate that stopped early |
| `tests/test_pick.py` | The rows, the judgement and the pick on unequal lists in both orders, each row just past its required value, a tie, a NaN and a missing figure, a list with nothing feasible, and the count of rows without a figure |
| `tests/test_final.py` | The final stage's settings, its choice of the least-area distinct candidates in any order, each row just past its limit on the extracted layout, the shift in each sense, the reading of signoff's files, and its log line and report on a candidate run through stand-in signoff steps |
| `tests/test_crossings.py` | The crossings report's reading of values.csv, each row just past its limit at a crossing, the worst over unequal figures in both orders, and a missing, garbled or schematic figure, which fail |
| `tests/test_space.py` | The space file, the unit-cube coding, and the mapping and its clips on the committed sizing |
| `tests/test_corners.py` | The corner set, each corner's changed fields and bounds, and the corner that the mapping refuses, listed as a miss |
| `tests/test_space_check.py` | The reading of signoff's report and of the generator's area in `make space-check`, on fixtures in `tests/cases/` |
| `tests/test_evaluate.py` | The screen, the early stop, the decks and the area reading, and the committed sizing through the evaluator against `signoff sim` on the same netlist and against its GDS |

In `make test` on 2026-12-23, the RC toy's exact minimum is R = 32573.5 ohm and C = 48.860 fF in one unit, 70.147
um2. The loop picked candidate 333 of 560, with R = 30015.6 ohm and C = 53.578 fF in one unit, 70.734 um2. The test
allows 2% on the area and 15% on each part. With the row's sense swapped, the same run picks an area more than 20%
under the minimum, which the test catches, and without the row the least area would be the range's lowest corner.
The evaluator's supply current at tt equals signoff's within 0.01%, its leakage on seed 2 equals signoff's sample 2
within 0.01 dB at each LO point and differs from sample 1 by more than 3 dB, and its area equals the GDS box.

### Cost and budget

`studies/candidate_cost.py` took the hand sizing alone through every schematic step, with the three corners and all
40 seeds, on 2026-12-24 with the present decks. It took 104 s of wall time on 8 cores and 414 processor-seconds.

| Step | Runs | Processor time |
|---|---|---|
| Map and screen | 1 | 11 s |
| Layout | 1 | 6 s |
| conversion | 3 | 31 s |
| compression | 3 | 63 s |
| supply | 3 | 6 s |
| ifbw | 12 | 59 s |
| leakage | 40 | 237 s |
| All | 63 | 414 s |

The counts in `design/space.toml` were planned from the second run, whose 256 candidates took 78 minutes on 8
cores, 19 of them for stage one. The third run took longer than planned, 2 hours 12 minutes of wall time and 1000
processor-minutes, of which the schematic stages took 1 hour 56 minutes and the final stage 16 minutes. Its
constraint sent more candidates through all three corners and the leakage, 152 and 57 against 128 and 13 in the
second run. The random search ran beside it at the lowest priority and took 39 processor-minutes. The final stage
ran its four candidates side by side on 2 cores each, in 909 to 966 s apiece. Within 90 minutes on 8 cores, about
720 processor-minutes, a run of the third run's kind holds about 140 schematic candidates besides a final stage of
four.

`make optimise-smoke` takes four stage-one candidates end to end at tt only, with two leakage seeds. Its candidates
can't be feasible, since the other corners and seeds are not run, and it writes no pick.

## Figures

These figures come from the spec check of the clean-clone `.ci/run` on 2026-12-24, on the compact floor plan, on
the extracted netlist with wire resistance. It gave SIGNOFF OPEN. Every check passed except
the faults check, whose two failing items, the bleed_open gain entry and the emitter_degeneration_short P1dB entry,
stand in `signoff/pending` with their reasons. The project's own rows there, the benches, views and blocks not yet
built and the sizing that the optimiser has not yet chosen, are still open too, so no release is cut. The faults
check takes the longest part of `.ci/run`, since signoff runs each of its two 40-sample leakage entries on one core.

| Corner | Gain at 20 GHz | Gain at 44 GHz | Input P1dB | Supply current | IF corner | Largest VCE |
|---|---|---|---|---|---|---|
| tt | 9.14 dB | 7.68 dB | -11.29 dBm | 2.40 mA | 8.46 GHz | 1.12 V |
| slow_hot | 8.28 dB | 5.90 dB | -11.44 dBm | 2.00 mA | 6.25 GHz | 1.06 V |
| fast_cold | 9.50 dB | 8.67 dB | -11.34 dBm | 2.87 mA | 11.69 GHz | 1.20 V |
| Limit | at least 5 dB | at least 5 dB | at least -12.3 dBm | at most 3 mA | at least 6 GHz | at most 1.6 V |

The drawn area is 84.70 um by 130.70 um, or 11070 um2, guard ring included, against a limit of 48000 um2, and it
meets the stretch row of 20000 um2. The first layout drew 27536 um2. The thin margins are the supply current at
fast_cold, the IF corner at slow_hot and the gain at 44 GHz at slow_hot. The input P1dB rests on how Magic extracts
the emitter nets. Text labels on e1 and e2, which change no drawn shape, moved it by 0.2 to 0.5 dB on the first
layout, in the runs that the section on planted faults describes.

The LO leakage meets its row. In the same run the worst of the 40 samples was -37.1 dBc (sample 14, LO 23 GHz), and
the medians were -47.9, -52.3 and -53.4 dBc at LO 23, 35 and 47 GHz. The LO leakage study records how the design got
there, and the section What the compact floor plan moved gives the steps that the compact floor plan took.

## Planted faults

Each `[[fault]]` entry in `signoff/mixer.toml` plants one fault in a copy of the project, and signoff's faults check
passes only if the named check passes on the clean copy and fails on the damaged one. Each fault is a patch in
`tests/faults/` whose first lines say that it is a deliberate test bug. The layout faults patch the generator, and
the entry's `make layout` redraws the copy's GDS. A fault with more than one entry is planted once for each.

| Fault | What is planted | Entry | Must fail | Result |
|---|---|---|---|---|
| quad_half_emitter | Both units of Q3 drawn with a 0.45 um emitter | quad_half_emitter_drc | drc | Caught by V1.c1, M2.c1, pSD.b, V2.c1 and V2.c. Rule npn13G2.a reports nothing |
| | | quad_half_emitter_lvs | lvs | Caught. Magic finds no npn13G2 in the two short units |
| | | quad_half_emitter_leakage | lo_leakage | Caught, -7.1 to 2.5 dBc, since the extracted netlist has no Q3 |
| bleed_open | The Via1 cuts on the c1 head of RBL1 taken away after routing | bleed_open_gain | conversion_gain | Missed. The gain rises 0.13 to 0.54 dB, and its least point, 6.43 dB, meets the row |
| | | bleed_open_leakage | lo_leakage | Caught, -29.3 to -18.4 dBc |
| tail_degeneration_short | RS1 and RS2 covered with Metal1 | tail_degeneration_short | supply_current | Caught, 3.11 to 5.55 mA, over the row at every corner |
| emitter_degeneration_short | RE1 and RE2 covered with Metal1 | emitter_degeneration_short | input_p1db | Missed. The compression bench cannot run on this copy |
| | | emitter_degeneration_short_lvs | lvs | Caught. LVS finds RE1 and RE2 missing |
| rsil_spacing | RL1 and RL2 moved in until their inner segments are 0.15 um apart | rsil_spacing | drc | Caught by Gat.b, the 0.18 um GatPoly space of their heads |
| guard_ring_open | The right side of the guard ring left out on Activ, pSD and Metal1 | guard_ring_open | `make ring-check` | Caught, the ring is not closed. DRC and LVS pass on this copy |
| hand_rl_half | RL halved in the rendered netlist only | hand_rl_half | `make hand-check` | Caught |

The results come from the faults check of the clean-clone `.ci/run` on 2026-12-24, on the compact floor plan.
Cutting RBL1 off now raises the gain, since that side's whole tail then runs through the quad, where on the first
layout it lowered the gain by 0.13 to 0.90 dB.

The emitter_degeneration_short entry for input_p1db is listed in `signoff/pending` with a 'tool:' reason, and the
LVS entry stands in for it. When a layout fails LVS, signoff names only the nets that are labelled in the top cell,
and the compression bench probes nine inner nets for `vce_max_v`, so its run on the damaged copy stops at the first
missing vector. Labels on those nets let it run, and it then read -15.46 dBm at tt on the damaged copy, with the
labels on e1 and e2 in the middle of the emitter straps. The same labels on the clean layout, though, moved its
input P1dB at fast_cold from -11.95 dBm to a figure that depends on where the labels on e1 and e2 sit.

| Labels on e1 and e2 | Input P1dB at fast_cold |
|---|---|
| None, as the layout is drawn | -11.95 dBm |
| None, with the other seven nets labelled | -11.96 dBm |
| On the first emitter plate of Q1 and Q2 | -12.12 dBm |
| In the middle of the emitter straps | -12.39 dBm |
| On the top heads of RE1 and RE2 | -12.46 dBm |

A label changes no drawn shape, but it changes how Magic's resistance extraction splits the emitter nets, and the
row is at least -12.3 dBm. These figures and the one on the damaged copy come from a run of
`studies/emitter_labels.py` on 2026-12-23, with the decks of commit 82b00e8, which labels copies of the layout and
runs `signoff sim` of the compression bench on each. The layout keeps no inner labels, because a signed-off figure should not rest on where a
label sits.

The bleed_open gain entry stays in `signoff/pending` as a listed miss with its figure. Cutting RBL1 off changes the
gain by less than the row's margin, and the design is not changed so that the entry catches it. The leakage entry
catches the same fault, as the plan expects from the unequal currents that the open bleed leaves in the two quad
pairs.

The quad_half_emitter entries catch the fault, but not as the plan expected. The kit's maximal deck, which signoff
runs, reports no npn13G2.a error. In a separate run of that deck on one npn13G2 with a 0.45 um emitter, only V1.c1 and
M2.c1 fired, from the PCell's own via rows, which stay where a 0.9 um emitter has them. The rule's length filter adds
1 to 0.07 um, so it asks for an edge of at least 1.07 um and under 0.9 um, which none can be. DRC would therefore
pass a short emitter drawn without that via error. The LVS and leakage entries catch the fault because Magic does not
take the two short units as transistors, so the extracted netlist has no Q3.

## Repository

| Path | Contents |
|---|---|
| `pewit/` | The Python package: sizing file, hand model and its agreement check, netlist rendering, spectrum, the benches' second simulations, the leakage report, layout with its floor-plan packer, picture script, guard-ring and quad symmetry checks, the optimiser's space, rows, evaluator, loop and final stage, the crossings report, and the space's corner set and its check |
| `benches/` | ngspice decks |
| `design/` | The chosen sizing and the optimiser's search space |
| `studies/` | One-off scripts behind figures in this README and the LO leakage study, with the tests of the study's code in `studies/tests/` |
| `signoff/` | `mixer.toml`, the locked limits of the mixer and of the second ring's divider and LO buffer, which are not built yet, and `pending` |
| `doc/` | `design_review.rst`, the project's design review table, `leakage_study.rst`, the LO leakage study, and `floorplan.png`, the floor plan that `make picture` renders |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for planted faults |
