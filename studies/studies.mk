# Study targets

.PHONY: leakage-parts

# Find which device groups and which layout parasitics cause the LO leakage of the first sizing, outside CI.
# It reads that sizing's netlists from build/study/landed and writes under build/study/parts. The LO leakage
# study says how to build them, under Repeating the runs. signoff sim also wants the committed netlist,
# since the leakage deck includes it, even though the study's configuration points at the copies.
leakage-parts: $(VENV)/.done $(NETLIST)
	$(PYTHON) studies/leakage_parts.py
