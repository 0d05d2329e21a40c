# case: a '(' never closed
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "(A & B"
