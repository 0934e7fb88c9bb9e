# Pewit

Pewit sizes, draws and signs off bipolar Gilbert-cell down-converters on IHP SG13G2. Its first block is `mixer`, a
double-balanced npn13G2 mixer with current bleeding for 20 to 44 GHz RF, with the LO 3 GHz above the RF and a 3 GHz
IF. The specification is `signoff/mixer.limits.toml`, a locked copy that the project never edits.

## The design

Each side of the transconductor (Q1, Q2) carries its own current, set by a degenerated sg13_hv_nmos sink that
mirrors a resistor-fed reference. The two sides meet only through the emitter bridge CE, so they share no DC current.
rppd bleed resistors feed part of the tail current from vcc, the npn13G2 quad switches the RF current at the LO
frequency, and rsil loads turn it into the IF voltage. Dividers on vcc bias the RF and LO bases, and cmim capacitors
couple both ports.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF, AC-coupled on chip |
| lo_p, lo_n | input | LO, AC-coupled on chip |
| if_p, if_n | output | IF, DC-coupled |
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

Each command installs what it needs into `.venv`. The Python dependencies are numpy, scipy, optuna, pymoo, spicelib,
jinja2 and pytest, all installed from PyPI under those names.

Only a run of `signoff run signoff/mixer.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items, `signoff/pending`, which CI prints.

## Benches

The benches are plain ngspice decks in `benches/`. Each drives the mixer from a 50 ohm differential RF source and a
50 ohm differential LO source at -10 dBm, loads each IF pin with 10 fF, and writes its waveforms after 1 ns of
settling. `pewit/spectrum.py` runs after each deck as signoff's `post` script and takes the FFT over a window of
exactly 1 ns, which holds whole periods of every tone on the 1 GHz grid. The IF sweep keeps a 2 ns window, because
its tones sit on a 0.5 GHz grid.

| Bench | Stimulus | Prints |
|---|---|---|
| conversion | RF 20, 24, ... 44 GHz at -30 dBm, LO = RF + 3 GHz | `gain_db` and `rf_feedthrough_dbc` at each point |
| compression | RF 30 GHz, LO 33 GHz, RF from -30 dBm in 1 dB steps, to -5 dBm at most | `ip1db_dbm`, `vce_max_v` |
| supply | RF 30 GHz at -30 dBm with the LO on | `idd_ma` |
| ifbw | LO fixed at 47 GHz, RF = LO - IF, IF from 1 to 27 GHz | `if_bw_ghz` |
| leakage | LO 23, 35 and 47 GHz, RF 3 GHz below at -30 dBm | `lo_leakage_dbc` and `rf_feedthrough_dbc` at each point |

The gain is the differential IF amplitude at 3 GHz over the differential RF amplitude at the RF pins. The leakage
is the differential IF-pin amplitude at the LO frequency over the IF tone, and the feedthrough is the same at the RF
frequency.

The compression deck works out the gain of each step itself and stops at the first step that is 1 dB or more below
the gain at -30 dBm. `ip1db_dbm` is then interpolated between the two powers that straddle the 1 dB drop. If the
gain has not fallen 1 dB by -5 dBm, no `ip1db_dbm` is printed, so signoff fails the row. `vce_max_v` is the largest
collector-emitter voltage of Q1 to Q6 over the window of the largest drive, read at the device terminals.

The IF sweep runs on 26 points of the 0.5 GHz grid, 0.5 GHz apart from 5 to 10 GHz, where the IF corner lies at the
three CI corners, and further apart above. 23.5 GHz is left out, because its RF would fall on the IF. `if_bw_ghz` is
the IF at which the gain first falls 3 dB below its value at 1 GHz, interpolated on a log axis. If the gain has not
fallen 3 dB by 27 GHz, the bench prints 27, which is a floor, and says so on its log.

The leakage deck sets no seed. signoff runs it on 40 fixed-seed mismatch samples at tt, and each sample keeps its
mismatch at all three LO points. The row holds only if every sample is at or under -35 dBc at every point.

A waveform file that is missing, cut short, garbled or without a vector that the bench needs stops
`pewit/spectrum.py` with one line that names it, and signoff then fails the bench's rows. So does a compression sweep
that ends before -5 dBm without a 1 dB drop.

To run one bench on the schematic while you design, use `make sim BENCH=conversion`. It calls `signoff sim` at the
three CI corners and prints each figure. This is not a sign-off. signoff runs every simulation with the KLU solver
(`[spice]` in `signoff/mixer.toml`). In a timing run on 2026-12-22, one 2 ns transient of the extracted netlist took
8 s with it against 26 s with the default solver, with the same gain to six digits.

### Second simulations

`tests/test_benches.py` runs the compression, IF bandwidth and leakage benches on the schematic of the committed
sizing and holds each figure against a second source. It is part of `make test`.

| Figure | Second source | Allowed | Found |
|---|---|---|---|
| `ip1db_dbm` at slow_hot | A sweep of separate decks over the same powers, each measured by ngspice's `.four` over the last IF period | 0.2 dB | -10.63 against -10.63 dBm, 0.006 dB apart |
| `ip1db_dbm` at slow_hot | The hand model's degenerated pair, clipped at the quad current | 1.5 dB | -10.63 against -10.10 dBm, 0.52 dB apart |
| `vce_max_v` at slow_hot | `.meas` of the largest VCE of each device in the same decks | 5 mV | 1.2685 against 1.2686 V |
| `if_bw_ghz` at slow_hot | `.ac` of the IF node with the quad frozen in one switching state | ratio 1.15 | 9.49 against 9.41 GHz, ratio 1.009 |
| `lo_leakage_dbc` at tt, 8 uA drawn from c1 | (4/pi) x imbalance x the IF node's impedance at the LO over the IF tone | 2 dB | 1.2 to 1.5 dB under the formula at LO 23, 35 and 47 GHz |

The Found column comes from `make test` on 2026-12-22. The hand formula for a DC imbalance reads high, in part
because the quad does not switch as a square wave at these LO frequencies. The hand model's switching factor there
is 0.93, which accounts for 0.6 dB of the gap. A swapped LO and RF tone would read the RF feedthrough, -60 to -72 dBc
in the same runs, in place of the planted leakage.

### Leakage over 200 samples

`make mc` runs the leakage bench on 200 mismatch samples of the extracted layout through `signoff sim`, outside CI,
and writes `build/mc/leakage.md` with the worst, the median and the count of samples over -35 dBc at each LO point.
It took 11 minutes on 8 cores. signoff sim reports the row as missed with a non-zero status, so `make mc` goes on
to the report, which fails unless every sample gave a value at every LO point.

The first run of `make mc`, on 2026-12-22 with the sizing and layout of the first figures below, gave these figures.

| LO | Worst | Median | Samples over -35 dBc |
|---|---|---|---|
| 23 GHz | -13.7 dBc | -16.0 dBc | 200 of 200 |
| 35 GHz | -12.8 dBc | -14.5 dBc | 200 of 200 |
| 47 GHz | -12.0 dBc | -13.6 dBc | 200 of 200 |

## Hand model

`pewit/hand.py` works the mixer out by hand from a sizing file. It is the first step of the flow, and the
optimiser will use it to screen candidates before they are simulated. Run it at any corner of the specification.

```
make hand                                                    # tt, slow_hot and fast_cold
python -m pewit.hand design/mixer.toml --corner slow_cold --rf-ghz 44
```

| Figure | How the model works it out |
|---|---|
| Operating point | The reference and sink currents from a square law for sg13_hv_nmos with RSR and RS, each npn13G2's VBE from the kit's VBIC saturation currents at its self-heated temperature, the base currents through the two dividers, the bleed current (vcc - c1) / RBL, and the quad current as the rest of the tail |
| VCE | Transconductor c1 - e1 and quad if_p - c1, at DC |
| Conversion gain | (2/pi) gm RL / (1 + gm RE), with RE including each HBT's emitter resistance and half of CE's reactance at the RF, times five named losses: the transconductor's base resistance and capacitance, CRF against the base input with its Miller capacitance, the RF current lost at c1, switching by a finite LO, and the IF roll-off at 3 GHz |
| Input P1dB | The degenerated pair v = VT ln((I0 + i) / (I0 - i)) + 2 RE i, with the RF current reaching the quad clipped where the quad's side current would fall below zero. The drive at the pair is the source EMF times the source, CRF and base-loss dividers of the gain estimate, and the P1dB is where the fundamental has fallen 1 dB |
| IF pole | RL times the IF node capacitance: two quad collectors to base and substrate, a third of rsil's own capacitance, 7.6 fF of wiring from the last extraction, and the 10 fF load |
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
committed sizing at slow_hot. Together the cases cover transconductor Nx from 1 to 4, bleed shares from 0.12 to 0.66,
-40 C and 85 C, and the slow_hot and fast_cold corners. Each case runs an operating point, the conversion bench at
20 GHz RF, and an `.ac` run of the IF node with the quad frozen in one switching state (lb_p held 0.4 V above lb_n).
Every figure must agree within a ratio of 1.2 either way, so that a factor of 2 fails.

| Figure | Ratio of hand to ngspice, least and greatest over the six cases |
|---|---|
| Tail current per side | 1.001 to 1.011 |
| Bleed current | 0.976 to 1.003 |
| Load current | 1.002 to 1.041 |
| Supply current | 1.002 to 1.011 |
| Transconductor VCE | 0.975 to 1.000 |
| Quad VCE | 0.949 to 1.004 |
| Conversion gain at 20 GHz | 1.049 to 1.132 |
| IF pole | 1.004 to 1.027 |

These ratios come from `make hand-check` on 2026-12-22. The hand gain sits 0.4 to 1.1 dB above the schematic. Against
the extracted figures under First figures, at 20 and 44 GHz and the three CI corners, it is 0.7 to 3.6 dB high,
because the model knows no layout parasitic but the IF wiring. Keep that margin when you screen a sizing by hand.

The fault `hand_rl_half` in `signoff/mixer.toml` applies `tests/faults/hand_rl_half.patch`, which halves RL in the
rendered netlist only, and signoff's faults check confirms that `make hand-check` then fails.

## Layout

`pewit/layout/mixer.py` runs inside KLayout (`make layout`) and draws every device of the netlist with the kit's
SG13_dev PCells. The centre column holds, from the bottom up, the sink resistors RS1, RSR and RS2 with RREF, the
sinks MT1, MR and MT2 with substrate ties beside them, the bridge CE, the transconductor row Q1 Q1 Q2 Q2 with RE1
and RE2 at its ends, the quad row, and the loads RL1 and RL2. The side columns hold the coupling capacitors, the
base and LO feeds, the bleed resistors and the two dividers. The left half is the p side and the right half is its
mirror image.

| Feature | How it is drawn |
|---|---|
| Quad | D Q3 Q6 Q5 Q4 D, so that each emitter pair shares its centroid, with a dummy tied to gnd at each end |
| IF, LO, RF, base and bridge routes | Routed as exact mirror images about the axis |
| Emitter and bridge paths | e1, e2, x1 and x2 on wide Metal3 and Metal4 straps with via arrays, not by the router |
| Sink sources | Each source bus meets its resistor on wide Metal2, and the resistor's other end drops onto the ring |
| Guard ring | A closed ptap ring on Metal1, tied to gnd and labelled gnd |
| Other nets | A maze router on Metal3 and Metal4 with a 0.25 um grid |

The emitter and bridge paths are drawn by hand because every single via adds several ohms in the extracted
netlist, and RE is only 60 ohm. An uncommitted draft that routed these nets with single vias gave 3.1 to 5.1 dB of
conversion gain over the three CI corners after the same extraction, against 7.0 to 9.5 dB now.

Signoff extracts the layout with Magic, wire resistance included (`parasitics = "rc"` in `signoff/mixer.toml`),
and simulates the benches on that netlist. Magic gives no resistance to the wires that touch an npn13G2 terminal,
so the short stubs at the transistors are counted as capacitance only.

## First figures

These figures come from `signoff run signoff/mixer.toml`, run by `.ci/run` on a clean clone on 2026-12-22, on the
extracted netlist with wire resistance. The verdict was SIGNOFF OPEN, with the open rows of `signoff/pending`.

| Corner | Gain at 20 GHz | Gain at 44 GHz | Input P1dB | Supply current | IF corner | Largest VCE |
|---|---|---|---|---|---|---|
| tt | 9.46 dB | 8.09 dB | -8.50 dBm | 1.93 mA | 9.06 GHz | 1.34 V |
| slow_hot | 9.06 dB | 7.02 dB | -8.87 dBm | 1.58 mA | 6.97 GHz | 1.22 V |
| fast_cold | 9.27 dB | 8.42 dB | -7.98 dBm | 2.33 mA | 12.38 GHz | 1.52 V |
| Limit | at least 5 dB | at least 5 dB | at least -12.3 dBm | at most 3 mA | at least 6 GHz | at most 1.6 V |

The drawn area is 86.20 um by 112.20 um, or 9672 um2, guard ring included, against a limit of 48000 um2. The thin
margins are the IF corner at slow_hot and the largest VCE at fast_cold, which is on the quad.

The LO leakage misses its row. In the same run the worst of the 40 samples was -12.3 dBc (sample 23), and all 120
values, 40 samples at three LO points, lay between -18.6 and -12.3 dBc against a limit of -35 dBc. Most of it is not
mismatch. `signoff sim signoff/mixer.toml leakage --samples 0 --corner tt` on the same layout, with no mismatch,
gave -16.5, -14.7 and -13.8 dBc at LO 23, 35 and 47 GHz on 2026-12-22. On the schematic, `signoff sim
signoff/mixer.toml leakage --schematic --samples 0` gave -66 to -78 dBc at every corner of the specification on the
same day. The layout itself therefore unbalances the two quad pairs. The row stays on the pending list with its
figure until the leakage study.

## Repository

| Path | Contents |
|---|---|
| `pewit/` | The Python package: sizing file, hand model and its agreement check, netlist rendering, spectrum, the benches' second simulations, the leakage report, layout |
| `benches/` | ngspice decks |
| `design/` | The chosen sizing |
| `signoff/` | `mixer.toml`, the locked `mixer.limits.toml`, and `pending` |
| `doc/` | `design_review.rst`, the project's design review table |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for planted faults |
