* Hand-made netlist that defines ROW twice
.subckt ROW A Y VDD VSS
Cw0 VDD VSS 1e-16
.ends ROW
.subckt ROW A Y VDD VSS
Cw0 VDD VSS 1e-16
.ends ROW
