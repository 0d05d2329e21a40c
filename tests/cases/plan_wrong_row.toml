# case: MPA in the N row and MNA in the P row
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
n = ["MPA"]
p = ["MNA"]
pins = ["A", "Y"]
tracks = 6

# upper half
[[half]]
name = "b"
n = ["MNB"]
p = ["MPB"]
pins = ["B", "Z"]
tracks = 6
