* wiring case: A has 1 fF + 2 fF, B has 0.5 fF; the transistor line and the VDD to VSS capacitor do not count
.subckt TWO A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
Cw0 A VDD 1e-15
Cw1 A Y 2f
Cw2 B VSS 0.5f
Cw3 VDD VSS 9e-15
.ends TWO
.subckt BROKEN A Y VDD VSS
Cw0 A VDD lots
.ends BROKEN
