* Hand-made row with wire resistance: each body 2999 ohm or 9.99 ohm from its rail, just within the bounds
.subckt ROW A Y VDD VSS
X0 Y A VSS__source VSS__body sg13_lv_nmos w=0.42u l=0.13u
X1 Y A VDD__source
+ VDD__body sg13_lv_pmos w=0.64u l=0.13u
Rw0 VSS VSS__source 18
Rw1 VSS VSS__body 2999
Rw2 VDD VDD__source 9
Rw3 VDD VDD__body 9.99
Cw0 VDD VSS 1e-16
.ends ROW
