# output functions in Verilog expression syntax, for the functional model
Y = "!A"

footprint = "inv"
