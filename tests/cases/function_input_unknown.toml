# case: C is not an input
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "~C"
