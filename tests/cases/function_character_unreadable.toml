# case: a $ between names
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "A $ B"
