* RC test cell: 10 kOhm into 10 fF, the hand-check circuit of the characteriser tests
.subckt RC A Y VDD VSS
R1 A Y 10k
C1 Y VSS 10f
.ends RC
