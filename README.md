# gravel

gravel is a small low-voltage standard-cell library for the IHP SG13G2 process. Every cell is generated in Python on `klayout.db` from a rule table that is read from the PDK and one row template, `gravel8t`. The cells use the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos` only, and they are sized for the least energy per transition at 1.2 V and at one reduced supply that the library's own supply sweep will pick.

## Set-up

You need the machine's PDK in `$PDK_ROOT/ihp-sg13g2` and these tools on `PATH`: `klayout`, `magic`, `netgen`, `ngspice`, `yosys`, `openroad`, `iverilog` and `signoff`. Python 3.11 with `venv` is enough for the rest. On a fresh machine you run two commands:

```
make
make test
```

`make` installs the Python packages of `requirements.txt` into `.venv` and builds every cell and view into `build/`. It prints the time of each cell and of the whole build. `make test` is the test command that CI calls. It runs pytest (the device invariants first), rebuilds every cell and view, extracts the cells with `signoff extract`, characterises them at both corners (see [Characterisation](#characterisation)), extracts the PDK cells that the studies compare against (see [Energy against the kit cells](#energy-against-the-kit-cells)), places and routes the block (see [Routed block](#routed-block)), and runs `signoff run signoff/gravel.toml` whole, stopping at the first stage that fails. It then prints `signoff/pending` and the time of each stage.

## Sign-off

The project needs the `signoff` command that is installed on the machine. It judges what the project builds (DRC and LVS in the PDK's decks, extraction, LEF against layout, abutment, originality against the PDK's cells, logic in ngspice, rebuilt views and planted faults), and the project writes no check of its own for any of these. The configuration is `signoff/gravel.toml`, which includes the specification's locked limits in `signoff/gravel.limits.toml`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and CI passes with it. `SIGNOFF FAIL` fails CI.

`signoff/pending` holds one row for each figure that is not met yet and each cell, view, study and fault of the specification that is not built yet, each with its reason. A row is removed when nothing fails under it any more, and no release is cut while the file holds a row. A row whose reason starts with `tool:` marks a place where `signoff` itself cannot serve the design.

## Cells

| cell | function | sites | width (um) | area (um2) | PDK cell compared | PDK width (um) | PDK area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INV_X1 | Y = !A | 3 | 1.44 | 4.84 | sg13g2_inv_1 | 1.44 | 5.44 |
| NAND2_X1 | Y = !(A & B) | 4 | 1.92 | 6.45 | sg13g2_nand2_1 | 1.92 | 7.26 |
| AOI21_X1 | Y = !((A1 & A2) \| B1) | 5 | 2.40 | 8.06 | sg13g2_a21oi_1 | 2.40 | 9.07 |
| DFFR_X1 | Q on CLK rise, Q = 0 while RESET_B is low | 27 | 12.96 | 43.55 | sg13g2_dfrbp_1 | 13.92 | 52.62 |
| TAP | VDD to NWell, VSS to substrate | 3 | 1.44 | 4.84 | none | | |
| FILL1 | rails and wells only | 1 | 0.48 | 1.61 | sg13g2_fill_1 | 0.48 | 1.81 |

The row is 3.36 um high (8 tracks of 0.42 um), against 3.78 um for the PDK's cells, so a cell of the same number of sites takes 89 % of the area. The areas are those that `signoff` lvs reports.

Every transistor of the logic cells is 0.42 um (NMOS) or 0.64 um (PMOS) wide with L = 0.13 um, 57 % of the matching device in the PDK cell. Series devices share an uncontacted diffusion at poly spacing, and parallel devices share a contacted one. Each input has one gate contact on the gap track (y = 1.68) in a Metal1 pad at least 0.35 um wide, and every signal pin holds a whole Via1 landing on a pin track:

| cell | pin | landing (x, y) in um |
| --- | --- | --- |
| INV_X1 | A, Y | (0.72, 1.68), (1.20, 1.68) |
| NAND2_X1 | A, B, Y | (0.24, 1.68) and (0.72, 1.68), (1.68, 1.68), (1.20, 1.26) |
| AOI21_X1 | A2, A1, B1, Y | (0.24, 1.68), (1.20, 1.68), (1.68, 1.68), (2.16, 1.26) |

In NAND2_X1 and AOI21_X1 the series NMOS pair sits against the VSS rail, so that the output wire runs between the NMOS straps and the gate pads. AOI21_X1's PMOS sits against the VDD rail for the same reason, with its inner node wired below it.

Each LEF abstract carries the antenna figures of its signal pins, in the PDK's form. An input has `ANTENNAGATEAREA`, the W times L of every gate on its net, and an output has `ANTENNADIFFAREA`, the source and drain Activ on its net. The LEF writer extracts both from the cell's own Activ, GatPoly, Cont and Metal1, not from the recipe, and it refuses an input that reaches no gate and no diffusion, or an output that reaches no diffusion, rather than write a zero. DFFR_X1's D drives only the sources of the master transmission gate, so it carries `ANTENNADIFFAREA` and no gate area. Supply pins, TAP and FILL1 carry none. With these figures a flow can check antennas (OpenROAD's `check_antennas`), but it cannot repair them yet, because the library has no diode cell. `tests/test_lef.py` compares INV_X1's figures with a hand calculation from the rule table: A is (0.42 + 0.64) x 0.13 um2 of gate, and Y is (0.42 + 0.64) x 0.34 um2 of drain, where 0.34 um is the gate-to-contact distance, the contact and the Activ enclosure of the contact.

### DFFR_X1

DFFR_X1 is a static master-slave flip-flop with transmission gates and clocked feedback, 26 transistors against the 34 of `sg13g2_dfrbp_1`, which also drives Q_N. Q takes D on the rising edge of CLK, and Q is 0 while RESET_B is low, whatever CLK does.

| stage | devices | W (um), NMOS / PMOS | role |
| --- | --- | --- | --- |
| clock phases | MN0/MP0, MN1/MP1 | 0.42 / 0.42 | CN = !CLK, CP = !CN |
| master gate | MN2 (CN), MP2 (CP) | 0.42 / 0.42 | passes D to M while CLK is low |
| master NAND | MN3, MN4, MP3, MP4 | 0.42 / 0.42 | MB = !(M & RESET_B) |
| master feedback | MN5 (CP), MN6, MP5 (CN), MP6 | 0.15 / 0.15 | drives M = !MB while CLK is high |
| slave gate | MN7 (CP), MP7 (CN) | 0.42 / 0.42 | passes MB to S while CLK is high |
| slave feedback | MN8 (CN), MN9, MN10, MP8 (CP), MP9 | 0.15 / 0.30 | drives S = !(SB & RESET_B) while CLK is low |
| slave reset | MP10 | 0.30 | pulls S high while RESET_B is low |
| slave inverter | MN11, MP11 | 0.15 / 0.15 | SB = !S |
| output | MN12, MP12 | 0.42 / 0.64 | Q = !S |

Every L is 0.13 um. While RESET_B is low the master NAND holds MB high, the slave gate passes it while CLK is high, and while CLK is low the slave feedback and MP10 hold S high, so Q stays 0 in both clock phases. The recipe states why each feedback and reset device has its width.

Both stacks of every stage sit against their rails, which leaves five Metal1 tracks between the bands, at y = 1.00, 1.34, 1.68, 2.02 and 2.36. The middle track stays on pin track 4 at any device width. CN runs on the second track and CP on the fourth, from the clock inverters to the slave feedback. Where a net must cross them between its NMOS and PMOS diffusions (D, CP, M, MB and S), a poly line under the clock wires joins its two straps. The internal wiring is GatPoly and Metal1 only, so Metal2 is free for the router.

DFFR_X1 takes 27 sites against the 29 of `sg13g2_dfrbp_1`, short of the 20 that the specification aims at. The room beside the poly lines, the offset between gates that reach the two clock wires from opposite bands, and the Activ breaks between stacks of different widths take the difference. It draws at width scales up to 1.0 only, because five tracks need the NMOS and PMOS widths of a stage to add up to 0.84 um at most, and within its kit cell's 29 sites up to L 0.25 um.

| pin | landing (x, y) in um |
| --- | --- |
| CLK | (0.24, 1.68) |
| D | (2.16, 0.84) |
| RESET_B | (11.76, 1.68) |
| Q | (12.24, 2.10), and the whole wire at x = 12.285 |

Cells are tapless. You must place a `TAP` within 20 um of every cell along each row, and a `TAP` at both ends of every row, because it is the endcap.

## TAP and FILL1 benches

TAP and FILL1 have no logic, so `signoff`'s logic and arcs checks find nothing to simulate in them. Two benches of the project stand in for them, configured in `signoff/ties.toml`, which `signoff/gravel.toml` includes. The `bench` and `reason` keys of their `[[cell]]` entries make the logic check run these benches for them. Every row must hold at typ_1p20V_25C and at slow_1p08V_125C, on the netlists that `signoff extract` writes.

`benches/supply_leakage.sp` feeds TAP and FILL1 each from its own supply, through a meter that reads the current delivered to the cell, so a leak reads positive. Beside them it reads four single off transistors of the least width (W 0.15 um at L 0.13 um and 0.30 um, gate on source), which show what one transistor across the supplies would add.

The tie bench measures what a row relies on TAP for. `make cells` builds `TAP_INV_X1_FILL1` into `build/ties/` with `src/gravel/abutted.py`, which places TAP, INV_X1 and FILL1 side by side and writes its schematic from the recipes' circuits. FILL1 closes the row, because INV_X1's PMOS is too near its edge to end the NWell. The row is listed as a block (`row = false`), so `signoff` does not join INV_X1's bodies to the rails as it does in a tapless row cell, and LVS matches only if TAP's ties reach them. It is extracted with `parasitics = "rc"`, which puts each transistor body on a node of its own behind the tie's resistance. The command `gravel.ties` (`src/gravel/ties.py`) lifts each body 1 mV above its rail through a voltage source and reads the current, and the share of that current that comes back through the rail's pin.

| row | figure | bound | reason |
| --- | --- | --- | --- |
| tap_leakage | TAP supply current | at most 0.5 pA | under one off transistor of the least width, so such a transistor, or a resistor of less than 2.4 Tohm, across the supplies fails |
| fill1_leakage | FILL1 supply current | at most 0.5 pA | as for TAP |
| leakage_resolution | least current of the four off transistors | at least 1.0 pA | keeps the leakage bound at half a transistor or less at every corner |
| tap_substrate_tie | VSS pin to INV_X1's NMOS body | at most 3000 ohm | the same bench read 3157 ohm on a row built for the comparison with one FILL1 between TAP and INV_X1 |
| tap_well_tie | VDD pin to INV_X1's PMOS body | at most 10 ohm | the NWell tie holds 6 contacts, and one contact alone is 17 ohm in the extraction rules |
| tap_substrate_return, tap_well_return | share of the lifted body's current that returns through the pin | 99 % to 101 % | a body with another way to ground returns its current elsewhere |

The figures come from `signoff run signoff/gravel.toml -j 2` at commit e74eda8 on 2026-12-20 (signoff 1.6c), in which every check passed but liberty, arcs and the energy row of spec, which `signoff/pending` lists.

| row | typ_1p20V_25C | slow_1p08V_125C |
| --- | --- | --- |
| tap_leakage | 0 pA | 0 pA |
| fill1_leakage | 0 pA | 0 pA |
| leakage_resolution | 1.70 pA | 22.9 pA |
| tap_substrate_tie | 2366 ohm | 2366 ohm |
| tap_well_tie | 5.80 ohm | 5.80 ohm |
| tap_substrate_return | 100 % | 100 % |
| tap_well_return | 100 % | 100 % |

The extracted netlists of TAP and FILL1 hold capacitors only, so their supply current is exactly 0. The junction between the NWell and the substrate is not extracted, and its reverse current is not in the figure. The PDK's Magic extraction rules give the substrate 3 kohm per square, a value that they take from the isolated NMOS well of the SG13G2 Layout Rules (section 6.5), and they give NWell no sheet resistance. The substrate figure is therefore an estimate on that value, and the well figure covers the Metal1 strap and contacts of the tie only, not the NWell between the tie and the PMOS. The same extraction ties an untied substrate to ground through 1 mohm, which reads as a low tie resistance, so the return rows carry that case. The fault `tap_substrate_open` removes TAP's substrate tie, and `tap_substrate_return` catches it. Latch-up itself is not simulated, because the extraction has no parasitic bipolar transistors, and the 20 um tap distance stays with the block flow's checks.

## Row template

`templates/gravel8t.yaml` sets the row. Values are in um.

| item | value |
| --- | --- |
| height | 3.36 (8 tracks of 0.42) |
| site | `GravelSite`, 0.48 by 3.36, `SYMMETRY Y` |
| rails | Metal1, 0.28 wide, centred on y = 0 (VSS) and y = 3.36 (VDD) |
| pin tracks | y = 0.42 k for k = 2 to 6, x = 0.24 + 0.48 n |
| NMOS band | Activ from y = 0.32 to 1.37 |
| NWell and pSD edge | y = 1.68 |
| PMOS band | Activ from y = 1.99 to 3.04 |
| gap Metal1 | y = 1.55 to 1.81, gate pads at least 0.35 wide |

The template loader refuses a height of 3.78 um or more, a value off the 0.005 um grid, a missing key and any band that breaks a rule of the table, and it names the key.

## Data flow

| step | source | output |
| --- | --- | --- |
| rule table | PDK PyCell `techParams` and DRC rule documentation, through `tools/read_rules.py` | `rules/sg13g2_rules.yaml` (generated, committed) |
| devices | `src/gravel/device.py` | MOS devices and stacks, with a construction log |
| cells | recipes in `cells/`, placed through `src/gravel/cell.py` and wired through `src/gravel/wiring.py` | `build/gds/CELL.gds` |
| schematic | each recipe's hand-written circuit | `cdl/CELL.cdl` |
| abstract | the layout | `lef/CELL.lef`, `lef/gravel_site.lef` |
| model | each recipe's function, with specify delays from the committed typical Liberty | `verilog/CELL.v` |
| extraction | the layout and the schematic, through `signoff extract signoff/gravel.toml` | `build/extracted/CELL.spice` |
| tie rows | the recipes of TAP, INV_X1 and FILL1, through `src/gravel/abutted.py` | `build/ties/TAP_INV_X1_FILL1.gds` and `.cdl` (not committed) |
| timing and power | the extracted netlists, through `python -m gravel.char` (`src/gravel/char/`) at the corners of `signoff/gravel.limits.toml` | `lib/gravel_typ_1p20V_25C.lib`, `lib/gravel_slow_1p08V_125C.lib` |

Committed views must equal the rebuilt ones, which `signoff` checks (Liberty figures within 1 % or 0.5 ps). After you change a recipe, the template or a writer, run `make views` and commit the views with the change. It characterises the cells again, copies the Liberty into `lib/`, and then writes the Verilog models from the new typical Liberty. After a PDK update, run `make rules` and commit the new table.

## Characterisation

`make char` extracts the cells and runs `python -m gravel.char --out build`, which measures INV_X1, NAND2_X1, AOI21_X1 and DFFR_X1 at every corner of `signoff/gravel.limits.toml` and writes `build/char/CORNER.json` and `build/lib/gravel_CORNER.lib`. Each deck starts from `build/extracted/CELL.spice`, with the kit's model sections of the corner (`cornerMOSlv.lib` and the others that `signoff` loads), its temperature, and the transient options of `signoff`'s own arcs decks, so that `signoff` arcs re-simulates the same figures. The decks run in a process pool with one worker for each core (`CHAR_WORKERS=N` sets another count), each worker in its own folder under `build/char/CORNER/`, and one ngspice thread for each run. A failed run, an ngspice error or warning, a failed measurement or an unparsed line stops the characteriser with the deck's path, and no figure is ever written as zero. It prints the run count and CPU time of each corner.

| quantity | definition |
| --- | --- |
| delay | 50 % of the input to 50 % of the output |
| slew | 20 % to 80 % of the output, on a straight input ramp that spans the index slew over 60 % of the swing |
| index | input slews 0.01, 0.03, 0.08, 0.2, 0.45, 1.0 and 2.0 ns by loads 0.5, 2, 5, 13.5, 30, 60 and 120 fF, at both corners |
| arcs | one for each input and each state of the other inputs in which that input decides the output, with `when` and `sdf_cond` where a pin has more than one |
| internal energy | energy from VDD over the edge's window, less the leakage of the two states over the window, less C_load VDD^2 on a rising output |
| pin capacitance | input charge over the swing, rise and fall apart, at the fastest slew and lightest load, averaged over the pin's arcs, with the range over every table point |
| leakage | power of every source at each input state, with `when`, and their mean as `cell_leakage_power` |

Each deck holds one arc at one input slew. It starts with the input low, raises it, and lowers it again once the output has settled, for each of the seven loads, so one run gives both output edges. Every edge must settle within 2 % of its rail before the next one starts, or the characteriser stops.

The internal energy follows the plan's definition, which takes the load's energy off the rising output only. When the input rises, its coupling to VDD returns charge to the supply, so `fall_power` is below zero at light loads (INV_X1 about -0.4 fJ at 5 fF and 0.08 ns). The sum of `rise_power` and `fall_power`, which is the cell's energy for a whole cycle less the load's, is above zero at every table point, and the characteriser stops on a point where it is not. The Liberty header states this convention.

AOI21_X1's B1 has three arcs (A1 A2 = 00, 01 and 10), each with its own `when` and `sdf_cond`, so STA takes the slowest for setup and the fastest for hold, and an SDF reader keeps all three. A test checks that the conditions of every pin pair cover each state in which the pin decides the output exactly once.

The Verilog models carry a `specify` block whose delays are the typical Liberty's `cell_rise` and `cell_fall` at an input slew of 0.08 ns and a load of 5 fF (the third row and column), one path for each arc, with the arc's `sdf_cond` as its condition.

DFFR_X1's model has a `specify` block from its typical Liberty too. The CLK to Q path takes the same row and column of its own tables, whose rows are CLK slews, and each RESET_B to Q clear path carries its `sdf_cond` as its condition. `$setuphold` for either D edge and `$recrem` for the release of RESET_B take row 2, column 4 of their 13 by 11 tables, `$width` for CLK high and CLK low takes the fourth of 11 entries, and `$width` for RESET_B low the second of 13. Each is the entry at 0.2 ns on both pins, while the CLK slew bound leaves CLK's index whole. The writer stops on a missing table, a table of another shape, or a timing group whose pins the recipe does not have. Negative hold and removal limits are written as they stand. Icarus Verilog 13 drops every timing check (with a warning under `-gspecify`), and Yosys `read_verilog` skips the block. With `-specify`, Yosys keeps the negative limits but refuses `$width`, so read the models without that option.

These are the committed Liberty's figures, as `make views` wrote them at commit ec5f592, after AOI21_X1's Y landing moved (and again, byte for byte, in `make views` at commit 89e9129). Delays are at an input slew of 0.08 ns into 13.5 fF, the least and greatest over a cell's arcs, and capacitance is the mean of rise and fall.

| cell | corner | pin capacitance (fF) | mean leakage (pW) | rising output (ps) | falling output (ps) |
| --- | --- | --- | --- | --- | --- |
| INV_X1 | typ_1p20V_25C | A 1.91 | 32.3 | 109.2 | 98.6 |
| NAND2_X1 | typ_1p20V_25C | A 2.16, B 1.96 | 40.1 | 112.3 to 114.4 | 152.4 to 154.8 |
| AOI21_X1 | typ_1p20V_25C | A1 2.08, A2 2.01, B1 2.23 | 56.1 | 149.9 to 204.4 | 101.6 to 166.2 |
| INV_X1 | slow_1p08V_125C | A 1.84 | 165.1 | 153.5 | 143.1 |
| NAND2_X1 | slow_1p08V_125C | A 2.09, B 1.89 | 169.5 | 158.2 to 161.1 | 237.4 to 243.2 |
| AOI21_X1 | slow_1p08V_125C | A1 2.00, A2 1.93, B1 2.16 | 236.6 | 220.3 to 309.0 | 147.9 to 262.2 |

TAP and FILL1 are in the Liberty as cells without logic: area and supply pins, marked `dont_touch` and `dont_use`, and FILL1 also `is_filler_cell`. The characteriser writes them into both corners.

### DFFR_X1

`src/gravel/char/sequential.py` measures the flip-flop on `build/extracted/DFFR_X1.spice` with the same models, options and thresholds. Every bench starts with RESET_B low at time zero, so that the operating point has one solution, and reaches its state through clock edges at the fastest slew. A calibration run first measures CLK to Q at 10 ps into 0.5 fF, and each internal step of a bench then waits three times that, at least 0.3 ns (0.65 ns at typ_1p20V_25C and 1.07 ns at slow_1p08V_125C). Edge times are 50 % points.

| quantity | definition |
| --- | --- |
| CLK to Q | `timing_type : rising_edge`, Q rising and falling, 7 CLK slews by 7 loads; one run takes Q up at one CLK edge and down at the next |
| RESET_B to Q | `timing_type : clear`, Q falling, 7 by 7, one arc with `when : "!CLK"` and one with `when : "CLK"`, each the slower of D low and D high at every point, as STA takes the slowest side state |
| setup, hold | D against the CLK rise (`setup_rising`, `hold_rising`), `rise_constraint` for D rising and `fall_constraint` for D falling, 13 by 11 over D slews 0.03, 0.2, 0.25, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5 and 2.0 ns (rows) and CLK slews 0.03, 0.05, 0.12, 0.2, 0.25, 0.4, 0.5, 0.7, 1.0, 1.2 and 2.0 ns (columns); the entries sit where the constraints bend, so that a straight line between two entries stays close to the flip-flop, and every table reaches each pin's `max_transition` |
| recovery, removal | the release of RESET_B against the CLK rise with D high (`recovery_rising`, `removal_rising`, `rise_constraint`), 13 by 11 the same way, RESET_B slews in the rows |
| pass rule | a time passes when Q ends within 10 % of its new rail and CLK to Q is no more than 10 % above its value with the data a settle time early, with 0.5 fF on Q; removal passes while Q stays within 10 % of its low rail to the end of the bench |
| search | bisection to 1 ps on the least passing time; each point starts from the plane through three found neighbours around a corner, stepping 8 ps and doubling until it brackets, or else from one found neighbour (a pulse plus half the growth of its ramp), stepping 0.15 times the change of ramp; all trials of one table run in one ngspice session through a pipe, so the models load once |
| pulse width | `min_pulse_width` on CLK (`rise_constraint` high, `fall_constraint` low) over the 11 CLK slews of the tables, and on RESET_B (`fall_constraint`) over their 13 RESET_B slews; a CLK pulse passes by the rule above and a RESET_B pulse when Q ends low; each entry is the larger over storing 0 and 1 (CLK) or over CLK low and high (RESET_B); a pulse narrower than its ramps is the sum of its two edges, so it reaches only part of the swing |
| CLK energy | `internal_power` groups of CLK by state, with `when` on D, Q and RESET_B: rise and fall where Q stays, fall alone where D differs from Q, because that CLK rise changes Q and the CLK to Q arc keeps the whole energy of a Q change |
| D and RESET_B energy | their own edges that leave Q unchanged: D by `when` CLK, !CLK&RESET_B and !CLK&!RESET_B, RESET_B by `when` !CLK and CLK with D and Q low; the RESET_B fall that clears a high Q is in the Q arc's energy from RESET_B |
| pin capacitance | charge over swing at the fastest slew; D's figure is the larger clock phase's, CLK low, because D then reaches the master node through the transmission gate, and its range and a comment in the Liberty give both phases |
| leakage | all 12 states of CLK, D, RESET_B and Q with a defined Q, with `when`: a transient reaches each state and writes its node voltages, and one operating point solves a copy of the cell in every state started from them (`.nodeset`), because the nodes between two off transistors take microseconds to settle in a transient |

The CLK slew bound (design review G6) comes first. `python -m gravel.char.clock_slew`, which the characteriser calls, holds CLK high with Q loaded, lets CLK fall with the slew under test, and puts a 30 ps D edge at five offsets from the start to the end of the CLK ramp, at ff and 125 C and at 1.08, 1.20 and 1.32 V. D reaches Q when Q moves more than 10 % of the supply off its held level. A geometric bisection to 2 % finds the largest slew at which no D edge reaches Q. Within the characteriser's index, up to 2 ns, no D edge reaches Q at any supply, so CLK's `max_transition` is 2 ns, the last entry of its index, and the Liberty says that the bound lies beyond it. `make bench-clock-slew CLOCK_SLEW_LARGEST=1e-6` searches further: at commit b389845 only a falling D at the start of the ramp raced through, from 63.64 ns at 1.32 V, 100.9 ns at 1.20 V and 169.2 ns at 1.08 V (129 runs, 152.4 s of CPU time).

The characteriser's run count and CPU time per corner, from its command in `make char` with 8 workers (`python -m gravel.char --out build --workers 8`) at commit 4088cc4 on the 8 cores of this machine with nothing else running, against the plan's budget of about 7 CPU minutes at a nominal corner:

| corner | ngspice runs | CPU time | on the clock |
| --- | --- | --- | --- |
| CLK slew bound (ff, 125 C, three supplies) | 30 | 37.5 s | 5.4 s |
| typ_1p20V_25C | 5604 | 1891.0 s | 434.4 s |
| slow_1p08V_125C | 5665 | 1839.2 s | 444.3 s |

An ngspice run is one deck, which may hold several transients (one for each load of an arc's slew), or one trial of a search session. The gates take 59 runs and about 26 s of each corner. The rest is DFFR_X1, of which the constraint and pulse searches take 5,500 runs at typ_1p20V_25C and 5,561 at slow_1p08V_125C, their 12 early-data decks and their trials, about 6 for each of the 928 table points (six 13 by 11 constraint tables and 70 pulse entries). A point takes more trials than the plan's 4, because each search starts 8 ps from its guess and bisects to 1 ps. Both corners are over the plan's budget of about 7 CPU minutes, by about 4.5 times, because the tables hold 928 points where the 4 by 4 tables held 120 (1,064 runs) and the 3 by 3 tables 72 (656 runs); the entries where the constraints bend take the difference. A cheaper search is not written yet. The CPU time of the same runs moves with the machine's load, so compare run counts between runs.

These are DFFR_X1's Liberty figures beside `sg13g2_dfrbp_1`'s, read from the committed Liberty and from the kit's Liberty of the same corner by `.venv/bin/python tools/flop_table.py --corner CORNER` on the Liberty that the characteriser wrote at commit 4088cc4. Delays are at an input slew of 0.08 ns into 13.5 fF, constraints at 0.2 ns on both pins, pulse widths at 0.03 ns and CLK energy at 0.08 ns, interpolated in the kit's tables. Each library follows its own definitions: the kit's constraints do not follow this library's push-out rule (its setup is longer and its hold and removal negative), and the kit's Liberty comes from a characterisation that this project did not run. The energy bench (see Energy against the kit cells) compares the two cells on their extracted layouts by one method.

| figure | DFFR_X1 typ | sg13g2_dfrbp_1 typ | DFFR_X1 slow | sg13g2_dfrbp_1 slow |
| --- | --- | --- | --- | --- |
| CLK to Q rise (ps) | 337.4 | 252.6 | 532.8 | 379.2 |
| CLK to Q fall (ps) | 290.4 | 230.8 | 457.1 | 351.6 |
| RESET_B to Q fall, CLK low (ps) | 222.1 | - | 346.2 | - |
| RESET_B to Q fall, CLK high (ps) | 196.8 | - | 303.2 | - |
| RESET_B to Q fall (ps) | - | 304.7 | - | 461.3 |
| setup, D rising (ps) | 1.258 | 142.4 | -5.633 | 226.7 |
| setup, D falling (ps) | 71.41 | 134.4 | 91.19 | 202.1 |
| hold, D rising (ps) | 109.8 | -85.49 | 152 | -130 |
| hold, D falling (ps) | 34.09 | -53.1 | 81.01 | -66.98 |
| recovery (ps) | -70.52 | 148.3 | -102 | 236.7 |
| removal (ps) | 141.2 | -132.8 | 219.7 | -208.1 |
| CLK high pulse (ps) | 133 | 128.8 | 225.8 | 191.4 |
| CLK low pulse (ps) | 166.5 | 147.6 | 271.6 | 229 |
| RESET_B low pulse (ps) | 125 | 128.8 | 196 | 185.2 |
| CLK rise plus fall with D = Q = 1, internal (fJ) | 20.22 | 31.21 | 16.47 | 26.09 |
| D capacitance (fF) | 6.635 | 1.55 | 6.706 | 1.463 |
| CLK capacitance (fF) | 1.844 | 2.796 | 1.784 | 2.614 |
| RESET_B capacitance (fF) | 4.195 | 5.133 | 4.114 | 4.779 |
| mean leakage (pW) | 167 | 567 | 860.1 | 2634 |
| area (um2) | 43.55 | 52.62 | 43.55 | 52.62 |

`make check-hand`, which `make test` runs after `char` as the stage `hand`, compares two of these figures with a second method. It scans the D offset in 2 ps steps from 20 ps below to 20 ps above the characterised setup of D rising with D and CLK at 0.2 ns, and the scan must show one pass/fail boundary within 2 ps of it. After the characteriser's run at commit 4088cc4, `make check-hand` at commit 3f9f636 found the characterised setup there at 1.26 ps and the scan's boundary at 1.00 ps. It also adds C_clk VDD^2 from the CLK pin capacitance to the characterised CLK rise plus fall energy with D = Q = 1, and compares the sum with C_clk VDD^2 plus VDD times the supply charge that ngspice's own `meas integ` gives for a CLK rise and fall, within a factor of 1.3, which a doubled or halved figure exceeds. `tests/test_handcheck.py` tests both rules just inside and just past their limits, and `tests/test_sequential.py` and `tests/test_search.py` test the pass rule (CLK to Q at 1.09 and 1.11 times its early value, Q at 0.09 and 0.11 of the supply from its rail), the worst of two states in both orders, and a missing netlist, a failed measurement and an unparsed line, which stop the characteriser.

The `signoff` bench `dffr_slew` (`signoff/dffr_slew.toml`) checks the tables where a pin's slew is at its `max_transition`, which is where STA would extrapolate if a table stopped short of it, and between their entries. At each corner it runs `python -m gravel.char.largest_slew DFFR_X1` on the netlist and model header that `signoff` gives. The bench calibrates CLK to Q as the characteriser does and then searches each setup, hold, recovery, removal and pulse width with the characteriser's own benches, search and pass rule, with 0.5 fF on Q. Points of one constraint with the other pin at one slew share one search in slew order, each starting from its neighbour's result, as in the characteriser's tables. Rows ending in `_clk` put CLK at its largest slew and D and RESET_B at 0.2 ns, and rows ending in `_pin` put D or RESET_B at its largest slew and CLK at 0.2 ns. The CLK pulses take CLK's largest slew and the RESET_B pulse takes RESET_B's. The largest slews are the pins' `max_transition` in the committed Liberty of the corner. OpenSTA reads the same Liberty and reports the figure it takes at the same slews: `report_checks` gives the library setup, hold, recovery and removal times, and `report_check_types -min_pulse_width` the required pulse widths. The clock is propagated and each slew is set with `set_input_transition`, and RESET_B is made a clock for its own pulse. A row's figure is the difference over its allowance, 5 % of the simulated figure or 2 ps, whichever is larger, so a row holds at 1 or less. The bench prints the simulated figure (`NAME_ps`), OpenSTA's (`NAME_sta_ps`) and the ratio (`NAME_over_allowance`). A missing `signoff` setting, a pin without `max_transition`, an OpenSTA error or warning, and a report that lacks the check's line or gives it for another edge, kind or pin each stop the bench with exit 1. `tests/test_largest_slew.py` runs OpenSTA on a Liberty whose tables are planes with a different slope on each axis and edge, so that a swapped axis, edge or sign changes the figure, at every row and scan point, and tests the allowance just inside and just past 5 % and 2 ps, the one-sided figure on both signs, the worst of two figures in both orders, and an index without 0.2 ns or with one entry, which stops the bench.

Four rows put one pin at 0.45 ns (design review M2): setup of D rising, setup of D falling and recovery with the constrained pin at 0.45 ns, and removal with CLK at 0.45 ns. A scan then puts one pin at the middle of each pair of neighbouring entries of its constraint index and the other at 0.2 ns, for setup and hold of either D edge, recovery and removal, on both axes: 6 times (12 + 10) points. The indexes are the characteriser's, CLK's ending at its `max_transition`, and the bench stops when 0.2 ns is not an entry of both. The row `dffr_slew_scan_worst` holds the scan's largest figure (`scan_worst_over_allowance`), and the bench names its point on stderr. A between row and a scan point count only the part of the difference where OpenSTA's figure lies below the simulated one: a larger setup, hold, recovery or removal is the stricter one for every kind, so a table above the flip-flop's figure lets no failing time pass. The rows at the largest slews count the difference on both sides.

These are the bench's figures from `signoff sim signoff/gravel.toml dffr_slew`, with the bench of commit f3c5674, on the Liberty that the characteriser wrote at commit 4088cc4 and that is committed with this table (1,316 ngspice runs and 413.7 s of CPU time at typ_1p20V_25C, 1,383 runs and 434.7 s at slow_1p08V_125C, 2 minutes on the clock for both with 4 workers each). Every pin's largest slew is 2 ns. A ratio is the difference over the allowance; a between row's counts only a Liberty figure below the simulated one.

| row | typ ngspice (ps) | typ OpenSTA (ps) | typ ratio | slow ngspice (ps) | slow OpenSTA (ps) | slow ratio |
| --- | --- | --- | --- | --- | --- | --- |
| dffr_slew_setup_rise_clk | -268.72 | -269.14 | 0.0314 | -416.39 | -416.02 | 0.0178 |
| dffr_slew_setup_fall_clk | -23.66 | -23.84 | 0.0900 | -73.79 | -73.73 | 0.0149 |
| dffr_slew_hold_rise_clk | 324.56 | 324.76 | 0.0122 | 502.27 | 502.91 | 0.0253 |
| dffr_slew_hold_fall_clk | 79.89 | 79.85 | 0.0097 | 194.29 | 194.42 | 0.0135 |
| dffr_slew_recovery_clk | -390.25 | -390.09 | 0.0082 | -591.61 | -591.36 | 0.0084 |
| dffr_slew_removal_clk | 435.84 | 435.82 | 0.0007 | 670.26 | 670.52 | 0.0078 |
| dffr_slew_setup_rise_pin | 408.47 | 408.10 | 0.0181 | 591.45 | 591.17 | 0.0093 |
| dffr_slew_setup_fall_pin | 529.20 | 529.70 | 0.0188 | 729.95 | 729.98 | 0.0010 |
| dffr_slew_hold_rise_pin | 382.15 | 382.09 | 0.0031 | 580.05 | 580.41 | 0.0123 |
| dffr_slew_hold_fall_pin | 237.38 | 237.69 | 0.0265 | 399.14 | 399.09 | 0.0025 |
| dffr_slew_recovery_pin | 433.52 | 433.98 | 0.0214 | 488.90 | 488.41 | 0.0200 |
| dffr_slew_removal_pin | -112.44 | -113.09 | 0.1161 | -127.06 | -127.15 | 0.0138 |
| dffr_slew_clk_high | 1926.24 | 1926.20 | 0.0004 | 2074.05 | 2073.20 | 0.0082 |
| dffr_slew_clk_low | 1757.21 | 1757.00 | 0.0024 | 1831.59 | 1832.20 | 0.0066 |
| dffr_slew_reset_low | 1760.00 | 1760.10 | 0.0011 | 1834.00 | 1834.00 | 0.0000 |
| dffr_slew_between_setup_rise_pin | 101.63 | 101.04 | 0.1163 | 115.47 | 115.35 | 0.0204 |
| dffr_slew_between_setup_fall_pin | 167.68 | 167.84 | 0.0000 | 209.05 | 209.38 | 0.0000 |
| dffr_slew_between_recovery_pin | 11.64 | 11.75 | 0.0000 | -7.78 | -7.09 | 0.0000 |
| dffr_slew_between_removal_clk | 215.13 | 215.05 | 0.0077 | 320.45 | 319.64 | 0.0507 |

The scan held 132 points at each corner. Its worst is 0.5587 at typ_1p20V_25C, hold of D falling with CLK at 0.085 ns and D at 0.2 ns (29.73 ps simulated, 28.62 ps from OpenSTA), and 0.3003 at slow_1p08V_125C, hold of D falling with CLK at 1.6 ns (173.20 ps against 170.60 ps). The bench prints every point's figures.

## Cold slow bench

At a reduced supply the cells are slower cold than hot, and at 1.08 V part of every table is slower cold too, so slow_1p08V_125C is not the slowest temperature at every table point (design review, case D7). `make bench-cold` characterises every cell that the characteriser measures at cold_1p08V_m40C, which is slow_1p08V_125C at -40 C (ss, 1.08 V, res and cap wcs), with the characteriser's own decks, index and measurements. It then compares each delay and output slew table point with `build/char/slow_1p08V_125C.json`, so run `make char` first. A missing or unreadable json stops the bench with its path. The bench writes no Liberty. It prints the run count and CPU time of the cold corner and writes its table to `build/study/cold.md`, its figures to `build/study/cold.json` and the cold tables to `build/study/cold_1p08V_m40C.json`. `COLD_WORKERS=N` sets the pool size.

Arcs are matched by cell, output, pin and `when`, and an arc or output edge found at one corner only stops the bench, as does a slew or load index that differs. A point is slower cold where the cold figure is greater than the hot one. The table lists every arc and output edge with a point slower cold in delay or in output slew, with the count of such points and the largest cold-to-hot ratio at its input slew and load. DFFR_X1's arcs are in it with its CLK-to-Q and clear tables.

These figures come from `make char CHAR_WORKERS=5` at commit ec31a79 followed by `make bench-cold COLD_WORKERS=4` at commit 2d966e2 (with edits to this README only in the tree), which took 900 ngspice runs and 416.5 s of CPU time at the cold corner, 114.2 s on the clock. The cold corner's flip-flop takes the hot corner's CLK index.

| cell | arc | when | output edge | delay points slower cold | largest delay ratio | at slew, load | slew points slower cold | largest slew ratio | at slew, load |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| AOI21_X1 | A1 to Y | - | rise | 35 of 49 | 1.8872 | 2 ns, 0.5 fF | 0 of 49 | 0.9763 | 0.45 ns, 120 fF |
| AOI21_X1 | A1 to Y | - | fall | 28 of 49 | 1.4560 | 2 ns, 0.5 fF | 0 of 49 | 0.9486 | 0.08 ns, 120 fF |
| AOI21_X1 | A2 to Y | - | rise | 35 of 49 | 1.7676 | 2 ns, 0.5 fF | 0 of 49 | 0.9754 | 0.01 ns, 60 fF |
| AOI21_X1 | A2 to Y | - | fall | 28 of 49 | 1.5249 | 2 ns, 0.5 fF | 0 of 49 | 0.9482 | 0.01 ns, 120 fF |
| AOI21_X1 | B1 to Y | !A1&!A2 | rise | 39 of 49 | 1.7675 | 2 ns, 0.5 fF | 2 of 49 | 1.0610 | 2 ns, 0.5 fF |
| AOI21_X1 | B1 to Y | !A1&!A2 | fall | 30 of 49 | 1.6965 | 2 ns, 0.5 fF | 1 of 49 | 1.0385 | 2 ns, 0.5 fF |
| AOI21_X1 | B1 to Y | !A1&A2 | rise | 48 of 49 | 1.6702 | 2 ns, 0.5 fF | 2 of 49 | 1.0574 | 2 ns, 0.5 fF |
| AOI21_X1 | B1 to Y | !A1&A2 | fall | 30 of 49 | 1.7247 | 2 ns, 0.5 fF | 1 of 49 | 1.0251 | 2 ns, 0.5 fF |
| AOI21_X1 | B1 to Y | A1&!A2 | rise | 47 of 49 | 1.5940 | 2 ns, 0.5 fF | 1 of 49 | 1.0135 | 2 ns, 0.5 fF |
| AOI21_X1 | B1 to Y | A1&!A2 | fall | 30 of 49 | 1.7021 | 2 ns, 0.5 fF | 1 of 49 | 1.0247 | 2 ns, 0.5 fF |
| DFFR_X1 | CLK to Q | - | rise | 42 of 49 | 1.2723 | 2 ns, 0.5 fF | 0 of 49 | 0.9556 | 0.45 ns, 120 fF |
| DFFR_X1 | CLK to Q | - | fall | 39 of 49 | 1.2988 | 2 ns, 0.5 fF | 0 of 49 | 0.9633 | 0.45 ns, 5 fF |
| DFFR_X1 | RESET_B to Q | !CLK | fall | 37 of 49 | 1.2886 | 2 ns, 0.5 fF | 0 of 49 | 0.9464 | 0.01 ns, 5 fF |
| DFFR_X1 | RESET_B to Q | CLK | fall | 37 of 49 | 1.3629 | 2 ns, 0.5 fF | 0 of 49 | 0.9358 | 0.01 ns, 60 fF |
| INV_X1 | A to Y | - | rise | 35 of 49 | 2.0380 | 2 ns, 0.5 fF | 3 of 49 | 1.0809 | 2 ns, 0.5 fF |
| INV_X1 | A to Y | - | fall | 31 of 49 | 1.7205 | 2 ns, 0.5 fF | 2 of 49 | 1.0671 | 2 ns, 0.5 fF |
| NAND2_X1 | A to Y | - | rise | 33 of 49 | 1.9658 | 2 ns, 0.5 fF | 2 of 49 | 1.0432 | 2 ns, 0.5 fF |
| NAND2_X1 | A to Y | - | fall | 31 of 49 | 1.5425 | 2 ns, 0.5 fF | 2 of 49 | 1.0467 | 2 ns, 0.5 fF |
| NAND2_X1 | B to Y | - | rise | 32 of 49 | 1.8221 | 2 ns, 0.5 fF | 1 of 49 | 1.0270 | 2 ns, 0.5 fF |
| NAND2_X1 | B to Y | - | fall | 31 of 49 | 1.6594 | 2 ns, 0.5 fF | 0 of 49 | 0.9509 | 0.03 ns, 120 fF |

Every arc is slower cold at some table point, 11 of 11 in delay and 6 of 11 in output slew. The largest delay ratios all sit at the slowest input slew and the lightest load (2 ns, 0.5 fF), where INV_X1's rising output takes 2.04 times as long cold as hot; DFFR_X1's arcs are up to 1.27 to 1.36 times slower there. Note that the slow Liberty therefore understates, for a chip at -40 C, the delay of a cell that a slow edge drives. The bench compares delay and slew tables; DFFR_X1's constraints and pulse widths are not compared cold.

## Routed block

`make block` builds the cells and takes `flow/gravel_block.v` to a placed, routed and streamed block in `build/block/`. `UTILISATION` sets the floorplan's logic utilisation in percent (60 by default, which CI uses), for example `make block UTILISATION=70`. `make test` runs the same steps as its block stage (`make block-flow`), between the cell build and `signoff run`, and `signoff`'s routed check then judges the block in the PDK's DRC and LVS decks.

| step | tool and file | output in `build/block/` |
| --- | --- | --- |
| genlib | `python -m gravel.flow.genlib`, from the areas and functions of `lib/gravel_typ_1p20V_25C.lib` | `gravel.genlib` |
| synthesis | Yosys, `flow/synth.ys`: `dfflibmap` to DFFR_X1, `abc` for area through the genlib | `synth.v` |
| netlist check | `python -m gravel.flow.checks synth` | stops on a cell that is not a gravel cell, on any constant, or on an input pin that is left out or empty |
| place and route | OpenROAD, `flow/pnr.tcl`, with the template's and rule table's figures from `python -m gravel.flow.params` | `6_final.odb`, `6_final.def`, `pnr.log`, `route_drc.rpt` |
| antenna check | OpenROAD, `flow/antenna.tcl`: `check_antennas -verbose` on `6_final.odb` | `antenna.rpt`, `antenna.log` |
| routed check | `python -m gravel.flow.checks routed` | `summary.txt` |
| stream | KLayout, `flow/stream.py`, with the PDK's technology LEF and layer map and the cells' own GDS | `6_final.gds` |

The design is a pseudo-random accumulator: a 16-bit XNOR LFSR draws a sample each enabled cycle, a 16-bit accumulator adds it up, and the block puts out the top byte, a wrap flag and an alarm when the top byte reaches an 8-bit threshold. Every flip-flop has the asynchronous active-low reset. AOI21_X1, NAND2_X1 and INV_X1 are also instantiated by name, so that the block uses every row cell even where abc would not.

Synthesis maps through a genlib because ABC's Liberty mapper stops with "ABC failed with status B" on this library (design review J1). It still stops with the characterised Liberty, which `yosys` showed with `abc -liberty lib/gravel_typ_1p20V_25C.lib` in place of the genlib step. The library has no tie cell, so the netlist check refuses a constant (J2).

The netlist check also takes each instance's pins from its cell's recipe in `cells/` and refuses an instance whose input pin is left out of it or connected to nothing (`.B()`). Nothing else in the flow stops a floating gate. With `.B(en)` removed from `u_carry` in a copy of `flow/gravel_block.v`, Yosys `check -assert`, the netlist check without this test, OpenROAD, the stream and `signoff` routed all passed at commit 0a1684b, because the floating gate is in the netlist and in the layout alike. The testbench of `tests/test_flow.py` that compares the netlist with the RTL counts any x or z on a netlist output as an error, because Verilog's `!==` takes an x in both models as a match.

The floorplan has rows of `GravelSite` at the logic utilisation that `UTILISATION` sets, and tracks at the template's pitches (0.48 um in x from 0.24 um, 0.42 um in y) on Metal1 to Metal5. TAP is the endcap at both ends of every row and the tap cell. OpenROAD's `tapcell` gets the rule table's latch-up distance less TAP's width (18.56 um) as its checkerboard distance, which put the taps 36.0 um apart within a row, and the routed check measures how far every row cell reaches from a TAP. Metal1 followpins run on the rails, and Metal4 and Metal5 straps join them to the block's VDD and VSS pins on Metal5. The I/O pins are on Metal2 and Metal3. Signals route on Metal2 to Metal5, with no clock tree, because the library has no buffer yet, and nothing is timing-driven while DFFR_X1 has no timing in the Liberty. FILL1 fills every gap.

The stage fails on any of these:
- a row that does not start and end with TAP, or that has a gap or an overlap;
- a row cell farther than the latch-up distance from the far edge of the nearest TAP in its row;
- VDD or VSS not found whole by OpenROAD's `check_power_grid`;
- a detailed-router violation, a router DRC report that disagrees with the log, or a cell pin without an access point;
- an antenna violation, an antenna report that disagrees with its log, or a number of gate pins judged other than the number of placed input pins that the LEF gives a gate area;
- a placed master that has no LEF size in the row check, or no GDS of its own when the block is streamed.

A report or log that is missing, or a line that the checks cannot parse, also fails the stage. Whether the block uses every row cell, and only row cells, is left to `signoff` routed, which judges it.

`check_power_grid` stays in the flow although `signoff` routed runs LVS on the block. With nine Via1 to Via3 stacks removed from one row's VSS rail, `signoff` routed still passed, because extraction joins the rail to VSS through TAP's substrate ties (design review H5). `check_power_grid` follows the supply's metal and vias only.

`check_antennas` compares the routed wires of each net with the gate area on it, by the technology LEF's antenna ratios, and judges only the input pins to which the cells' LEF gives an `ANTENNAGATEAREA`. The LEF lets a flow check antennas, not yet repair them, because repair needs the diode cell of the second batch (ANTENNA_X1), so a violation stops the flow. With the cells' antenna data, `check_antennas` judges 619 gate pins on the block's 336 nets and finds no violation (table below).

The block as `make block-flow` built it at commit 2cc2a4f on 2026-12-20 (OpenROAD 26Q2, Yosys 0.69, 2 threads), with `signoff run signoff/gravel.toml --only routed -j 2 -v` after it:

| figure | value |
| --- | --- |
| cells after synthesis | 325: 166 NAND2_X1, 78 INV_X1, 47 AOI21_X1, 34 DFFR_X1 |
| cells placed | 1,478: the 325, 92 TAP (44 endcaps and 48 taps) and 1,061 FILL1 |
| rows | 22 of 154 sites |
| core area | 5,464.2 um2 (73.92 by 73.92 um; die 83.85 by 87.69 um) |
| utilisation | 60.5 % logic, 68.7 % with the taps |
| farthest row cell point from the far edge of a TAP | 18.72 um, against the latch-up distance of 20 um |
| wire length | 4,266 um (Metal2 2,396, Metal3 1,829, Metal4 39) |
| detailed-router violations | 0 |
| cell pins without an access point | 0 |
| supplies | VDD and VSS whole in `check_power_grid` |
| antennas | no violation in `check_antennas`, 619 gate pins judged on 336 nets |
| `signoff` routed | uses all six row cells; LVS 1,986 devices match; no violation in the PDK's KLayout DRC deck (15 s) |
| stage time | 19 s (synthesis, place and route, checks and stream), on 2 cores |

![The routed block: Metal1 to Metal5 and their vias](doc/gravel_block.png)

The picture is `doc/gravel_block.png`, drawn from `build/block/6_final.gds` by `flow/picture.py` (`make block-picture`) in the PDK's layer colours. It shows Metal1 to Metal5 and Via1 to Via4 only.

### Utilisation sweep

The sweep ran `make block-flow UTILISATION=N` and then `signoff run signoff/gravel.toml --only routed -j 2` at commit 2cc2a4f (OpenROAD 26Q2, Yosys 0.69, 2 threads), one value after another in `build/block/`, with the cells already built. The cell count is 325 after synthesis in every run. Logic utilisation is that of the routed check, with the taps in parentheses, and the times are those of `make block` and of `signoff`.

| `UTILISATION` | logic utilisation (%) | core area (um2) | rows | wire length (um) | router violations | routed check | `signoff` routed | time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 60 | 60.5 (68.7) | 5,464.2 | 22 | 4,266 | 0 | pass | pass, 8 of 8 items | 17, 15 |
| 70 | 71.7 (79.4) | 4,612.6 | 20 | 4,173 | 0 | pass | pass, 8 of 8 items | 17, 14 |
| 75 | 78.2 (86.1) | 4,228.8 | 19 | 4,243 | 0 | pass | pass, 8 of 8 items | 18, 15 |
| 80 | 81.2 in the floorplan | 4,075.5 | 19 | not routed | not routed | not reached | fails, no `6_final.odb` | 2, 1 |

At 80 % global placement stops with `[ERROR GPL-0301] Utilization 101.597 % exceeds 100%`. Its pin-density padding adds 493.6 um2 to the 3,307.9 um2 of the movable cells, which is more than the 3,741.7 um2 that the fixed TAP cells leave of the core. At 75 % the same padding takes the placer's utilisation to 97.6 %, and the block routes clean at 78.2 % logic utilisation.

## Energy against the kit cells

The energy bench simulates each logic cell beside the PDK cell of the same function, on the netlists that `signoff` extracts from both layouts. A load that scaled with the cell would let a cell with narrower devices keep its delay and cut its energy, so both cells of a pair drive the same fixed load of 13.47 fF from the same input slew. The bench is `src/gravel/study/energy.py`. It shares no code with the characteriser in `src/gravel/char/`, so its figures are a second simulation of the same netlists.

| quantity | definition |
| --- | --- |
| load | 13.47 fF from Y to VSS, and three times that (40.41 fF) for the second delay |
| input slew | 20 to 80 %, the fixed point of sg13g2_inv_1 driving 13.47 fF: the mean of its rising and falling output slews when a ramp of that slew drives it, iterated from 30 ps until two values agree within 0.05 ps, at most 12 times |
| input edge | a straight ramp over the full swing in slew / 0.6, rising at 0.1 ns and falling 2 ns later |
| arcs | each input with every side state of the other inputs that lets it switch Y, the same set for both cells of a pair (for AOI21 B1, A1 A2 = 00, 01 and 10) |
| energy per transition | supply energy from VDD plus input energy, over the 2 ns after the rise and the 2 ns after the fall of the input, halved; the mean over each pin's side states, then over the pins |
| input energy | every input counts as driven from VDD, which gives VDD times the charge into the switching pin while it rises, nothing while it falls, and VDD times the net charge of a side input held high |
| own energy | the total less the load's share, C_load VDD^2 / 2 (9.698 fJ at 1.2 V) |
| leakage | power from VDD and from the drivers of high inputs, the mean over all input states |
| delay | 50 % of the input to 50 % of Y, the mean and the worst over arcs and both edges |
| input wiring | the extracted capacitance from each input pin's net to every other net, the mean over the pins; it is the wiring and overlap part of the input, without the gate's own capacitance |

The input energy is counted as a driver takes it, because an ideal ramp takes back on the falling edge the charge that it gave on the rising one, so the energy it delivers leaves the input capacitance out. The output must settle within 1 % of its rail by the end of each 2 ns window, and a failed run, a failed measure or a line of the log that the bench cannot parse stops it with the deck's path. Every deck and log of a run stays in the folder `energy/` of the bench's run folder, such as `build/signoff/gravel/spec/energy/typ_1p20V_25C/energy/` after `signoff run`.

`signoff/energy.toml` makes the bench the `energy` bench of `signoff/gravel.toml`. It lists the four cells and their PDK cells, so `signoff` extracts all eight into the netlist that the bench reads. Its figure `cells_below_kit_pct` is the share of pairs whose cell has less total energy than its PDK cell, where DFFR_X1 counts by its energy per cycle with Q toggling (see [DFFR_X1 beside sg13g2_dfrbp_1](#dffr_x1-beside-sg13g2_dfrbp_1)). The specification judges it at typ_1p20V_25C only, against at least 50 % (`half_below_kit_energy`) and, as a stretch row, 100 % (`all_below_kit_energy`). The bench prints every cell whose energy is not below its PDK cell's as a `miss:` line, which fails nothing by itself. To run the bench alone, which took 1 min 43 s on 2 cores at commit c4ac03e (10 s for the gates, 86 s for the flip-flops):

```
make energy
```

`make kit-extracted` writes the PDK cells' extracted netlists, `sg13g2_dfrbp_1` included, into `build/extracted/` through `signoff/kit.toml`, for studies that run outside `signoff`. The energy bench takes its own extraction from `signoff` instead.

These figures come from the energy bench in the `signoff run` of `make test` at commit ca80722, at typ_1p20V_25C (tt, 1.2 V, 25 C). The input slew came to 53.69 ps after 3 iterations.

| cell | total (fJ) | own (fJ) | input (fJ) | input wiring (fF) | leakage (pW) | delay at 13.47 fF, mean / worst (ps) | delay at 40.41 fF, mean / worst (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INV_X1 | 12.168 | 2.469 | 1.378 | 0.329 | 32.3 | 92.1 / 97.6 | 210.5 / 226.7 |
| sg13g2_inv_1 | 13.690 | 3.992 | 2.228 | 0.361 | 58.0 | 65.5 / 69.4 | 132.5 / 144.0 |
| NAND2_X1 | 12.826 | 3.127 | 1.503 | 0.472 | 40.1 | 122.4 / 144.5 | 287.8 / 346.1 |
| sg13g2_nand2_1 | 14.733 | 5.035 | 2.349 | 0.454 | 73.7 | 84.4 / 96.8 | 176.7 / 206.7 |
| AOI21_X1 | 13.446 | 3.748 | 1.534 | 0.553 | 56.1 | 146.6 / 194.2 | 346.4 / 461.9 |
| sg13g2_a21oi_1 | 15.274 | 5.576 | 2.264 | 0.430 | 104.7 | 99.5 / 133.0 | 213.1 / 288.0 |

Every cell is below its PDK cell, so `cells_below_kit_pct` is 100 % and the bench printed no miss. Against its PDK cell, each cell takes 0.87 to 0.89 times the total energy, 0.62 to 0.67 times the own energy and 0.54 to 0.56 times the leakage. Its worst delay is 1.41 to 1.49 times the PDK cell's at 13.47 fF and 1.58 to 1.68 times at 40.41 fF. The bench does not judge delay. NAND2_X1 has 4 % and AOI21_X1 29 % more input wiring than their PDK cells, from the poly runs that join the rail-side gates to their pads (design review E6), while INV_X1 has 9 % less; in every pair the whole input energy is still lower, because the gates are narrower.

`test_fixed_load_energy_agrees_with_the_energy_bench` in `tests/test_char.py` runs INV_X1 at this slew and load through the characteriser's own deck and measurements and through the bench's, and the two energies per transition agree within 3 % (12.139 and 12.168 fJ).

`make energy` at commit c4ac03e, which added the flip-flops, printed the same gate figures as `make energy` at commit 779ccc0 before it, and both agree with this table.

### DFFR_X1 beside sg13g2_dfrbp_1

The bench runs DFFR_X1 and `sg13g2_dfrbp_1` on their extracted netlists with the same decks, the same input slew on CLK, D and RESET_B, and 13.47 fF on Q. `sg13g2_dfrbp_1` also drives Q_N, which is left unloaded, and DFFR_X1 has Q only. Every transient starts with RESET_B low, so Q is defined from the first time point.

| quantity | definition |
| --- | --- |
| clocked sequence | one 2 ns window for each edge: RESET_B rises, CLK rises and falls with D and Q at 0, D rises, CLK rises (Q rises) and falls, CLK rises and falls with D and Q at 1, D falls, CLK rises (Q falls) and falls, then CLK rises and D rises and falls while CLK is high. D changes 2 ns before the CLK rise that takes it and 4 ns after the CLK rise before it, so setup and hold are met by far |
| CLK to Q | 50 % of the CLK rise to 50 % of Q, for Q rising and falling, at 13.47 fF and at 40.41 fF |
| idle clock energy | supply energy of the CLK rise and CLK fall windows plus CLK's input energy, with D held at Q and RESET_B high, the mean over Q = 0 and Q = 1 |
| energy per cycle | supply energy plus CLK's and D's input energy over the D, CLK rise and CLK fall windows of a cycle in which Q changes, the mean of the cycle where Q rises and the one where it falls; it includes the load's C VDD^2 of the rising Q, so "own" is the total less 9.698 fJ |
| input energy | as for the gates, VDD times the charge into the pin while it is high or rising; RESET_B is held high and not counted |
| pin capacitance | charge over the swing, the mean of rise and fall: D with CLK held low (the D windows of the two toggling cycles) and held high, and CLK from the idle windows |
| leakage | power from VDD and from the drivers of high inputs in each of the 12 states with a defined Q (Q is 0 while RESET_B is low), and the mean over them |
| setup and hold | 50 % of D to 50 % of the CLK rise (setup) and back (hold), for D rising and falling, the least passing time to 1 ps by `gravel.char.search.least_passing` from a guess of 50 ps (setup) or 0 ps (hold). A trial passes when Q ends within 10 % of its rail and CLK to Q is no more than 10 % above its value with D 500 ps from the CLK rise |

Leakage is not read from a transient, because the nodes between two off transistors take microseconds to settle. A transient walks through the 12 states instead, holding each for 10 us, and one operating point then solves a copy of the cell in every state, each copy started from the node voltages that the walk left (`.nodeset`), so that each latch keeps its stored level. A DC sweep of the inputs cannot replace the walk, because with CLK halfway up both latches pass and D races through. In a trial, a CLK to Q that never happens is a failing trial when Q also ends wrong, and it stops the bench when Q ends right. The bench also prints `idle_clock_hand`, which is C_clk VDD^2 from the measured CLK pin capacitance plus VDD times the supply charge of the idle windows, and it stops when the idle clock energy differs from it by more than 10 %, which a doubled or halved figure would. `tests/test_energy.py` makes the same comparison on a recorded DFFR_X1 sequence, checks the mean over Q = 0 and Q = 1 and over the two toggling cycles against sums that the test forms itself, applies the setup and hold rule to recorded trials (one of them 1.1005 times its early CLK to Q, just past the limit), and counts the flip-flop among four cells at 1.001 and 0.999 times the PDK cell's energy per cycle.

These figures come from `make energy` at commit c4ac03e, at typ_1p20V_25C, with the input slew of 53.69 ps. The searches took 78 trials.

| figure | DFFR_X1 | sg13g2_dfrbp_1 | ratio |
| --- | --- | --- | --- |
| CLK to Q rise at 13.47 fF (ps) | 325.34 | 213.03 | 1.527 |
| CLK to Q fall at 13.47 fF (ps) | 278.42 | 206.64 | 1.347 |
| CLK to Q rise at 40.41 fF (ps) | 463.17 | 287.77 | 1.610 |
| CLK to Q fall at 40.41 fF (ps) | 399.89 | 266.35 | 1.501 |
| idle clock energy (fJ) | 23.526 | 26.727 | 0.880 |
| idle clock energy at Q = 0 / Q = 1 (fJ) | 24.197 / 22.856 | 27.016 / 26.439 | 0.896 / 0.864 |
| idle clock energy from C_clk VDD^2 and supply charge (fJ) | 23.527 | 26.727 | 0.880 |
| energy per cycle (fJ) | 51.019 | 69.189 | 0.737 |
| own energy per cycle (fJ) | 41.321 | 59.491 | 0.695 |
| energy per cycle with Q rising / falling (fJ) | 61.849 / 40.189 | 80.087 / 58.292 | 0.772 / 0.689 |
| D capacitance, CLK low (fF) | 6.999 | 2.055 | 3.405 |
| D capacitance, CLK high (fF) | 1.590 | 2.055 | 0.773 |
| CLK capacitance (fF) | 1.847 | 3.320 | 0.556 |
| mean leakage (pW) | 167.0 | 507.8 | 0.329 |
| setup, D rising (ps) | -8.0 | 158.0 | |
| setup, D falling (ps) | 42.0 | 146.5 | 0.287 |
| hold, D rising (ps) | 65.0 | -24.0 | |
| hold, D falling (ps) | 4.5 | -37.5 | |

The bench prints a ratio for every figure. Where the two times of a setup or hold differ in sign, the ratio means nothing, and the table leaves it out.

| state (CLK, D, RESET_B, Q) | DFFR_X1 leakage (pW) | sg13g2_dfrbp_1 leakage (pW) |
| --- | --- | --- |
| 0, 0, 0, 0 | 137.3 | 432.5 |
| 0, 1, 0, 0 | 135.3 | 432.6 |
| 1, 0, 0, 0 | 130.7 | 432.0 |
| 1, 1, 0, 0 | 163.2 | 432.1 |
| 0, 0, 1, 0 | 149.1 | 462.2 |
| 0, 0, 1, 1 | 177.0 | 592.3 |
| 0, 1, 1, 0 | 220.0 | 573.3 |
| 0, 1, 1, 1 | 183.2 | 567.9 |
| 1, 0, 1, 0 | 140.7 | 466.8 |
| 1, 0, 1, 1 | 213.6 | 574.2 |
| 1, 1, 1, 0 | 173.1 | 542.7 |
| 1, 1, 1, 1 | 181.3 | 585.3 |

DFFR_X1 takes 0.737 times the PDK cell's energy per cycle with Q toggling, so `cells_below_kit_pct` stays at 100 % over the four pairs and the bench printed no miss. Its idle clock energy is 0.880 times the PDK cell's, above the 0.6 that the compacted cell must reach. While CLK is low, its D pin loads the driver with 7.00 fF, 3.4 times the PDK cell's and above the 2 fF that the compacted cell must hold. Its CLK to Q is 1.35 to 1.61 times the PDK cell's, within the 2 times limit at both loads. It needs a rising D to wait 65 ps after the CLK rise, where the PDK cell needs no hold time, and it still takes a rising D that arrives 8 ps after the CLK rise.

## PCells

`src/gravel/pcells.py` registers the KLayout PCell library `GRAVEL` with `nmos`, `pmos` and `stack`, and one PCell for each cell recipe, whose parameters are the devices' L and a width scale. To use them in the KLayout editor, run the module as a macro with `src` on `PYTHONPATH`. A `stack` of kind pmos draws its pSD and NWell with the rule table's enclosures, as `pmos` does, so a one-gate stack equals `pmos` on every layer that both draw. Neither draws a well tie, so place an NWell tie within the latch-up distance of the device. `nmos` and `pmos` split W into ng fingers on the grid, and a W whose fingers are too narrow to draw is refused with a message that gives the W, the ng and the finger width. A recipe PCell whose L or width scale needs more room than its recipe's sites is drawn in up to two more sites, so check its width before you place it. A variant that fits no width leaves an empty cell and KLayout logs the error. AOI21_X1 draws only while its PMOS is at most 0.71 um wide (width scale 1.11), and DFFR_X1 only up to width scale 1.0. From width scale 1.58, where the wire below NAND2_X1's NMOS holds no landing, its Y pin lands on the PMOS Y strap at (1.20, 2.52).

## Tests

Tests are in `tests/`. `tests/test_flow.py` tests the block flow's checks, its synthesis against the RTL in iverilog, and the stream. Its test of the flow parameters reads every expected figure from the template and the rule table, and also gives `gravel.flow.params` a template and a rule table in which every figure is changed. `tests/test_energy.py` runs the energy bench on switch-level cells (`tests/cases/energy/switch_cells.spice`) whose energy, delay, slew and leakage have hand values, such as C VDD^2 for the charge of a capacitor and 0.69 RC for a delay. Inputs the project writes are in `tests/cases/`, files from elsewhere in `tests/fixtures/`, and planted faults in `tests/faults/`. A fault is a patch that `signoff` applies to a copy of the project, never a switch in the product. For a change that must leave every layout as it was, copy `build/gds` and `build/ties` into one folder before the change and into another after it and `make cells`, then run `.venv/bin/python tools/xor_layouts.py BEFORE AFTER`. It XORs every layer of every GDS in the two folders, compares the labels, and exits with 1 on any difference and with 2 on a file that is missing on one side or cannot be read.

| fault | patch changes | caught by |
| --- | --- | --- |
| pmos_endcap | the PMOS contact count loses its Metal1 endcap term | `make check-invariants`, which prints W 0.64 |
| aoi21_swap | AOI21_X1's A1 and B1 pins exchange gate pads, so A1 reaches the B1 devices | `signoff` lvs |
| dffr_master_cut | DFFR_X1 loses the poly strap that joins M, the master latch's inner node, between the master gate's NMOS side, its PMOS side and the NAND's input | `signoff` lvs |
| liberty_edge_swap | the Liberty writer files every arc's output-fall delays under `cell_rise` and its output-rise delays under `cell_fall` | `signoff` arcs |
| tap_substrate_open | TAP draws no substrate tie, so the substrate under its neighbour reaches VSS through nothing | `signoff` spec, row tap_substrate_return |

`tests/test_char.py` holds the characteriser's hand checks. An RC of 10 kOhm and 11 fF in ngspice gives a delay of 0.69 RC and a slew of 1.39 RC within 2 %, its source delivers C VDD^2 within 5 %, and a 1 GOhm resistor across the supplies gives a leakage of VDD^2 / R within 1 %. The same measurements on sampled exponentials, edge names under unequal values in both orders, the settle limit just inside and just past, and missing or garbled input (a missing netlist, a wrong kit, an unparsed line, an ngspice warning, a failed measurement) are tested there too. Its check of the RC's charge over swing, 11 fF within 1 % on both edges, is a listed miss: it gives 10.874 fF on the rising edge, 1.15 % low, because the trapezoid over the points that ngspice writes loses about 1 % of the charge. Until issue 15 this check and others there compared femto-scale figures with `pytest.approx`'s default absolute tolerance of 1e-12, which passes any of them; they now set `abs=0`.
