# Amplifier layout: Magic draws it in batch from layout/ota.tcl
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: ota-layout

ota-layout: build/layout/ota.gds

build/layout/ota.gds build/layout/ota.mag &: layout/ota.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/layout/ota.log 2>&1 || { tail -20 build/layout/ota.log; exit 1; }
	@! grep -q '^Error' build/layout/ota.log || { grep '^Error' build/layout/ota.log; exit 1; }
	@test -s build/layout/ota.gds
