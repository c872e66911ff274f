* LEAKY test cell: Y follows A through 1 kOhm, and 1 GOhm joins the supplies
.subckt LEAKY A Y VDD VSS
R1 A Y 1k
R2 VDD VSS 1G
.ends LEAKY
