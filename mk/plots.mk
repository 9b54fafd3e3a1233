# datasheet plots, outside CI; each macro run holds about 2 GB, so the runs go one at a time
PLOT_RUNS ?= $(BUILD)/plots
# a missed row still leaves a record worth plotting, so the run's verdict is printed and the
# plot script fails on its own when the record is missing or unreadable
PLOT_SIM = signoff sim signoff/clire.toml $(1) --corner $(2) --samples 0 --out $(PLOT_RUNS)/$(1) \
	> $(PLOT_RUNS)/$(1).log 2>&1 || echo "signoff sim $(1) exited non-zero, see $(PLOT_RUNS)/$(1).log"; \
	grep "^row" $(PLOT_RUNS)/$(1).log || true
# the mismatch histogram is drawn from a run that holds sampled reference and offset runs:
# build/mismatch after make mismatch, or build/signoff/clire after a whole signoff run
MISMATCH_RUN ?= $(BUILD)/mismatch
MISMATCH_SOURCE ?= make mismatch

.PHONY: plots plots-read plots-trim plots-array plots-retention plots-mismatch
plots:
	$(MAKE) plots-read
	$(MAKE) plots-trim
	$(MAKE) plots-array
	$(MAKE) plots-mismatch
	$(MAKE) plots-retention

plots-read: all
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	@mkdir -p $(PLOT_RUNS)
	$(call PLOT_SIM,read_access,ss_cold)
	$(PYTHON) scripts/plots.py read $(PLOT_RUNS)/read_access

plots-trim: all
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	@mkdir -p $(PLOT_RUNS)
	$(call PLOT_SIM,trim,tt)
	$(PYTHON) scripts/plots.py trim $(PLOT_RUNS)/trim

plots-array: all
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	$(PYTHON) scripts/plots.py array $(BUILD)/layout/clire_array.gds

plots-retention: all
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	@mkdir -p $(PLOT_RUNS)
	signoff sim signoff/clire.toml model --corner ff_hot --at vdd=1.62,1.98 --samples 0 --out $(PLOT_RUNS)/model \
	    > $(PLOT_RUNS)/model.log 2>&1 || echo "signoff sim model exited non-zero, see $(PLOT_RUNS)/model.log"; \
	    grep "^row" $(PLOT_RUNS)/model.log || true
	$(PYTHON) scripts/plots.py retention $(PLOT_RUNS)/model

plots-mismatch:
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	$(PYTHON) scripts/plots.py mismatch $(MISMATCH_RUN) --source "$(MISMATCH_SOURCE)"
