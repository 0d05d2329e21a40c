# case: two names in a row
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "A B"
