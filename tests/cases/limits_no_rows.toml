# Limits with corners and no [[spec]] block, a fixed input of the spec tests
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
