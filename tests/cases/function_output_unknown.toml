# case: a function for W, which is no output
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "~B"
W = "A"
