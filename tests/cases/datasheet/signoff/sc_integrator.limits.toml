kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27

[[spec]]
name = "dc_gain"
figure = "ota_ac.dc_gain_db"
cell = "fc_ota"
min = 55
unit = "dB"
about = "main OTA DC gain"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "offset_sigma"
figure = "ota_offset.offset_mv"
cell = "fc_ota"
samples = 30
statistic = "sigma"
stretch = true
unit = "mV"
about = "input offset, sigma of 30 samples"

[[spec]]
name = "output_common_mode_mismatch"
figure = "ota_offset.output_cm_mv"
cell = "fc_ota"
samples = 30
statistic = "3sigma"
max = 15
unit = "mV"
about = "output common mode, mean plus three sigma"

[[spec]]
name = "aux_loop_gain"
figure = "aux_dc.loop_gain_min"
cell = "aux_ota"
min = 20
about = "least loop gain over the input range"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "settling_error"
figure = "integrator_step.settling_error_pct"
cell = "sc_integrator"
max = 1
unit = "%"
about = "step error 10 ns after t0"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "input_capacitance"
figure = "integrator_step.input_capacitance_ff"
cell = "sc_integrator"
stretch = true
unit = "fF"
about = "input capacitance"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "area"
figure = "sc_integrator.area_um2"
max = 30000
unit = "um2"
about = "layout bounding box"
