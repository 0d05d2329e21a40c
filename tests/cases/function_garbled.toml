# case: two operators in a row
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "B ^ (A ^ ^ B"
