# the trim bench at tt and ff_hot against tighter integration, outside CI: without device bypass,
# then also with a 10 ps step ceiling, trapezoidal (slightly damped) and Gear; the figures go into the design failures
CONVERGENCE_CORNERS := tt,ff_hot
CONVERGENCE_JOBS ?= 6
CONVERGENCE_BENCHES := trim_no_bypass trim_fine_trap trim_fine_gear trim_tight trim_tight_gear trim_tighter \
    trim_tight_bypass
CONVERGENCE_DECKS := $(CONVERGENCE_BENCHES:%=$(BUILD)/convergence/%.sp)

# the decks keep the bench's own lines, with their includes taken from benches/ and the options after them
$(BUILD)/convergence/trim_%.sp: benches/trim.sp mk/convergence.mk
	@mkdir -p $(@D)
	sed -e 's|^\.include slice.inc|.include ../../benches/slice.inc|' -e 's|^\.include \.\./build/|.include ../|' \
	    -e 's|^\.tran .*|$(CONVERGENCE_$*)|' $< > $@
	@grep -q "benches/slice.inc" $@ && grep -q "^.option .*reltol\|^.option bypass=0" $@

CONVERGENCE_no_bypass := .option bypass=0\n.tran 100p {stimulus_end} 0 1n
# plain trapezoidal rings on the supply branch at the first write and stops (timestep too small), so its
# damping factor is set just below the default 0.5
CONVERGENCE_fine_trap := .option bypass=0 xmu=0.49\n.tran 10p {stimulus_end} 0 10p
CONVERGENCE_fine_gear := .option bypass=0 method=gear\n.tran 10p {stimulus_end} 0 10p
# a relative tolerance of 1e-3 lets a node near vdd err by about 2 mV, the size of the effects measured
CONVERGENCE_tight := .option bypass=0 reltol=1e-4\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_tight_gear := .option bypass=0 reltol=1e-4 method=gear\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_tight_bypass := .option reltol=1e-4\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_tighter := .option bypass=0 reltol=1e-5\n.tran 100p {stimulus_end} 0 1n

.PHONY: convergence
convergence: all $(CONVERGENCE_DECKS)
	signoff sim records/convergence.toml $(CONVERGENCE_BENCHES) --corner $(CONVERGENCE_CORNERS) \
	    --samples 0 -j $(CONVERGENCE_JOBS) --out $(BUILD)/convergence/runs > $(BUILD)/convergence/runs.log 2>&1 \
	    || (tail -5 $(BUILD)/convergence/runs.log; exit 1)
	grep "^trim_" $(BUILD)/convergence/runs.log
