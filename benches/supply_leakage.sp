* Supply leakage of TAP and FILL1, beside single off transistors of the smallest size

* Cells, each on its own supply, through a meter that reads the current delivered to it
vtap tap_supply 0 {vdd}
vtap_meter tap_supply tap_vdd 0
xtap tap_vdd 0 TAP
vfill fill_supply 0 {vdd}
vfill_meter fill_supply fill_vdd 0
xfill fill_vdd 0 FILL1

* Off transistors of the least width at both ends of the L range, gate on source
vn13 n13_vdd 0 {vdd}
vn13_meter n13_vdd n13_drain 0
xn13 n13_drain 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
vn30 n30_vdd 0 {vdd}
vn30_meter n30_vdd n30_drain 0
xn30 n30_drain 0 0 0 sg13_lv_nmos w=0.15u l=0.30u
vp13 p13_vdd 0 {vdd}
vp13_meter p13_vdd p13_source 0
xp13 0 p13_source p13_source p13_source sg13_lv_pmos w=0.15u l=0.13u
vp30 p30_vdd 0 {vdd}
vp30_meter p30_vdd p30_source 0
xp30 0 p30_source p30_source p30_source sg13_lv_pmos w=0.15u l=0.30u

.control
op

* Delivered currents in pA
let tap_leakage_pa = i(vtap_meter) * 1e12
let fill1_leakage_pa = i(vfill_meter) * 1e12
let least_transistor_pa = i(vn13_meter) * 1e12
foreach meter vn30_meter vp13_meter vp30_meter
  let drawn = i($meter) * 1e12
  if drawn < least_transistor_pa
    let least_transistor_pa = drawn
  end
end
print tap_leakage_pa fill1_leakage_pa least_transistor_pa
.endc

.end
