# case: a track budget of 7, one more than the template's tracks
cell = "qugdi_case_inv2"

# widths in um
[width]
MNA = 0.74
MPA = 1.16
MNB = 0.74
MPB = 1.16

# lower half
[[half]]
name = "a"
n = ["MNA"]
p = ["MPA"]
pins = ["A", "Y"]
tracks = 7

# upper half
[[half]]
name = "b"
n = ["MNB"]
p = ["MPB"]
pins = ["B", "Z"]
tracks = 6
