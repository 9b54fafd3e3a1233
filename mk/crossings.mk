# each block's shortest bench once at the crossings of the specification's ranges,
# outside CI; the logs are read into doc/crossings.rst
CROSSINGS := ss_hot,ff_cold,sf_high,fs_high,ff_passives_high,ss_passives_low
CROSSING_JOBS ?= 3

.PHONY: crossings
crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	for bench in offset refgen lines cell reference; do \
	    signoff sim crossings/clire.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	        --out $(BUILD)/crossings/$$bench > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
	    grep "^$$bench " $(BUILD)/crossings/$$bench.log; \
	done; \
	signoff sim crossings/clire_array.toml array --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	    --out $(BUILD)/crossings/array > $(BUILD)/crossings/array.log 2>&1 || status=1; \
	grep "^array " $(BUILD)/crossings/array.log; \
	exit $$status
