* Hand-made row whose NMOS has lost its body node
.subckt ROW A Y VDD VSS
X0 Y A VSS__source sg13_lv_nmos w=0.42u l=0.13u
X1 Y A VDD__source VDD__body sg13_lv_pmos w=0.64u l=0.13u
Rw0 VSS VSS__source 18
Rw2 VDD VDD__source 9
Rw3 VDD VDD__body 5
.ends ROW
