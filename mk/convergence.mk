# the trim bench at tt and ff_hot under other integration settings, outside CI; the figures are
# compared in the design failures. The bench itself runs at a relative tolerance of 1e-4 without
# device bypass, and each variant below replaces the bench's own option line and step ceiling.
CONVERGENCE_CORNERS := tt,ff_hot
CONVERGENCE_JOBS ?= 6
CONVERGENCE_BENCHES := trim_former trim_no_bypass trim_fine_trap trim_fine_gear trim_tight_bypass trim_tight_gear \
    trim_tighter trim_reltol2 trim_reltol2_bypass trim_tight_xtrtol3 trim_tight_xtrtol2
CONVERGENCE_DECKS := $(CONVERGENCE_BENCHES:%=$(BUILD)/convergence/%.sp)

# the former setting, with device bypass at the default relative tolerance
CONVERGENCE_former := .option bypass=1 reltol=1e-3\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_no_bypass := .option bypass=0 reltol=1e-3\n.tran 100p {stimulus_end} 0 1n
# plain trapezoidal rings on the supply branch at the first write at tt and stops (timestep too
# small), with the damping factor xmu at 0.49 as at its default of 0.5
CONVERGENCE_fine_trap := .option bypass=0 reltol=1e-3\n.tran 10p {stimulus_end} 0 10p
CONVERGENCE_fine_gear := .option bypass=0 reltol=1e-3 method=gear\n.tran 10p {stimulus_end} 0 10p
CONVERGENCE_tight_bypass := .option bypass=1 reltol=1e-4\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_tight_gear := .option bypass=0 reltol=1e-4 method=gear\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_tighter := .option bypass=0 reltol=1e-5\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_reltol2 := .option bypass=0 reltol=2e-4\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_reltol2_bypass := .option bypass=1 reltol=2e-4\n.tran 100p {stimulus_end} 0 1n
CONVERGENCE_tight_xtrtol3 := .option bypass=1 reltol=1e-4\n.tran 100p {stimulus_end} 0 1n
XTRTOL_tight_xtrtol3 := 3
CONVERGENCE_tight_xtrtol2 := .option bypass=0 reltol=1e-4\n.tran 100p {stimulus_end} 0 1n
XTRTOL_tight_xtrtol2 := 2

# the decks keep the bench's other lines, with their includes taken from benches/
$(BUILD)/convergence/trim_%.sp: benches/trim.sp mk/convergence.mk
	@mkdir -p $(@D)
	sed -e 's|^\.include slice.inc|.include ../../benches/slice.inc|' -e 's|^\.include \.\./build/|.include ../|' \
	    -e '/^\.option /d' -e 's|^\.tran .*|$(CONVERGENCE_$*)|' -e 's|^set xtrtol=1$$|set xtrtol=$(or $(XTRTOL_$*),1)|' $< > $@
	@grep -q "benches/slice.inc" $@ && test "$$(grep -c '^\.option ' $@)" = 1

# the reference bench once at tt at the trim bench's tolerance, against its own setting in CI
$(BUILD)/convergence/reference_tight.sp: benches/reference.sp mk/convergence.mk
	@mkdir -p $(@D)
	sed -e 's|^\.include slice.inc|.include ../../benches/slice.inc|' -e 's|^\.include \.\./build/|.include ../|' \
	    -e 's|^\.tran .*|.option bypass=0 reltol=1e-4\n.tran 100p {stimulus_end} 0 1n|' $< > $@
	@grep -q "benches/slice.inc" $@ && grep -q "^\.option bypass=0 reltol=1e-4" $@

.PHONY: convergence
convergence: all $(CONVERGENCE_DECKS) $(BUILD)/convergence/reference_tight.sp
	signoff sim records/convergence.toml $(CONVERGENCE_BENCHES) --corner $(CONVERGENCE_CORNERS) \
	    --samples 0 -j $(CONVERGENCE_JOBS) --out $(BUILD)/convergence/runs > $(BUILD)/convergence/runs.log 2>&1 \
	    || (tail -5 $(BUILD)/convergence/runs.log; exit 1)
	signoff sim records/convergence.toml reference_tight --corner tt --samples 0 --out $(BUILD)/convergence/reference \
	    > $(BUILD)/convergence/reference.log 2>&1 || (tail -5 $(BUILD)/convergence/reference.log; exit 1)
	grep -h "^trim_\|^reference_tight" $(BUILD)/convergence/runs.log $(BUILD)/convergence/reference.log
