PYTHON ?= python3
XSCHEM ?= xschem
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists array check clean
all: netlists array

netlists: $(NETLISTS)

# xschem needs a user folder, and a quiet undo mode when many start at once
$(BUILD)/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc -o $(BUILD)/xschem $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || (cat $(BUILD)/xschem/$*.log; exit 1)

# the array netlist is typed by its script and committed beside it
array: spice/clire_array.spice $(BUILD)/spice/clire_array_slice.spice $(BUILD)/spice/clire_slice.spice
spice/clire_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

# the sampled reference bench runs a slice: rows 0 and 1 for the search and
# row 5 for the read, the other rows standing in by their idle devices, and
# every port net carrying the wiring extracted from the drawn array
SLICE_ROWS := 0,1,5
$(BUILD)/spice/clire_array_slice.spice: scripts/gen_array.py $(BUILD)/layout/clire_array_ext.spice
	@mkdir -p $(@D)
	$(PYTHON) scripts/gen_array.py --rows $(SLICE_ROWS) --wires $(BUILD)/layout/clire_array_ext.spice $@
$(BUILD)/spice/clire_slice.spice: spice/clire.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt clire /.subckt clire_slice /' -e "s/ clire_array$$/ clire_array_slice/" -e "s/^\.ends clire$$/.ends clire_slice/" $< > $@
	@grep -q clire_array_slice $@

-include mk/*.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

STIMULI := pattern retention read_access reference trim power
all: $(STIMULI:%=$(BUILD)/stim/%.spice)

$(BUILD)/stim/%.spice: clire_meas/stimulus.py rtl/clire_ctrl.sv
	@mkdir -p $(@D)
	$(PYTHON) -m clire_meas.stimulus $* > $@
