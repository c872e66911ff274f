* FO4 inverter delay against temperature at ss, INV_X1 beside sg13g2_inv_1
.include setup.spice

vdd vdd 0 dc 0.54
vin in 0 pulse(0 0.54 1n 100p 100p 120n 240n)

* Stage with three dummy loads
.subckt stage_gravel in out vdd vss
xdrv in out vdd vss INV_X1
xld1 out d1 vdd vss INV_X1
xld2 out d2 vdd vss INV_X1
xld3 out d3 vdd vss INV_X1
.ends

.subckt stage_kit in out vdd vss
xdrv out in vdd vss sg13g2_inv_1
xld1 d1 out vdd vss sg13g2_inv_1
xld2 d2 out vdd vss sg13g2_inv_1
xld3 d3 out vdd vss sg13g2_inv_1
.ends

* Chains, measured at the third stage
xe1 in e1 vdd 0 stage_gravel
xe2 e1 e2 vdd 0 stage_gravel
xe3 e2 e3 vdd 0 stage_gravel
xe4 e3 e4 vdd 0 stage_gravel
xe5 e4 e5 vdd 0 stage_gravel
xe6 e5 e6 vdd 0 INV_X1

xk1 in k1 vdd 0 stage_kit
xk2 k1 k2 vdd 0 stage_kit
xk3 k2 k3 vdd 0 stage_kit
xk4 k3 k4 vdd 0 stage_kit
xk5 k4 k5 vdd 0 stage_kit
xk6 k6 k5 vdd 0 sg13g2_inv_1

.control
set num_threads=1
set noaskquit
echo "corner supply temp cell tplh_ps tphl_ps avg_ps" > results.txt

* Sweep supply and temperature
foreach supply 0.54 1.08
  let half = $supply / 2
  if $supply < 0.7
    let width = 120n
    let tstep = 50p
  else
    let width = 2n
    let tstep = 5p
  end
  let period = 2 * width
  let tstop = 1n + period
  alter vdd dc = $supply
  alter @vin[pulse] = [ 0 $supply 1n 100p 100p $&width $&period ]
  foreach celsius -40 0 25 85 125
    option temp=$celsius
    tran $&tstep $&tstop
    meas tran e_hl trig v(e2) val=$&half rise=1 targ v(e3) val=$&half fall=1
    meas tran e_lh trig v(e2) val=$&half fall=1 targ v(e3) val=$&half rise=1
    meas tran k_hl trig v(k2) val=$&half rise=1 targ v(k3) val=$&half fall=1
    meas tran k_lh trig v(k2) val=$&half fall=1 targ v(k3) val=$&half rise=1
    let e_lh_ps = e_lh * 1e12
    let e_hl_ps = e_hl * 1e12
    let e_avg_ps = (e_lh + e_hl) * 0.5e12
    let k_lh_ps = k_lh * 1e12
    let k_hl_ps = k_hl * 1e12
    let k_avg_ps = (k_lh + k_hl) * 0.5e12
    echo "ss $supply $celsius INV_X1 $&e_lh_ps $&e_hl_ps $&e_avg_ps" >> results.txt
    echo "ss $supply $celsius sg13g2_inv_1 $&k_lh_ps $&k_hl_ps $&k_avg_ps" >> results.txt
    destroy all
  end
end
.endc

.end
