# Coil geometries for the partial-inductance sum, in um; the first two are the design coils
# of designs/qvco.json, the others span the sizer's range (the pairs named pass5, pass6 and pass7 are the designs of those
# sizing passes, the two named 3d26b41 the design of that commit, tank_w8 and couple_w6 the first cut before
# the sizing equations, the next two the first cut of the model before its resistance and capacitance were
# reworked).

[[coil]]
name = "tank"
w = 9.0
s = 2.1
d = 250.0
nr_r = 2

[[coil]]
name = "couple"
w = 6.0
s = 2.1
d = 170.0
nr_r = 2

[[coil]]
name = "tank_pass7"
w = 8.0
s = 2.1
d = 250.0
nr_r = 2

[[coil]]
name = "couple_pass7"
w = 6.0
s = 2.1
d = 174.0
nr_r = 2

[[coil]]
name = "tank_pass6"
w = 10.0
s = 2.1
d = 243.5
nr_r = 2

[[coil]]
name = "couple_pass6"
w = 4.0
s = 2.1
d = 170.0
nr_r = 2

[[coil]]
name = "tank_pass5"
w = 9.0
s = 2.1
d = 250.0
nr_r = 2

[[coil]]
name = "couple_pass5"
w = 12.0
s = 2.1
d = 276.5
nr_r = 2

[[coil]]
name = "tank_3d26b41"
w = 6.0
s = 2.1
d = 317.5
nr_r = 2

[[coil]]
name = "couple_3d26b41"
w = 4.0
s = 2.1
d = 218.5
nr_r = 2

[[coil]]
name = "tank_w8"
w = 8.0
s = 2.1
d = 165.7
nr_r = 2

[[coil]]
name = "couple_w6"
w = 6.0
s = 2.1
d = 117.0
nr_r = 2

[[coil]]
name = "tank_w12"
w = 12.0
s = 2.1
d = 173.2
nr_r = 2

[[coil]]
name = "couple_w8"
w = 8.0
s = 2.1
d = 123.8
nr_r = 2

[[coil]]
name = "small"
w = 6.0
s = 2.1
d = 60.0
nr_r = 2

[[coil]]
name = "narrow"
w = 6.0
s = 2.1
d = 70.0
nr_r = 2

[[coil]]
name = "medium"
w = 10.0
s = 2.1
d = 150.0
nr_r = 2

[[coil]]
name = "large"
w = 14.0
s = 2.1
d = 240.0
nr_r = 2

[[coil]]
name = "wide_gap"
w = 8.0
s = 3.0
d = 200.0
nr_r = 2
