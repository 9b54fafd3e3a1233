# the trim bench at tt and ff_hot against tighter integration, outside CI: without device bypass,
# then also with a 10 ps step ceiling, trapezoidal and Gear; the figures go into the design failures
CONVERGENCE_CORNERS := tt,ff_hot
CONVERGENCE_JOBS ?= 6
CONVERGENCE_DECKS := $(BUILD)/convergence/trim_no_bypass.sp $(BUILD)/convergence/trim_fine_trap.sp \
    $(BUILD)/convergence/trim_fine_gear.sp

# the decks keep the bench's own lines, with their includes taken from benches/ and the options after them
$(BUILD)/convergence/trim_%.sp: benches/trim.sp mk/convergence.mk
	@mkdir -p $(@D)
	sed -e 's|^\.include slice.inc|.include ../../benches/slice.inc|' -e 's|^\.include \.\./build/|.include ../|' \
	    -e 's|^\.tran .*|$(CONVERGENCE_$*)|' $< > $@
	@grep -q "benches/slice.inc" $@ && grep -q "^.option bypass=0" $@

CONVERGENCE_no_bypass := .option bypass=0\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_fine_trap := .option bypass=0\n.tran 10p {stimulus_end} 0 10p
CONVERGENCE_fine_gear := .option bypass=0 method=gear\n.tran 10p {stimulus_end} 0 10p

.PHONY: convergence
convergence: all $(CONVERGENCE_DECKS)
	signoff sim records/convergence.toml trim_no_bypass trim_fine_trap trim_fine_gear --corner $(CONVERGENCE_CORNERS) \
	    --samples 0 -j $(CONVERGENCE_JOBS) --out $(BUILD)/convergence/runs > $(BUILD)/convergence/runs.log 2>&1 \
	    || (tail -5 $(BUILD)/convergence/runs.log; exit 1)
	grep "^trim_" $(BUILD)/convergence/runs.log
