* Hand-made row with an NMOS only
.subckt ROW A Y VDD VSS
X0 Y A VSS__source VSS__body sg13_lv_nmos w=0.42u l=0.13u
Rw0 VSS VSS__source 18
Rw1 VSS VSS__body 3001
.ends ROW
