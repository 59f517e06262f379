# design/gmc_lpf.toml without its fc_hz, which benches/run must refuse
kit = "sky130A"
cell = "gmc_lpf"
ota = "gmc_ota"
limits = "signoff/gmc_lpf.limits.toml"
models = "build/models"

q = 0.707

# Each limit is divided by its margin before the sizer holds a design to it.
[margins]
noise = 1.3
offset = 1.3
supply_current = 1.2
mirror_pole = 50          # lowest mirror pole over fc, at every corner
fc_mismatch_pct = 5.0     # 3 sigma of fc from tail and bias-diode mismatch, which sizes the tails
fc_spread = 1.2           # the fc row's window over 3 sigma of fc from the mismatch of every device
q_error_pct = 2.0         # realised Q against the request, after rounding the units

# One MIM unit and its place in Magic's array (sky130::sky130_fd_pr__cap_mim_m3_1
# with nx and ny). An array is box + (n - 1) pitch on each axis.
[capacitor]
model = "cap_mim_m3_1"
w = 20.0
l = 20.0
box_x_um = 21.86
box_y_um = 20.40
pitch_x_um = 23.06
pitch_y_um = 22.00
# Magic's extraction adds this to each unit beside the MIM device (the met4 top plate
# over the met3 plate, and its fringe), measured on a 3 x 3 array by the command below
extracted_added_f = 3.87e-14
extracted_by = "cowgm unitcap design/gmc_lpf.toml"

# Allowances until the layout is drawn: wiring on n1 and on vout, and the row of
# two OTAs and the bias diode along one edge of the array
[allowance]
wiring_f = 10e-15
row_width_um = 140.0
row_height_um = 30.0

# The five crossings of signoff/gmc_lpf.toml, where every row must hold as well. The
# systematic offset peaks at ff, 85 C, 1.98 V.
[[corner]]
name = "ss_cold"
process = "ss"
temp = -40
vdd = 1.62
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_1v62"
process = "ff"
temp = 85
vdd = 1.62
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_rc_low"
process = "ss"
temp = 85
vdd = 1.62
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_rc_high"
process = "ff"
temp = -40
vdd = 1.98
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
temp = 85
vdd = 1.98
