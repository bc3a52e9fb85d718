# Limits with a [[spec]] block that has no name, a fixed input of the spec tests
kind = "analog"

[[spec]]
name = "gm_center"
min = 60
max = 90
unit = "uA/V"

[[spec]]
min = 0.5
unit = "Vpp"
