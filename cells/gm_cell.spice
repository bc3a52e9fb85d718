* gm_cell, written by laura/netlist.tcl from designs/gm_cell.sizes
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
XCL1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
XCL2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
XCORE INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS gm_core
.ends gm_cell
