# case: the halves as an inline array, not [[half]] tables
cell = "qugdi_case_inv2"
half = [
    { name = "a", n = ["MNA"], p = ["MPA"], pins = ["A", "Y"], tracks = 6 },
    { name = "b", n = ["MNB"], p = ["MPB"], pins = ["B", "Z"], tracks = 6 },
]

# widths in um
[width]
MNA = 0.74
MPA = 1.16
MNB = 0.74
MPB = 1.16
