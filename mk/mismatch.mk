# 200 fixed-seed mismatch samples of the reference and offset benches, outside CI;
# the figures are recorded in doc/mismatch and the datasheet's histogram in doc/plots
MISMATCH_SAMPLES ?= 200
MISMATCH_JOBS ?= 8

.PHONY: mismatch
mismatch: all
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	# signoff sim exits 1 on a missed row as well as on a failed run, so the record is read
	# either way and mismatch.py fails on any sample that lacks a figure
	signoff sim signoff/clire.toml reference offset --corner tt --samples $(MISMATCH_SAMPLES) \
	    -j $(MISMATCH_JOBS) --out $(BUILD)/mismatch > $(BUILD)/mismatch.log 2>&1 || tail -5 $(BUILD)/mismatch.log
	$(PYTHON) scripts/mismatch.py $(BUILD)/mismatch --record doc/mismatch
	$(PYTHON) scripts/plots.py mismatch $(BUILD)/mismatch --source "make mismatch"
	grep "^row" $(BUILD)/mismatch.log
