kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 105

[[spec]]
name = "gain"
figure = "ota_dc.gain_min_db"
cell = "ota"
min = 72
unit = "dB"
about = "least local gain"

[[spec]]
name = "settle"
figure = "mdac_settle.settle_ns"
max = 100
unit = "ns"
about = "residue settling"

[[spec]]
name = "error"
figure = "adc_dc.error_lsb"
max = 2
unit = "LSB"
at = {vin = [-0.2, 0.2]}
about = "DC error"

[[spec]]
name = "dnl"
figure = "model.peak_dnl_lsb"
max = 0.5
unit = "LSB"
about = "peak DNL after trim"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 60
unit = "dB"
stretch = true
about = "SNDR on the model"
