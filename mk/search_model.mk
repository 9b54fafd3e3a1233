# Monte Carlo of the start-up search in Icarus, outside CI; the record is doc/search_model.rst and doc/search
SEARCH_SAMPLES ?= 1000
SEARCH_JOBS ?= 2
SEARCH_TRANSISTOR ?= $(firstword $(wildcard doc/search/transistor_samples.csv) doc/search/mismatch_inferred.csv)

.PHONY: search-model
search-model: doc/search/mismatch_inferred.csv
	$(PYTHON) -m clire_meas.search_model run --samples $(SEARCH_SAMPLES) --jobs $(SEARCH_JOBS) \
	    --transistor $(SEARCH_TRANSISTOR) --work $(BUILD)/search_model \
	    --record doc/search_model.rst --csv doc/search/search_model.csv

# the mismatch record prints no searched code, so the code distance is inferred from its clusters
doc/search/mismatch_inferred.csv: doc/mismatch/reference.csv records/search_terms.toml clire_meas/search_model.py
	@mkdir -p $(@D)
	$(PYTHON) -m clire_meas.search_model infer $< --corner tt --out $@
