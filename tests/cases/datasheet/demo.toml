include = "tests/cases/datasheet/demo.limits.toml"

[library]
cells = ["bias", "ota", "cmfb", "mdac_array", "comp", "subadc_front", "clkgen"]
schematic = "build/xschem/{cell}.spice"
