kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.5
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "error_a1"
figure = "crossing.zc_a1_mv"
min = -1.0
max = 1.0
unit = "mV"
about = "systematic zero-crossing error, output A, fold 1"
at = {slice_pos = [0, 6]}

[[spec]]
name = "error_a2"
figure = "crossing.zc_a2_mv"
min = -1.0
max = 1.0
unit = "mV"
about = "systematic zero-crossing error, output A, fold 2"
at = {slice_pos = [0, 6]}

[[spec]]
name = "sigma_a1"
figure = "crossing.zc_a1_mv"
max = 1.2
unit = "mV"
about = "zero-crossing offset sigma over 40 fixed-seed mismatch samples, output A, fold 1"
samples = 40
statistic = "sigma"
corners = ["tt", "ss_hot"]
at = {slice_pos = [0, 6]}

[[spec]]
name = "slope_a1"
figure = "crossing.slope_a1"
min = 3.0
unit = "V/V"
about = "magnitude of the differential slope at the crossing, output A, fold 1"
at = {slice_pos = [0, 6]}

[[spec]]
name = "bandwidth_a1"
figure = "bandwidth.bw_a1_mhz"
min = 30.0
unit = "MHz"
about = "-3 dB bandwidth at the crossing bias with 50 fF on each output pin, output A, fold 1"
at = {slice_pos = [0, 6]}

[[spec]]
name = "area"
figure = "fold_slice.area_um2"
max = 15000.0
unit = "um2"
about = "bounding box of the laid-out slice"

[[spec]]
name = "converter_inl"
figure = "converter.inl_lsb"
max = 0.5
unit = "LSB"
about = "largest INL magnitude of a behavioural 6-bit converter built from the extracted crossings"
stretch = true
