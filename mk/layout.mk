MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
all: layout
layout: $(BUILD)/layout/clire_array.gds

# magic waits at its prompt after a script error, so it reads an empty input and the result is tested
$(BUILD)/layout/clire_array.gds: layout/clire_array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/clire_array.log 2>&1
	@test -s $@ || (cat $(BUILD)/layout/clire_array.log; exit 1)

# The slices of the reference and cell benches are never drawn, so they carry the wiring of the
# drawn array's port nets: Magic extracts the array's capacitance for scripts/gen_array.py.
# This is a load for a bench, not a check; the sign-off extraction is signoff's own.
$(BUILD)/layout/clire_array_ext.spice: $(BUILD)/layout/clire_array.gds layout/extract_wiring.tcl
	@rm -f $@
	cd $(BUILD)/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract_wiring.tcl </dev/null >clire_array_ext.log 2>&1
	@grep -q '^C' $@ || (cat $(BUILD)/layout/clire_array_ext.log; exit 1)
