# The sizes of designs/fold_slice.toml at the change that made the layout generator check
# its own limits. tests/test_limits.py moves one size at a time to each limit from here.

kit = "sky130A"
cell = "fold_slice"

[supply]
vdd = 1.5

[range]
reflo = 0.69
width = 0.8
segments = 32
extension = 8

[folders]
a = [0, 8, 16, 24]
b = [1, 9, 17, 25]
dummy_offset = -8

[unit_resistor]
model = "sky130_fd_pr__res_high_po_0p69"
w = 0.69
l = 4.58

[load]
units = 13

[interpolator]
units = 15

[pair]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 49.8
l = 0.97
nf = 10

[tail]
model = "sky130_fd_pr__nfet_01v8"
w = 19.92
l = 6.54
nf = 4

[bleed]
model = "sky130_fd_pr__pfet_01v8"
w = 46.2
l = 3.88
nf = 4

[bias]
ibias = 2.0000e-06
units = 37

[bias.nsink]
model = "sky130_fd_pr__nfet_01v8"
w = 4.98
l = 6.54
nf = 1

[bias.pref]
model = "sky130_fd_pr__pfet_01v8"
w = 11.55
l = 3.88
nf = 1

[bias.amp_in]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10
l = 1
nf = 1

[bias.amp_load]
model = "sky130_fd_pr__pfet_01v8"
w = 10
l = 0.6
nf = 1

[bias.amp_tail]
model = "sky130_fd_pr__nfet_01v8"
w = 2
l = 2
nf = 1

[bias.amp_ref]
model = "sky130_fd_pr__nfet_01v8"
w = 4
l = 2
nf = 1
