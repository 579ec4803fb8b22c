# CAPACITOR ARRAY LAYOUT
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/mdac_array.gds: layout/mdac_array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	ARRAY_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/mdac_array.log 2>&1 </dev/null
	@! grep -q '^Error' $(@D)/mdac_array.log || { grep '^Error' $(@D)/mdac_array.log; exit 1; }
	@test -s $@
