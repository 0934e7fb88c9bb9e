# Study targets

.PHONY: leakage-parts

# Find which device groups and which layout parasitics cause the LO leakage of the first sizing, outside CI.
# It reads that sizing's netlists from build/study/landed and writes under build/study/parts. The LO leakage
# study says how to build them, under Repeating the runs. signoff sim also wants the committed netlist,
# since the leakage deck includes it, even though the study's configuration points at the copies.
leakage-parts: $(VENV)/.done $(NETLIST)
	$(PYTHON) studies/leakage_parts.py

.PHONY: area-margin

# Plot the area against the worst margin of make optimise and make optimise-random, and print the least
# areas that the README compares. matplotlib is installed for this study only.
area-margin: $(VENV)/.done
	$(PYTHON) -m pip install --quiet -e ".[study]"
	$(PYTHON) studies/area_margin.py

.PHONY: extraction-benches

# Run the benches on any extracted netlist of the mixer with the evaluator's decks, outside CI, to set two
# extractions side by side. By default it runs Magic's netlist from make signoff. For the one that make kpex
# names, run make extraction-benches EXTRACTED=build/kpex/mixer.spice LABEL=kpex, and add corners, benches
# and seeds as in BENCH_ARGS="--bench leakage --seeds 1-40". The figures land in
# build/studies/extraction_benches/LABEL/values.csv.
EXTRACTED ?= build/signoff/mixer/netlists/mixer.spice
LABEL ?= magic
BENCH_ARGS ?=
extraction-benches: $(VENV)/.done
	$(PYTHON) studies/extraction_benches.py $(EXTRACTED) $(LABEL) $(BENCH_ARGS)
