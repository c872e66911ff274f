* a subcircuit whose port list wraps onto a continuation line
.subckt WRAPPED A B
+ Y VDD VSS
R1 A Y 1k
.ends WRAPPED
