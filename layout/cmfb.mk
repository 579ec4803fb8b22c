# CMFB LAYOUT
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/cmfb.gds: layout/cmfb.tcl
	@mkdir -p $(@D)
	@rm -f $@
	CMFB_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/cmfb.log 2>&1 </dev/null
	@test -s $@
