# Pewit mixer build

PYTHON_SYSTEM ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
SIZING := design/mixer.toml
NETLIST := build/netlist/mixer.spice
GDS := build/gds/mixer.gds
LAYOUT_OUTPUT := build/gds/layout.txt
PICTURE := doc/floorplan.png
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_SOURCES := $(wildcard pewit/layout/*.py) pewit/design.py

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist layout picture ring-check signoff test sim hand hand-check mc crossings optimise \
	optimise-smoke optimise-random optimise-final space-cases space-check kpex extraction-compare clean

all: signoff

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

venv: $(VENV)/.done

$(NETLIST): $(SIZING) pewit/netlist.py pewit/design.py pewit/templates/mixer.spice.j2 $(VENV)/.done
	$(PYTHON) -m pewit.netlist $(SIZING) -o $@

netlist: $(NETLIST)

# Give KLayout a temporary folder of this tree's own. The kit's PCell library writes, loads and deletes files
# of fixed names in the temporary folder, so two layouts drawn at once from one folder can break each other.
# Keep the generator's output beside the GDS, since the floor-plan picture reads the parts' boxes from it
$(GDS): $(SIZING) $(LAYOUT_SOURCES)
	mkdir -p $(dir $@) build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r pewit/layout/mixer.py -rd sizing=$(SIZING) \
		-rd output=$@ > $(LAYOUT_OUTPUT) 2>&1 || { cat $(LAYOUT_OUTPUT); rm -f $@; exit 1; }
	cat $(LAYOUT_OUTPUT)

layout: $(GDS)

# Render the floor plan of the built GDS for the README
picture: $(GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r pewit/layout/picture.py -rd gds=$(GDS) -rd log=$(LAYOUT_OUTPUT) \
		-rd output=$(PICTURE)

# Check that the guard ring is closed around the core and labelled gnd
ring-check: $(GDS) $(VENV)/.done
	$(PYTHON) -m pewit.layout.guard_ring $(GDS)

signoff: $(NETLIST) $(GDS)
	signoff run signoff/mixer.toml

# Build the netlist first, since the evaluator's agreement test runs signoff sim on decks that include it
test: $(VENV)/.done $(NETLIST)
	$(PYTHON) -m pytest -q

# Print the hand model of the sizing at the three CI corners
hand: $(VENV)/.done
	$(PYTHON) -m pewit.hand $(SIZING) --corner tt --corner slow_hot --corner fast_cold

# Hold the hand model against ngspice on the five cases and the sizing at slow_hot
hand-check: $(VENV)/.done
	PYTHONPATH=. $(PYTHON) -m pytest -q -s tests/test_hand_agreement.py

# Run one bench on the schematic while designing, such as make sim BENCH=conversion
sim: $(NETLIST)
	signoff sim signoff/mixer.toml $(BENCH) --schematic

# Run the leakage bench on 200 mismatch samples of the extracted layout at tt, outside CI. The report reads one
# corner, so the run names tt in place of the row's three
MC_SAMPLES := 200
MC_VALUES := build/signoff/mixer.sim.leakage/spec/values.csv

# signoff sim exits non-zero whenever the row is missed, so its status is left to the report, which
# fails unless every sample gave a value at every LO point
mc: $(NETLIST) $(GDS)
	rm -f $(MC_VALUES)
	-signoff sim signoff/mixer.toml leakage --samples $(MC_SAMPLES) --corner tt
	$(PYTHON) -m pewit.montecarlo $(MC_VALUES) --samples $(MC_SAMPLES) -o build/mc/leakage.md

# Run conversion, compression, supply and ifbw on the extracted layout at the four crossings, outside CI,
# and judge every figure against its binding limit. signoff sim exits non-zero whenever a row misses, so
# its status is left to the report, which fails on a miss, a missing figure or a garbled line.
CROSSINGS_CORNERS := slow_cold,fast_hot_low,res_fast_hbt_slow,res_slow_hbt_fast
CROSSINGS_OUT := build/crossings

crossings: $(NETLIST) $(GDS)
	-signoff sim signoff/mixer.toml conversion compression supply ifbw --corner $(CROSSINGS_CORNERS) \
		--out $(CROSSINGS_OUT)
	$(PYTHON) -m pewit.crossings $(CROSSINGS_OUT)/spec/values.csv -o $(CROSSINGS_OUT)/report.md

# Size the mixer with the optimiser, outside CI. Both stages run on the schematic, and then the final
# stage runs on the extracted layouts of the least-area candidates. The trial log, the Pareto set,
# final.md and the pick go to build/optimise.
SPACE := design/space.toml

optimise: $(VENV)/.done
	$(PYTHON) -m pewit.optimise $(SPACE) --out build/optimise

# Run the final stage again on the trial log of an earlier make optimise
optimise-final: $(VENV)/.done
	$(PYTHON) -m pewit.optimise $(SPACE) --out build/optimise --final-from build/optimise/trials.jsonl

# Random search over the same count of schematic candidates, the baseline of make optimise
optimise-random: $(VENV)/.done
	$(PYTHON) -m pewit.optimise $(SPACE) --random --out build/optimise-random

# Take four stage-one candidates end to end at tt and two leakage seeds, outside CI
optimise-smoke: $(VENV)/.done
	$(PYTHON) -m pewit.optimise $(SPACE) --smoke 4 --out build/optimise-smoke

# Write the corner set of the search space and 16 points drawn over it into tests/cases
space-cases: $(VENV)/.done
	$(PYTHON) -m pewit.corners $(SPACE) --out tests/cases
	$(PYTHON) -m pewit.corners $(SPACE) --out tests/cases --sample 16 --seed 1

# Draw every sizing of the corner set and the drawn points, and take each through signoff's drc and lvs,
# outside CI. Each sizing gets its own build folder under build/space and its own signoff folder.
SPACE_JOBS := 4

space-check: $(VENV)/.done
	$(PYTHON) -m pewit.space_check tests/cases/space_*.toml --out build/space --jobs $(SPACE_JOBS)

# Extract the built GDS with klayout-pex's 2.5D engine in RC mode, then name its nets after the schematic.
# klayout-pex needs Python 3.12 or newer, and the main venv is 3.11, so it gets a venv of its own from the
# system's Python 3.13. Its copy of the schematic carries the quad rows' four dummies, since klayout-pex
# counts the devices of each class against it. MIM capacitors stay kit devices (--blackbox). Its klayout
# module is pinned as well, since the committed tables must come out the same in CI.
KPEX_PYTHON ?= /usr/bin/python3.13
KPEX_VENV := .venv-kpex
KPEX_PACKAGE := klayout-pex==0.11.1 klayout==0.30.14
KPEX := build/kpex
KPEX_RUN := $(KPEX)/run/mixer__mixer
KPEX_NETLIST := $(KPEX)/mixer.spice
MAGIC_NETLIST := build/signoff/mixer/netlists/mixer.spice
EXTRACTION_TABLES := doc/extraction_tables.rst

$(KPEX_VENV)/.done:
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --upgrade pip
	$(KPEX_VENV)/bin/python -m pip install --quiet $(KPEX_PACKAGE)
	touch $@

$(KPEX_NETLIST): $(NETLIST) $(GDS) pewit/extraction.py $(KPEX_VENV)/.done
	rm -rf $(KPEX)/run
	mkdir -p $(KPEX)
	$(PYTHON) -m pewit.extraction schematic $(NETLIST) -o $(KPEX)/schematic.spice
	$(KPEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox true --threads 1 --gds $(GDS) \
		--schematic $(KPEX)/schematic.spice --out-dir $(KPEX)/run > $(KPEX)/kpex.txt 2>&1 \
		|| { tail -n 40 $(KPEX)/kpex.txt; exit 1; }
	$(PYTHON) -m pewit.extraction name --lvs $(KPEX_RUN)/mixer_extracted.cir \
		--rc $(KPEX_RUN)/mixer_k25d_pex_netlist.spice --schematic $(NETLIST) -o $@

kpex: $(KPEX_NETLIST)

# Compare klayout-pex's netlist with the Magic netlist that make signoff leaves, and fail when the tables
# of the extraction document no longer match the built layout
extraction-compare: $(KPEX_NETLIST)
	@test -f $(MAGIC_NETLIST) || { echo "extraction: $(MAGIC_NETLIST) is missing, run make signoff first"; exit 1; }
	$(PYTHON) -m pewit.extraction compare --magic $(MAGIC_NETLIST) --kpex $(KPEX_NETLIST) -o $(KPEX)/tables.rst
	@diff -u $(EXTRACTION_TABLES) $(KPEX)/tables.rst \
		|| { echo "extraction: $(EXTRACTION_TABLES) differs from $(KPEX)/tables.rst"; exit 1; }

clean:
	rm -rf build

include studies/studies.mk
