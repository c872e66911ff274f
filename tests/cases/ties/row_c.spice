* Hand-made row without wire resistance: the bodies are the rails themselves
.subckt ROW A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
Cw0 VDD VSS 1e-16
.ends ROW
