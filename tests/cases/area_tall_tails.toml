# fold_slice with tail fingers taller than the pair fingers, and a bleed row
# narrower than the NMOS rows; layout/limits.py refuses it now, and its record in
# area_tall_tails.json is of the layout drawn before

kit = "sky130A"
cell = "fold_slice"

[supply]
vdd = 1.5                 # V

[range]
reflo = 0.62              # V, bottom of the converter range at slice_pos 0
width = 0.8               # V
segments = 32             # ladder segments between REFLO and REFHI
extension = 8             # segments below REFLO, down to REFBOT

[folders]
a = [0, 8, 16, 24]        # taps of folder A
b = [1, 9, 17, 25]        # taps of folder B
dummy_offset = -8         # the bottom dummy sits one fold below the first pair

# Every resistor is a series string of this one unit
[unit_resistor]
model = "sky130_fd_pr__res_high_po_0p69"
w = 0.69                  # um, fixed by the model
l = 4.2                   # um, about 2.5 kOhm with its heads

[load]
units = 12                # R_L about 30 kOhm

[interpolator]
units = 24                # R_int = 2 R_L

[pair]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 100.0                 # um, total over the fingers
l = 2.0
nf = 20

[tail]
model = "sky130_fd_pr__nfet_01v8"
w = 56.0
l = 8.0
nf = 7

[bleed]
model = "sky130_fd_pr__pfet_01v8"
w = 40.0
l = 2.0
nf = 10

[bias]
ibias = 2.0e-6            # A, into the IBIAS pin
units = 40

[bias.nsink]
model = "sky130_fd_pr__nfet_01v8"
w = 4.0
l = 4.0
nf = 1

[bias.pref]
model = "sky130_fd_pr__pfet_01v8"
w = 8.0
l = 4.0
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

