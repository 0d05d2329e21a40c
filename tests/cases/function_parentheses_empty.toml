# case: empty parentheses
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "B & ()"
