* a netlist without the cell's subcircuit
.subckt OTHER A Y VDD VSS
R1 A Y 1k
.ends OTHER
