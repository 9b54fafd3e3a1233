# slice of the retention bench with writes: rows 4 and 5, a few data columns and the replicas
all: $(BUILD)/spice/clire_array_writes.spice
$(BUILD)/spice/clire_array_writes.spice: scripts/gen_writes_slice.py scripts/gen_array.py $(BUILD)/layout/clire_array_ext.spice
	@mkdir -p $(@D)
	$(PYTHON) scripts/gen_writes_slice.py --wires $(BUILD)/layout/clire_array_ext.spice $@
