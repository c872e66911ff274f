* Hand-made row cut short before its .ends
.subckt ROW A Y VDD VSS
X0 Y A VSS__source VSS__body sg13_lv_nmos w=0.42u l=0.13u
X1 Y A VDD__source VDD__body sg13_lv_pmos w=0.64u l=0.13u
Rw0 VSS VSS__source 18
