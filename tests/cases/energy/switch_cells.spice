* Switch-level cells for the energy bench tests
* Each switch turns at half of a 1.2 V supply, so every figure has a hand value.
.model half_supply sw vt=0.6 vh=0 ron=2k roff=1e12

* Inverter with 5 fF on its input
.subckt SWINV A Y VDD VSS
s_up VDD Y VDD A half_supply
s_down Y VSS A VSS half_supply
c_in A VSS 5f
.ends SWINV

* The same with 10 fF on its input
.subckt SWINV_WIDE Y A VDD VSS
s_up VDD Y VDD A half_supply
s_down Y VSS A VSS half_supply
c_in A VSS 10f
.ends SWINV_WIDE

* An output that never leaves VDD
.subckt SWSTUCK A Y VDD VSS
r_up VDD Y 1k
c_in A VSS 5f
.ends SWSTUCK

* NAND2 with two pull-ups and a series pull-down
.subckt SWNAND2 A B Y VDD VSS
s_up_a VDD Y VDD A half_supply
s_up_b VDD Y VDD B half_supply
s_down_a Y n1 A VSS half_supply
s_down_b n1 VSS B VSS half_supply
c_a A VSS 5f
c_b B VSS 5f
.ends SWNAND2
