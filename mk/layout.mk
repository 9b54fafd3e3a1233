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
