# case: 101 nested parentheses, one past the limit
# output functions in Verilog expression syntax, for the functional model
Y = "!A"
Z = "(((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((((B)))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))))"
