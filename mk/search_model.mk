# Monte Carlo of the start-up search in Icarus, outside CI; the record is doc/search_model.rst and doc/search
SEARCH_SAMPLES ?= 1000
SEARCH_JOBS ?= 2
SEARCH_TRANSISTOR ?= $(firstword $(wildcard doc/search/transistor_samples.csv) doc/search/mismatch_inferred.csv)

.PHONY: search-model
search-model: doc/search/mismatch_inferred.csv
	$(PYTHON) -m clire_meas.search_model run --samples $(SEARCH_SAMPLES) --jobs $(SEARCH_JOBS) \
	    --transistor $(SEARCH_TRANSISTOR) --work $(BUILD)/search_model \
	    --record doc/search_model.rst --csv doc/search/search_model.csv
	# the same draws on the terms measured at the reference bench's own tolerance, against its 30 samples
	$(PYTHON) -m clire_meas.search_model run --samples $(SEARCH_SAMPLES) --jobs $(SEARCH_JOBS) \
	    --terms records/search_terms_bench.toml --transistor $(SEARCH_TRANSISTOR) --work $(BUILD)/search_model_bench \
	    --record doc/search_model_bench.rst --csv doc/search/search_model_bench.csv

# the mismatch record prints no searched code, so the code distance is inferred from its clusters
doc/search/mismatch_inferred.csv: doc/mismatch/reference.csv records/search_terms.toml clire_meas/search_model.py
	@mkdir -p $(@D)
	$(PYTHON) -m clire_meas.search_model infer $< --corner tt --out $@

# per-sample records of the search from the reference bench's 30 sign-off samples, outside CI; signoff
# sim exits 1 on a missed row as well as on a failed run, so the records are read either way and
# search_records.py fails on a run without them
SEARCH_RECORD_NOTE := written by scripts/search_records.py from signoff sim signoff/clire.toml reference --corner tt \
    --samples 30 (schematic slice at the reference bench's own tolerance); best_code is estimated from the reset-code \
    read and the converged trim step of 7.48 mV at tt

.PHONY: search-records
search-records: all
	signoff sim signoff/clire.toml reference --corner tt --samples 30 -j $(SEARCH_JOBS) --out $(BUILD)/search_records \
	    > $(BUILD)/search_records.log 2>&1 || tail -3 $(BUILD)/search_records.log
	$(PYTHON) scripts/search_records.py $(BUILD)/search_records --bench reference --step-mv 7.48 --samples-only \
	    --output doc/search/transistor_samples.csv --note "$(SEARCH_RECORD_NOTE)"
