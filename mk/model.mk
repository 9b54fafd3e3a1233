# the behavioural model's records outside CI: retention against temperature at both supplies,
# and the trim search over the trim span; each point takes its parameters from block runs
MODEL_RECORD_CORNERS := ff_0c,ff_20c,ff_40c,ff_60c,ff_hot
MODEL_RECORD_JOBS ?= 2

.PHONY: model-records
model-records: all
	@mkdir -p $(BUILD)/model_records
	signoff sim records/model.toml model_retention_record --corner $(MODEL_RECORD_CORNERS) --at vdd=1.62,1.98 \
	    --samples 0 -j $(MODEL_RECORD_JOBS) --out $(BUILD)/model_records/retention \
	    > $(BUILD)/model_records/retention.log 2>&1 || (tail -5 $(BUILD)/model_records/retention.log; exit 1)
	signoff sim records/model.toml model_trim_record --corner tt \
	    --samples 0 -j $(MODEL_RECORD_JOBS) --out $(BUILD)/model_records/trim_tt \
	    > $(BUILD)/model_records/trim_tt.log 2>&1 || (tail -5 $(BUILD)/model_records/trim_tt.log; exit 1)
	signoff sim records/model.toml model_trim_record --corner ff_hot --at vdd=1.62,1.98 \
	    --samples 0 -j $(MODEL_RECORD_JOBS) --out $(BUILD)/model_records/trim_ff \
	    > $(BUILD)/model_records/trim_ff.log 2>&1 || (tail -5 $(BUILD)/model_records/trim_ff.log; exit 1)
	$(PYTHON) -m clire_meas.model_records $(BUILD)/model_records/retention \
	    $(BUILD)/model_records/trim_tt $(BUILD)/model_records/trim_ff --output doc/model_records.rst
	grep -h "^model_" $(BUILD)/model_records/*.log
