Design review
=============

The plan was given, with the library brief, to reviewers who had no part in it, and they worked concrete cases through it with the PDK's rules, PCells, DRC deck and ngspice. The findings of this first review and of the second review and its own review below were fixed in the plan before any cell was drawn. The later reviews came with the cells, and some of their findings (E3, E6, F2 and G6, for example) are still open, which their fix column says. The last column names the test or ``signoff`` run in this repository that covers the finding, or, where that part is not built yet, the part of the plan that will cover it and the row of ``signoff/pending`` that holds it open.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A source or drain strap covers its whole Activ. With the NMOS band starting at y = 0.30 the strap came 0.16 um from the 0.28 um VSS rail (M1.b needs 0.18), and the same at the VDD rail.
     - serious
     - Bands at 0.32 to 1.37 (NMOS) and 1.99 to 3.04 (PMOS), well edge at 1.68, so the vertical budget is 0.14 + 0.18 + 1.05 + 0.62 + 1.05 + 0.18 + 0.14 = 3.36 um.
     - ``tests/test_template.py`` (strap-to-rail clearances and a band 0.005 um past each limit); ``signoff run`` drc on every cell
   * - R2
     - In a top row, or a cell alone between taps, PMOS Activ at 3.06 sat 0.30 inside the NWell (NW.c needs 0.31), and a logic cell at a row end had its PMOS 0.105 um from the NWell end.
     - serious
     - PMOS band ends at 3.04, 0.32 inside the cell. TAP is the endcap at both ends of every row.
     - ``tests/test_template.py`` (top-row NWell enclosure); ``signoff run`` drc and abutment; the routed block in ``make test`` at commit 674f98a (block stage and ``signoff run`` routed): ``check_rows`` in the block stage finds TAP at both ends of all 22 rows, and ``signoff run`` routed finds the block clean in the PDK's DRC deck; ``test_row_without_an_endcap_fails``
   * - R3
     - A Via1 landing of 0.29 by 0.21 um on pin track 1 sat 0.175 um from the rail, and one on the gap track came 0.125 um from a PMOS strap.
     - serious
     - Pin tracks k = 2 to 6, gap Metal1 from 1.55 to 1.81 centred on track 4, so a gate pad and its landing clear both straps by 0.18 um.
     - ``tests/test_template.py`` (landings on every pin track, tracks 1 and 7 refused); ``test_every_signal_pin_holds_a_via1_landing_on_a_pin_track`` in ``tests/test_cells.py``; the routed block in ``make test`` at commit 674f98a (block stage and ``signoff run`` routed): the detailed router found a Via1 access point on every cell pin (``#stdCellPinNoAp = 0``, no planar access point) and ended with zero violations, and ``signoff run`` routed passed DRC and LVS
   * - R4
     - The pmos_endcap fault moves no shape, because each strap covers its Activ and the contact array counts for itself, so a fault that DRC must catch would never be caught. At W 0.64 the count is 1 with the endcap term and 2 without it.
     - serious
     - The fault is a ``command`` fault on the recomputation test, which reads the count from the construction log at W 0.64.
     - ``test_pmos_count_subtracts_both_endcaps`` in ``tests/test_invariants.py``; ``signoff run`` faults, entry pmos_endcap. ``test_endcap_term_moves_no_shape`` finds 35 of the 166 buildable widths from 0.15 to 1.05 um where the count changes, and none where a shape does (narrow widths off the 0.01 um step are refused, see E1).
   * - R5
     - 1,321 runs a corner at 0.17 s for a gate and 0.70 s for the flip-flop came to 717 s, over the 10 minutes planned, and a 1 ps step made it 53 minutes.
     - serious
     - Each constraint point is bracketed from its neighbour's result, and the transient step follows the bench length. Budget about 7 CPU minutes a nominal corner.
     - the char stage of ``make test`` prints each corner's run count and CPU time: with DFFR_X1's 13 by 11 constraint tables, the characteriser at commit 4088cc4 took 5,604 ngspice runs (decks, and trials of the search sessions) and 1,891.0 s of CPU at typ_1p20V_25C and 5,665 runs and 1,839.2 s at slow_1p08V_125C, plus 30 runs and 37.5 s for the CLK slew bound. A table point takes about 6 trials, not about 4, and each table's search runs in one ngspice session. Both corners are over the budget, by about 4.5 times (M4 below)
   * - R6
     - Four corners with a 300 ns flip-flop bench at ss, 125 C and 0.54 V came to 130 CPU minutes, 65 minutes on 2 cores before the rest of CI.
     - serious
     - 5 by 5 tables at the reduced corners, bracketed constraints, step scaled to bench length, and a budget per CI stage.
     - not built yet: CI stage times with the reduced corners, which come with the supply sweep (the plan's "Corners" section; ``release:liberty:reduced_supply``)
   * - R7
     - A supply sweep that starts at 0.40 V stops above the minimum-energy point, and a slow corner at 90 % of a 0.35 V pick would fail logic.
     - serious
     - The sweep runs from 0.20 V and fails when its minimum is on an end step. The reduced supply is the step with the least energy-delay product among those where every central cell passes logic at ss, 125 C and 90 % of the step.
     - not built yet: the supply sweep (``release:study:supply_sweep``)
   * - R8
     - From the second batch on, synthesis would not use every row cell (abc never emits tie cells), so the routed check would fail its use items.
     - serious
     - The block instantiates every row cell that synthesis is not sure to use, hilomap maps constants to TIEHI and TIELO, and a flow test compares the routed masters with the library's row cells.
     - the routed block in ``make test`` at commit 674f98a (block stage and ``signoff run`` routed): ``flow/gravel_block.v`` instantiates AOI21_X1, NAND2_X1 and INV_X1 by name, and ``signoff run`` routed passes its use items for all six. The block stage's own comparison of the placed masters with the row cells was dropped as a repeat of that check (L2). ``hilomap`` waits for TIEHI and TIELO (second batch); until then the netlist check refuses any constant (J2)
   * - R9
     - AOI21_X1's PMOS row is 1.65 + 3 L wide, so L of 0.26 um or more needs 6 sites. At W 0.15 the gate-to-contact distance is 0.14 (Cnt.c + Gat.d), not 0.11.
     - serious
     - The size pick keeps every cell within its PDK cell's width in sites and shows the whole curve with wider variants marked. The rule table and the invariants carry the narrow gate-to-contact distance.
     - ``test_narrow_width_offset_and_gate_distance`` at W 0.15, 0.29, 0.30 and 0.31; ``test_aoi21_needs_a_sixth_site_from_l_026``; the size-pick test comes with the sizing study (``release:study:energy_vs_length``)
   * - R10
     - ``signoff extract`` matches the layout against the committed CDL first, so an L variant stops the sweep.
     - minor
     - Each variant has its own CDL and layout folder and is extracted with a study configuration through ``-D`` and ``--to``.
     - not built yet: the L sweep of the sizing study (``release:study:energy_vs_length``)
   * - R11
     - A TAP of 2 sites cannot hold an NWell tie with pSD on both sides. Without pSD along its side edges a neighbour's P+ Activ loses pSD.c, and two TAPs in rows that share a rail make a pSD notch under 0.31 um (pSD.b).
     - serious
     - TAP takes 3 sites, with pSD along both side edges and the top edge and the NWell tie in the notch between.
     - ``signoff run`` drc and abutment on TAP

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The substrate tie's pSD island was inset 0.075 um from each side edge, so two TAPs side by side left a 0.15 um pSD notch (pSD.b).
     - serious
     - The island keeps half the pSD space (0.155 um) from each side edge, which still clears a neighbour's N+ Activ by more than pSD.d.
     - ``signoff run`` abutment (the first run reported 24 pSD.b violations)
   * - B2
     - The island reached the VSS edge of the cell, so TAPs in two rows that share the VSS rail, offset by two sites, met in a 0.17 um pSD neck (pSD.a).
     - serious
     - The island also keeps 0.155 um from the bottom edge, and the substrate tie moves up to keep its 0.03 um pSD enclosure.
     - ``signoff run`` abutment (one pSD.a violation before the fix)

   * - B3
     - NAND2_X1 with both stacks against the gap had no path for Y. A wire over the NMOS Activ from the PMOS's middle Y strap to the NMOS end strap came 0.15 um from the VSS strap (M1.b needs 0.18), and the gap row already held both gate pads.
     - serious
     - The series NMOS pair sits against the VSS rail, and Y runs in the wire zone between its straps and the gap row. AOI21_X1's PMOS sits against the VDD rail too, so its inner node P1 runs below it.
     - ``signoff run`` drc and lvs on NAND2_X1 and AOI21_X1; ``test_zone_beside_a_stack_on_its_rail_keeps_metal1_space``
   * - B4
     - Gate pads that each grew at once as far as their neighbours' landings allowed left AOI21_X1's A1 pad 0.01 um of room, and the build stopped with "the pad of A1 does not fit".
     - minor
     - Every pad first widens to 0.35 um, and only then grows on towards its gate column.
     - the AOI21_X1 build; ``test_gate_pads_refuse_two_pads_that_cannot_both_reach_the_minimum_width``
   * - B5
     - A wire that overlapped a landing was neither left nor right of it, so the pad builder ignored it and would have shorted the pad to the wire.
     - serious
     - Obstacles are sorted left or right of the landing by their centres, so an overlap always breaks a limit.
     - ``test_gate_pads_refuse_a_landing_one_space_short_of_a_wire``

Second review
-------------

A second reading of the plan raised five cases. Case 3 was simulated here with ``make bench-temperature`` (``benches/temperature_inversion.sp``, extracted INV_X1 and the PDK's schematic sg13g2_inv_1, fan-out-of-4 chains). The other cases concern parts that are not built yet, so each one's rule goes into the reason of its row in ``signoff/pending`` until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The energy bench loads each cell with four copies of its own input. A cell with every width divided by 4 keeps its delay and cuts its energy by nearly 4, so it passes the 2x delay limit and the energy comparison, and is then about 4 times slower on a wire-dominated net.
     - serious
     - Both the gravel cell and its PDK cell drive the same fixed load from the same input slew, and energy and the delay limit are taken there.
     - the energy bench (``signoff run`` spec, rows half_below_kit_energy and all_below_kit_energy; ``tests/test_energy.py``); the delay limit is not built yet: ``release:study:energy_vs_length``; the input wiring beside the energy since the bench prints it; sg13g2_dfrbp_1: ``release:compare:kit_cells``
   * - C2
     - Setup bisected to the last time at which Q is right leaves out the CLK-to-Q push-out near the edge (200 ps early, 400 ps at the edge), so STA misses a failure on the next stage.
     - serious
     - A constraint time passes only when Q is right and CLK-to-Q is no more than 10 % above its value with early data.
     - ``src/gravel/char/sequential.py`` (``passes``); ``tests/test_sequential.py`` and ``tests/test_search.py`` at 1.09 and 1.11 times the early CLK-to-Q; ``signoff`` arcs judged setup, hold and recovery of DFFR_X1 at both nominal corners in the ``.ci/run`` of commit 167f6cd
   * - C3
     - At a reduced supply, cells are slower cold. At ss and 0.54 V the INV_X1 chain stage takes 1,761 ps at 125 C, 5,379 ps at 25 C and 14,758 ps at -40 C (3.05 and 8.38 times), and sg13g2_inv_1 behaves alike (2.90 and 7.60 times). At ss and 1.08 V the spread is under 2 %.
     - serious
     - The slow reduced corner is locked at the slowest temperature found at ss and 90 % of the supply, and the supply sweep screens logic at -40 C and 125 C.
     - ``make bench-temperature``; the study and the corner are not built yet: ``release:study:supply_sweep``, ``release:liberty:reduced_supply``
   * - C4
     - Energy is measured only on timing arcs, so the 19 of 20 clock edges that leave Q unchanged at an activity of 0.1 cost nothing in a power report.
     - serious
     - DFFR_X1's Liberty gets CLK energy for both edges with Q unchanged, by state, and D energy for its own edges.
     - CLK ``internal_power`` groups by D, Q and RESET_B and D groups by CLK state in both Liberty files; ``test_flip_flop_when_conditions_cover_every_state_once``; ``signoff`` arcs energy items of CLK, D, RESET_B and Q in the ``.ci/run`` of commit 167f6cd
   * - C5
     - Writing only the slowest side state gives STA a minimum delay that is too slow. B1 to Y rising in an AOI21 is 1.5 R with both A inputs low and 2 R with one, so a hold check can pass that fails in silicon.
     - serious
     - Each side state gets its own arc with ``when``, so STA takes the slowest for setup and the fastest for hold.
     - ``signoff run`` arcs at both corners (AOI21_X1's three B1 arcs re-simulated state by state); ``test_aoi21_has_one_arc_for_each_decisive_side_state``; DFFR_X1 waits: ``gravel:arcs:DFFR_X1/*/run``

The fixes above change the plan, so a reviewer who had no part in them worked concrete cases against them. That review ran ngspice on the PDK's schematic netlists and OpenSTA and Yosys on small Liberty files of its own, in a scratch folder that is not part of this repository, so its figures below are quoted from that review and were not run here.

.. list-table:: Review of the fixes
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With an ideal ramp at the input, the cell's own input energy leaves the figure, and L acts mostly on input capacitance. From L 0.13 to 0.30 um the C1 energy rose 4.4 % while the input energy rose 78 %, so the energy-versus-L curve comes out flat.
     - serious
     - Energy per transition is the cell's supply energy plus its own input energy, measured in the same bench, and sizes are picked on that sum.
     - the sum in the energy bench: ``test_plain_capacitor_energy_is_c_vdd_squared`` and ``test_arc_energy_counts_the_pin_on_its_rise_and_high_side_inputs`` in ``tests/test_energy.py``; the pick is not built yet: ``release:study:energy_vs_length``
   * - D2
     - The 2x delay limit at one light load hides weak drive: a variant at 1.75 times the PDK cell's delay at 13.5 fF was 2.04 times at 40 fF.
     - minor
     - The limit is checked at the fixed load and at three times it.
     - not built yet: ``release:study:energy_vs_length``
   * - D3
     - The fixed load was not a number. sg13g2_inv_1's input capacitance is 2.87 fF in the PDK's Liberty and 3.75 fF by charge over swing at 1.2 V, a 26 % difference in the load.
     - minor
     - The load is a fixed 13.47 fF at every supply, and the input slew is the fixed point of sg13g2_inv_1 driving it at each corner.
     - the energy bench (``signoff run`` spec, 53.69 ps after 3 iterations at typ_1p20V_25C); the fixed-point tests in ``tests/test_energy.py``
   * - D4
     - A passing removal time has no CLK-to-Q edge to measure, so the 10 % push-out rule cannot judge it, and pulse width had no criterion.
     - minor
     - Removal passes while Q stays within 10 % of its rail. A pulse width passes when the next edge still captures with no more than 10 % push-out.
     - ``test_removal_passes_while_q_holds_within_a_tenth`` and ``test_clock_to_q_may_push_out_by_a_tenth`` in ``tests/test_sequential.py``; a RESET_B low pulse passes when Q ends low; ``signoff`` arcs removal and pulse items at both nominal corners in the ``.ci/run`` of commit 167f6cd
   * - D5
     - The least energy-delay product of an inverter chain at tt and an activity of 0.1 falls at about 1.10 V, and the curve is flat within 3 % from 1.0 to 1.2 V, so the plan's pick rule would put the reduced supply just under nominal.
     - serious
     - The reduced supply is the step with the least energy per operation among those where the typical chain is no more than 10 times slower than at 1.2 V and every central cell passes logic at the slow reduced corner.
     - not built yet: ``release:study:supply_sweep``
   * - D6
     - A logic screen at -40 C with a 6 ns vector time rejects steps at which the flip-flop still works (PDK flip-flop CLK-to-Q about 6 ns at ss, 0.63 V and -40 C).
     - minor
     - The study sets the vector time at each step from the chain's delay at the slowest temperature.
     - not built yet: ``release:study:supply_sweep``
   * - D7
     - The locked slow corner at 1.08 V is also slightly slower cold (the chain 5 % at -40 C, some falling arcs up to 5.7 %).
     - minor
     - The corner is locked by the specification and stays. A bench of the project at ss, 1.08 V and -40 C reports the difference. It is larger than this review found: every first-release arc is slower cold at its slowest input slews, up to 2.04 times (INV_X1 at 2 ns and 0.5 fF), and the README's table names each arc.
     - ``make bench-cold`` (``src/gravel/study/cold.py``, ``tests/test_cold.py``); the README's table of the run at commit 2d966e2
   * - D8
     - When the CLK energy with Q unchanged is taken off the CLK-to-Q arc, a cycle that changes Q loses it, 36 % of that event with the PDK flip-flop's figures.
     - minor
     - The Q arc keeps the whole energy of a Q change, and the CLK groups cover only the states in which Q stays.
     - CLK groups with D unlike Q hold ``fall_power`` alone; ``signoff`` arcs matched the Q arc's energy from CLK at both nominal corners in the ``.ci/run`` of commit 167f6cd
   * - D9
     - RESET_B has no energy group, though the PDK flip-flop spends 14.1 fJ on a RESET_B rise and 29.9 fJ on a fall with Q already low.
     - minor
     - RESET_B gets energy groups for its own edges by CLK state, measured with D and Q low; the RESET_B fall that clears a high Q is in the Q arc's energy from RESET_B.
     - ``signoff run signoff/gravel.toml --only liberty,arcs,rebuilt`` on the Liberty of commit 2d966e2 passed RESET_B's energy item at both nominal corners
   * - D10
     - With one arc per side state and no default arc, a forgotten state leaves the worst delay 5.7 % low (sg13g2_a21oi_1, B1 to Y rising) and nothing fails.
     - minor
     - A project test checks that the ``when`` conditions of each pin pair cover every non-controlling state exactly once.
     - ``test_when_conditions_cover_every_side_state_once`` on both committed Liberty files, with a forgotten state, a doubled state and a stray condition as failing cases
   * - D11
     - Without ``sdf_cond``, OpenSTA writes three unconditional IOPATH entries for one pin pair, and an SDF reader keeps one, often the fastest.
     - minor
     - Every ``when`` gets its ``sdf_cond``.
     - ``test_when_and_sdf_cond_of_a_side_state``; ``test_opensta_writes_one_conditional_iopath_for_each_b1_state`` reads the typical Liberty into OpenSTA and finds three COND entries for B1 in its SDF; the Verilog ``specify`` paths carry the same conditions (``test_specify_delays_equal_the_stated_table_entry``)

Review of the shared-diffusion cells
------------------------------------

NAND2_X1 and AOI21_X1 changed the cell layer. Stacks may sit against their rail and leave a wire zone beside the gap row. Two stacks line up at one named gate or diffusion, and a gate whose NMOS and PMOS columns do not line up is joined by a widened poly pad or bends beside its band. Gate pads start as a Via1 landing on a pin track. A reviewer who had no part in the change worked concrete cases against it in a clone of this repository. The reviewer put variants at L from 0.13 to 0.30 um and width scales from 0.40 to 1.65 through the PDK's DRC deck (the maximal deck too) and LVS with scratch configurations, routed 200 AOI21_X1 and 400 mixed cells with OpenROAD's detailed router, and ran ngspice on netlists from ``signoff extract``. Those runs are not part of this repository, so their figures are quoted from the review. Every variant that built was clean in DRC and LVS apart from E1, the poly bend passed Gat.b, Gat.c, Gat.d and Cnt.e at every L, and both routing runs ended with no violation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A narrow width off the 0.01 um step (W 0.205, for example) centres its channel 0.0025 um off the grid, so the contact Activ is 0.295 um tall and holds no contact. DRC passed and LVS failed. NAND2_X1 failed LVS at 17 of the 32 scales from 0.40 to 0.71, AOI21_X1 at 4, and INV_X1 broke NW.d at 3. The PDK's PCell draws the same device without contacts.
     - serious
     - The stack builder refuses a width below 0.30 um that is off the 0.01 um step and names it, and ``scaled`` floors narrow widths to that step.
     - ``test_narrow_width_off_the_double_grid_step_is_refused_and_every_other_gets_contacts`` (W 0.15 to 0.30 in 0.005 um steps, both kinds); ``test_scaled_narrow_widths_land_on_the_double_grid_step``
   * - E2
     - AOI21_X1 at L 0.26 to 0.30 um raised "pmos stack leaves the cell", because the build always used the recipe's 5 sites, and its PCell drew an empty cell with exit 0.
     - serious
     - ``draw_variant`` draws a variant in the recipe's sites or in up to 2 more, with the recipe's pin tracks moved right by the extra sites or by fewer, and the PCells use it. The energy study marks a variant wider than its recipe, and the committed cells still use the recipe's sites.
     - ``test_every_length_of_the_sweep_builds_and_says_its_sites``; ``test_aoi21_needs_a_sixth_site_from_l_026``; the PCell test draws AOI21_X1 at L 0.30
   * - E3
     - AOI21_X1's P1 wire below the PMOS needs the PMOS straps to start at y = 2.33, so the PMOS can be no wider than 0.71 um (scale 1.11) although the band holds 1.05. From L 0.20 no AOI21_X1 that builds met twice sg13g2_a21oi_1's delay in the reviewer's bench (284.7 ps against 271.8 ps at L 0.20, worst arc A2 to Y rising).
     - serious
     - None in this step. The P1 wire needs another route before the study can size AOI21_X1's PMOS past 0.71 um, and the ``release:study:energy_vs_length`` row says so. AOI21_X1 at scales 0.47 to 0.71 (NMOS narrower than 0.30 um) did not draw either, because its pads and poly no longer fit beside the shifted NMOS gates (see E8). It draws there since L11.
     - listed miss: ``test_logic_cell_builds_at_every_scale_up_to_its_band[AOI21_X1]`` (expected to fail)
   * - E4
     - NAND2_X1's NMOS wire zone is less than a landing tall from NMOS W 0.66 (scale 1.58), and the Y wire silently left the pin tracks.
     - minor
     - ``route`` raises when it is asked for a landing that no pin track in its zone holds. Since L11, NAND2_X1 lands Y on its PMOS strap there instead.
     - ``test_route_refuses_a_landing_that_no_pin_track_in_its_zone_holds`` (now on NAND2_X1 at L 0.27 um and scale 1.6); ``test_logic_cell_builds_at_every_scale_up_to_its_band[NAND2_X1]``, a listed miss until L11
   * - E5
     - INV_X1 could not be drawn at scales 0.47 to 0.71, because a narrow NMOS moves its Y contact 0.03 um from the PMOS's when the gates line up.
     - minor
     - INV_X1 lines up its Y diffusion columns, and the gate pad's poly covers both gate columns.
     - ``test_inv_builds_with_a_narrow_nmos_beside_a_wide_pmos``; ``test_logic_cell_builds_at_every_scale_up_to_its_band[INV_X1]``
   * - E6
     - The rail-side poly runs (0.61 um for each NMOS gate) and the grown pads give more input wiring than the PDK cells. AOI21_X1's B1 has 0.56 fF of wiring against 0.42 fF in sg13g2_a21oi_1, 32 % of its input charge against 18 %.
     - minor
     - None in this step. The kit comparison will report input wiring beside energy, and the ``release:compare:kit_cells`` row says so.
     - the energy bench prints each cell's input wiring beside its energy (``make energy``: AOI21_X1 0.554 fF, sg13g2_a21oi_1 0.430 fF as the mean over its three pins); ``test_input_wiring_is_the_mean_of_each_pins_capacitance``
   * - E7
     - A recipe PCell that cannot draw its variant left an empty cell, and ``klayout -zz`` exited 0.
     - minor
     - Wider variants now draw (E2). A variant that fits no width still leaves KLayout's empty cell with its logged error, and the PCell test checks that every variant it draws has shapes and that such a variant raises when produced directly.
     - ``test_every_pcell_builds_inside_klayout``; ``test_recipe_pcell_refuses_a_variant_that_fits_no_width``
   * - E8
     - The fix of E2 drew AOI21_X1 at scale 0.49 in 6 sites with A1 and A2 poly shorted, and at L 0.28 with Gat.b broken at (1.12, 1.68). The pad builder kept Metal1 apart but never compared the poly of two inputs. This was found here, in a scratch ``signoff`` run of variants after the review.
     - serious
     - ``gate_pads`` refuses poly of two gate nets that touch or come within the poly space, and a wider variant moves the recipe's pin tracks with its extra sites. After the fix, a scratch ``signoff run`` of 12 variants (INV_X1 at scales 0.40, 0.49 and 0.61 and at L 0.30 with scale 1.60, NAND2_X1 at scales 0.40, 0.49 and 1.50 and at L 0.20 with scale 0.66, AOI21_X1 at scales 0.40 and 0.72, at L 0.25 with scale 1.11 and at L 0.28 in 6 sites) passed drc, lvs, abutment and lef. That configuration is not part of this repository or of CI.
     - ``test_gate_pads_refuse_poly_of_two_inputs_closer_than_the_poly_space``; ``test_gate_pads_refuse_poly_of_two_inputs_that_touch``; ``test_wider_variant_moves_the_pin_tracks_with_its_extra_sites``

Review of the flip-flop
-----------------------

DFFR_X1 changed the cell layer. Its stacks sit against their rails, which leaves five Metal1 tracks between the bands, centred on the well edge, with CN on the second and CP on the fourth from the clock inverters to the slave feedback. A net whose NMOS and PMOS diffusions lie on either side of the clock wires (D, CP, M, MB and S) crosses under them in a poly line between two contacts. Gate contacts sit on the tracks rather than in the gap row, and each pin is a Via1 landing on a pin track that the cell layer places where the other nets' Metal1 leaves room. The device layer gained a gate of its own length, extra room beside a contact and extra length of a shared diffusion, so that the gates of an NMOS and a PMOS stack stay in one column where one of them has a contact and the other has none.

Found while the cell was built:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The first circuit held both latches with unclocked weak keepers (0.15 um wide, L 0.13 to 0.50 um). In a schematic sweep of 600 runs (the keeper's L by five corners, eight supplies from 1.20 to 0.35 V and three temperatures, D through a 0.42/0.64 um inverter, Q loaded with 5 fF), no keeper length passed every corner below 1.08 V, and none passed at 0.45 or 0.40 V. Below about 0.6 V a longer NMOS carries more current in this PDK, 5 times more at L 0.5 than at L 0.13 at tt, 0.4 V and -40 C, so a longer keeper is stronger there. At 0.40 V the master gate lost to the keeper even with a data driver 64 times wider.
     - serious
     - Both latches hold through clocked feedback, which is off while its gate writes, so no write is ratioed outside the overlap of CN and CP at each clock edge (G6). The same bench on the committed CDL passed 40 of 40 runs at 0.60, 0.50, 0.45 and 0.40 V at all five corners at -40 and 125 C (periods 2, 10, 40 and 100 us, edges 10 % of the half period), 8 of 8 at 1.20 and 1.08 V at tt and ss at 25 and 125 C, and a 1 us hold with CLK stopped low and high and D toggling at ss, 1.08 V, 125 C and at ff, 1.32 V, 125 C. These runs were made before F3 widened the slave feedback's PMOS. After it, the bench passed 30 of 30 runs at 1.20, 0.45 and 0.40 V at all five corners at -40 and 125 C. The bench and its runs are outside this repository.
     - ``signoff run`` logic at typ_1p20V_25C and slow_1p08V_125C on the extracted netlist; logic at the reduced corners once the supply sweep locks them (``release:study:supply_sweep``)
   * - G2
     - A gate with contacts on two neighbouring tracks (the CN gate of the clock inverter, on the first and second) and a poly line with contacts on neighbouring tracks left a notch between their pads, and the PDK deck reported Gat.b at 4 places in a scratch ``signoff`` run.
     - serious
     - ``gate_contact`` and ``jumper`` fill between two pads of one net that are closer than the poly space.
     - ``test_jumper_fills_between_contacts_on_neighbouring_tracks``; ``test_second_contact_on_a_gate_merges_with_the_first_on_a_neighbouring_track``; ``test_notch_finder_sees_two_pads_on_neighbouring_tracks_left_apart``; ``signoff run`` drc
   * - G3
     - The inner nodes of the series pairs in the NAND and the slave feedback had contacts only to keep their gates in line with the PMOS above, and their floating straps broke M1.d (0.067 um2 against 0.09).
     - minor
     - A shared diffusion may be longer, so the gates stay in line without a contact.
     - ``test_shared_diffusion_length_lines_its_gates_up_with_a_contacted_one``; ``test_gate_pitch_across_each_diffusion_comes_from_rule_table``; ``signoff run`` drc
   * - G4
     - With a narrow NMOS (width scale 0.47 to 0.52) beside a PMOS of 0.30 um or more, the gate-to-contact distances differ, the gates of one column fell 0.03 um apart, and the variant did not draw.
     - minor
     - The recipe gives the stack with the shorter gate space extra room beside each contact.
     - ``test_dffr_builds_at_every_narrower_scale`` (0.40 to 1.00)
   * - G5
     - When the contact of the CLK gate leaned 0.085 um away from the CN gate, the CLK landing and the contact's Metal1 together covered 0.0881 um2, and the PDK deck reported M1.d in ``signoff`` drc and abutment.
     - serious
     - A landing's Metal1 spans the whole wire it lands on, and ``check_metal1`` refuses a piece under the minimum area before the cell is written.
     - ``test_metal1_check_refuses_a_piece_one_grid_step_short_of_the_minimum_area``; ``signoff run`` drc and abutment
   * - G6
     - CN and CP overlap for one inverter delay at each clock edge. In a schematic copy with clocked feedback (all devices at 0.15 um), a D change during a slow falling CLK edge passed through both latches at 0.35 and 0.40 V and 125 C with edges of 10 % of the half period, and not with edges of 2 %. The reviewer found no such disturbance in 216 runs of the committed circuit (CLK slew 0.2, 1 and 3 times CLK to Q).
     - minor
     - The Liberty bounds the CLK slew and the constraint tables give the hold time. ``python -m gravel.char.clock_slew`` finds no D edge at the falling CLK edge that reaches Q up to 2 ns, the index's last entry, at ff, 125 C and 1.08, 1.20 and 1.32 V, so CLK's ``max_transition`` is 2 ns. Searched further, a falling D at the start of the CLK ramp reaches Q from 63.64 ns at 1.32 V.
     - ``tests/test_clock_slew.py``; the characteriser's bound in the ``.ci/run`` of commit 167f6cd; ``make bench-clock-slew CLOCK_SLEW_LARGEST=1e-6`` at commit b389845

A reviewer who had no part in the change worked concrete cases against it in a clone of this repository, at commit 281b67d. The reviewer ran about 1,500 ngspice runs on the netlist from ``signoff extract``, a sweep of 2,340 variants over L and width scale, 14 variants through ``signoff`` drc, lvs and lef with a scratch configuration, and probes of the new cell-layer and device-layer calls. Those runs are not part of this repository, so their figures are quoted from the review. The reviewer found no functional failure of the circuit down to 0.30 V: capture, reset in both clock phases, reset release near an edge, a two-flop shift register, holding for 2 us in each phase and hold time all behaved, and the fault was caught for the right reason.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The channel tracks were stacked up from the NMOS straps, so the middle one sat on pin track 4 only at NMOS W 0.42. In narrower variants the CLK and RESET_B landings sat at y = 1.56 (scales 0.36 to 0.72), 1.615 and 1.675, on no pin track, and ``signoff`` drc, lvs and lef passed them.
     - serious
     - The tracks sit at the Metal1 pitch about the well edge, and ``landing`` refuses a height that is no pin track.
     - ``test_dffr_variant_puts_every_pin_on_a_via1_landing_on_a_pin_track`` (7 variants of L and scale); ``test_landing_refuses_a_height_off_the_pin_tracks_and_a_place_outside_the_cell``
   * - F2
     - Five tracks need the NMOS and PMOS widths of a stage to add up to 0.84 um at most, so no width scale above 1.0 draws, and from L 0.23 um (L 0.26 after the offsets below) DFFR_X1 needs more than its kit cell's 29 sites. The band test stopped at scale 1.0 and hid it.
     - serious
     - None in this step. The energy study can size DFFR_X1 only down in width and up to L 0.25 um, and the ``release:study:energy_vs_length`` row says so.
     - listed misses ``test_logic_cell_builds_at_every_scale_up_to_its_band[DFFR_X1]`` (to scale 2.5) and ``test_dffr_builds_at_the_longest_lengths_of_the_sweep``; ``test_dffr_builds_within_its_kit_width_up_to_l_025``
   * - F3
     - The recipe stated no reason for the feedback and reset sizes at commit 281b67d. MP10 alone pulls S up while CLK is low, and at 0.15 um RESET_B to Q with CLK low was 2.85 times CLK to Q at fs, 0.40 V, -40 C (1219 against 581 ns with CLK high) and 3.5 times at fs, 0.30 V, -40 C.
     - serious
     - The recipe gives the reason for every feedback and reset width. MP10 and the slave feedback's PMOS are 0.30 um, and the review's bench on the new extracted netlist gave RESET_B to Q with CLK low of 506 ns against 431 ns CLK to Q at fs, 0.40 V, -40 C, and 625 against 751 ns at ss, 0.45 V, -40 C.
     - the recipe's notes; the RESET_B arcs and pulse width come with the flip-flop's characterisation (``gravel:arcs:DFFR_X1/*/run``)
   * - F4
     - ``check_metal1`` saw only Metal1 drawn through ``metal1``, so a wire 0.02 um from a VSS strap, a wire on a strap and a wire across the VSS rail passed.
     - minor
     - Stack straps, rails and rail links join the Metal1 that ``check_metal1`` compares, and ``check_poly`` keeps every poly contact the gate-contact space from Activ.
     - ``test_metal1_check_sees_a_wire_one_grid_step_inside_the_space_of_a_strap``; ``test_metal1_check_sees_a_wire_on_a_strap``; ``test_metal1_check_sees_a_wire_across_the_rail``; ``test_poly_contact_refuses_a_place_closer_to_activ_than_the_gate_contact_space``
   * - F5
     - ``gate_contact`` took a shift that left its pad apart from the gate, floored contacts to half the grid (122 off-grid boxes at L 0.135), ``landing`` returned a box outside the cell, and ``jumper`` took an off-grid x and a track at y = 3.0.
     - minor
     - ``gate_contact`` refuses a shift that takes the pad off the gate and puts contacts on the grid, ``contact`` refuses an off-grid place, ``jumper`` takes channel tracks only, and ``landing`` stays inside the cell.
     - ``test_gate_contact_refuses_a_shift_that_takes_its_pad_off_the_gate``; ``test_poly_contact_refuses_a_place_off_the_grid``; ``test_jumper_refuses_a_track_outside_the_channel``; ``test_landing_refuses_a_height_off_the_pin_tracks_and_a_place_outside_the_cell``
   * - F6
     - The stack builder floored a gate length of 0.503 um to 0.50 and took extra room of 0.003 um and extra length of 0.0025 um off the grid.
     - minor
     - It refuses each of them off the grid.
     - ``test_lengths_and_room_off_the_grid_are_refused``
   * - F7
     - One strict expected failure covered the whole L sweep of DFFR_X1, so a planted failure at L 0.15 hid behind it, and the band test stopped at scale 1.0.
     - minor
     - Every L from 0.13 to 0.25 um is a test of its own, only L 0.26 to 0.30 is the listed miss, and the band test runs to scale 2.5.
     - ``test_dffr_builds_within_its_kit_width_up_to_l_025``; the listed misses of F2
   * - F8
     - 27 sites against the aim of 20, with no reason given, and the offsets beside the poly lines and contacts were bare numbers.
     - minor
     - The README gives the reason, and the recipe derives each offset from the rule table (the corner clearance of pads on neighbouring tracks, the poly space, the Metal1 space and the gate-to-contact distance).
     - ``signoff run`` goals (DFFR_X1.area_um2 at most 46.78) and spec (stretch row ``dffr_area_target``, noted as missed)
   * - F9
     - Yosys maps a flip-flop with asynchronous reset to DFFR_X1 but leaves one without reset unmapped, so until TIEHI exists every flip-flop of the routed block needs RESET_B from a port or from logic.
     - minor
     - The routed block's design resets every flip-flop from its reset port.
     - ``test_flip_flop_without_reset_stops_the_block``; the block stage's netlist check. Yosys 0.69 does map a flip-flop without reset, with RESET_B tied to a constant (J2)
   * - F10
     - The tests of the Verilog model need iverilog and yosys, and ``.ci/run`` checked for neither.
     - minor
     - ``.ci/run`` installs iverilog from the distribution when it is missing and stops when yosys is not on ``PATH``.
     - ``.ci/run`` on a fresh clone
   * - F11
     - The plan's cell layer describes only gate pads in the gap row.
     - minor
     - The README describes the channel style of DFFR_X1, its tracks, poly lines, pins and size limits. The plan lives outside this repository and was not edited.
     - this review

The routed block
----------------

``flow/`` takes ``flow/gravel_block.v`` through Yosys, OpenROAD and KLayout to a routed block in ``build/block/``, and ``signoff run`` judges it in its routed check. The block stage of ``make test`` runs the flow and its checks (``src/gravel/flow/checks.py``): the synthesised netlist holds gravel cells only and no constant, every row starts and ends with TAP and has no gap, every row cell lies within the latch-up distance of a TAP in its row, OpenROAD's ``check_power_grid`` finds VDD and VSS whole, and the detailed router ends with zero violations and no cell pin without an access point.

Found while the block was built:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - ``abc -liberty lib/gravel_typ_1p20V_25C.lib`` stopped with "ABC failed with status B". ABC's &nf mapper got a library with no timing (the Liberty is function-only) and no buffer, and its reader warned that it could not find a buffer gate. ``abc -genlib`` with Yosys's default script, which also ends in ``&nf``, stopped the same way on a genlib of the same three cells, while ABC's ``map -a`` mapped the block from that genlib.
     - serious
     - ``src/gravel/flow/genlib.py`` writes a genlib from the Liberty's areas and functions, with one unit of delay on every pin, and ``flow/synth.ys`` runs abc through it with ``map -a`` (area). Flip-flops still map from the Liberty by ``dfflibmap``. Once the Liberty has timing (characterisation), abc can read it directly.
     - ``test_genlib_holds_each_combinational_cell_with_its_liberty_area``; ``test_block_synthesises_to_gravel_cells_with_every_named_cell``; ``test_synthesised_block_does_what_the_rtl_does`` (iverilog, 3,000 cycles with a reset at cycle 1,500, RTL against the netlist with the cells' Verilog models)
   * - J2
     - F9 expected Yosys to leave a flip-flop without reset unmapped. Yosys 0.69 maps it to DFFR_X1 with RESET_B tied to ``1'b1``. The library has no tie cell, so the constant would reach the cell as an unrouted input.
     - serious
     - The netlist check refuses any constant in the synthesised netlist until TIEHI and TIELO exist and ``hilomap`` maps constants to them.
     - ``test_flip_flop_without_reset_stops_the_block``; ``test_netlist_refuses`` (a constant on a NAND2_X1 input)

Review of the routed block
--------------------------

The flow at commit e1b3c77 was given, with the requirements for the routed block and the plan's "Routed block" section, to a reviewer who had no part in it. The reviewer worked in a clone of their own and ran the block stage, ``signoff run`` routed, the flow tests, eleven variants of ``flow/pnr.tcl`` (utilisation 70 to 85 %, aspect ratios 0.5 and 2, other placement densities, a supply grid without the Metal1 to Metal4 connection, ``write_def`` versions 5.3 to 5.7, router verbosity 0 and 2, a stop after one router iteration), a simulation of 20,000 cycles each for five seeds against the RTL, and a Yosys equivalence proof (``equiv_simple -seq 5`` and ``equiv_induct -seq 5``, 51 of 51 points proved). Every variant that reached routing ended with zero violations and no cell pin without an access point, up to 81.2 % logic utilisation (89.4 % with taps); utilisations of 80 % and more with the default settings stopped in placement (``GPL-0301``) or detailed placement (``DPL-0036``) before routing, so they say nothing about pin access. The variant at 81.2 % streamed and passed ``signoff run`` routed. The reviewer did not run the PDK's maximal DRC deck on the block, which holds LU.a, nor a router log that ends in ``DRT-0073``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - With the nine Via1 to Via3 stacks on ROW_0's VSS rail removed from the GDS, ``signoff run`` routed still passed: extraction joins the floating rail to VSS through the TAP's substrate ties, so LVS sees one VSS net (the same cut on a VDD rail failed LVS). The flow's checks did not read the supply nets.
     - minor
     - ``flow/pnr.tcl`` runs OpenROAD's ``check_power_grid`` on VDD and VSS after the fill (an unconnected shape stops OpenROAD with ``PSM-0069``), and the routed check requires its ``PSM-0040`` line for each net once.
     - ``test_power_grid_not_found_whole_fails`` (a log without either line, with the line twice, and with ``PSM-0039`` in its place); the block stage
   * - K2
     - The netlist check read an instance only where the cell name, instance name and "(" ended a line, so a one-line ``sg13g2_inv_1 _3_ (.A(_0_), .Y(_1_));`` and a ``\$scopeinfo #(...) _9_ ( );`` passed. Yosys 0.69 writes neither here, and OpenROAD's ``link_design`` would stop on an unknown master.
     - minor
     - The check reads the netlist statement by statement and fails on any statement that is not a port, a wire, an assignment or a cell instance.
     - ``test_netlist_refuses`` (both forms, an ``always`` block, and text after ``endmodule``)
   * - K3
     - ``global_placement -density 0.7`` was always raised by the placer (``GPL-0302``: to 0.76 at 60 % and 0.98 at 75 %), so the setting did nothing.
     - minor
     - The target density is the placer's uniform density plus a fifth of the way to 1 (0.818 at 60 %).
     - the block stage's log (no ``GPL-0302``)
   * - K4
     - ``flow/stream.py`` had no test. In the reviewer's run, a copy of the GDS folder without FILL1 stopped it with "master FILL1 has no GDS", and an XOR of every placed master against its own GDS found no difference.
     - minor
     - Tests of the stream.
     - ``test_stream_places_each_cells_own_gds`` (XOR on every layer of each of the six cells, instance places and mirrors); ``test_stream_stops_on_a_master_without_gds``; ``test_stream_stops_on_a_missing_def``

The reviewer also checked the tap measure against the PDK's rules. LU.a limits the distance from any P+ Activ in NWell to an nSD NWell tie, and LU.b the distance from any N+ Activ in PWell to a pSD PWell tie, both to 20 um. The ties' Activ lies from x = 0.34 to 1.10 um inside the 1.44 um TAP, so measuring to the TAP's far edge overstates the distance to the nearest tie by at least 1.10 um. The vertical offset from a logic cell's NMOS Activ to the substrate tie is at most 0.89 um, which adds less than 0.03 um. In the block, the taps stand 36.0 um apart within a row, and the worst reach is 18.72 um. With ``tapcell -distance 20``, the check stops the stage with "reaches 20.16 um". Every row in every variant started and ended with TAP, with no gap and no overlap.

Review of NAND2_X1, AOI21_X1, DFFR_X1 and the routed block
----------------------------------------------------------

A review of the three landings before the repairs, with probes run as a new user would run them, found the cases below. Each one is a test or a run here, with its result before and after the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - With ``.B(en)`` removed from ``u_carry`` in a copy of ``flow/gravel_block.v``, Yosys ``check -assert``, the netlist check, OpenROAD, the stream and ``signoff run --only routed`` all passed at commit 0a1684b, and the RTL testbench printed ``errors 0 alarms x wraps x``, because ``!==`` takes an x in both models as a match.
     - serious
     - The netlist check takes each instance's pins from its recipe and refuses an input that is left out or empty, a pin the cell does not have, a pin connected twice and a positional connection. The testbench counts any x or z on a netlist output as an error.
     - ``test_netlist_refuses`` (an input left out and ``.B()``, among others); ``test_bench_counts_an_unknown_output_that_both_models_share``; ``test_floating_gate_input_is_refused_by_the_netlist_check_and_the_bench``, which synthesises the edited design: Yosys passes it, the netlist check stops with "input B of NAND2_X1 u_carry is left out", and the testbench counts 1,844 errors
   * - L2
     - The block flow judged that every row cell is placed and that the placed masters are row cells, the Liberty tests compared voltage, temperature and area, and ``tests/test_cells.py`` compared each recipe's site count with a table of kit sites. ``signoff`` routed, liberty and goals judge each of these.
     - minor
     - The repeats are gone, with the README's lines on them. The generator's own refusals stay, because they keep it from writing shapes that it knows to be wrong, and ``check_power_grid`` stays for H5.
     - ``signoff run`` routed, liberty and goals; ``test_power_grid_not_found_whole_fails``
   * - L3
     - ``test_flow_parameters_follow_the_template`` asserted literals (0.42, 0.24, 1.44, 20), so a ``params.py`` with hard-coded values passed it.
     - minor
     - The test takes every expected value from the template and the rule table, and a second test feeds the parameters a template and a rule table in which every figure differs.
     - ``test_flow_parameters_follow_the_template``; ``test_flow_parameters_follow_a_changed_template_and_rule_table``, which fails on a ``params.py`` with the track pitch written in
   * - L4
     - With ``latch_up_ntap`` removed from the rule table, ``make`` built every cell and only ``python -m gravel.flow.params`` failed, with an AttributeError.
     - serious
     - The loader holds the 36 keys that any stage reads and refuses a table without one, naming the key and the file, before anything is built. ``make`` now stops with "rule table has no latch_up_ntap".
     - ``tests/test_rules.py``: each listed key removed in turn, two keys removed, the unread keys removed, a scan of the sources that must find exactly the listed keys, and a recording of every key that a library build reads
   * - L5
     - The device builder refused ``W 0.35, ng 4`` as "W 0.085 um is below the minimum".
     - minor
     - The message gives the W and ng asked for and the finger width that breaks the rule.
     - the finger-width tests in ``tests/test_invariants.py`` (W 0.60 with 4 gates drawn, W 0.595 refused, the message of W 0.35); the ``pmos`` PCell's error layer in ``tests/test_pcells.py``
   * - L6
     - The ``stack`` PCell of kind pmos drew no pSD and no NWell, so the PDK's DRC deck read a user's PMOS stack as N+ Activ in the substrate (LU.b).
     - serious
     - The stack PCell draws pSD and NWell as the single device does. The cells draw their own wells and did not change.
     - the XOR of a one-gate stack against the ``pmos`` and ``nmos`` PCells on every shared layer at five sizes, and the enclosure test of a two-gate pmos stack, in ``tests/test_pcells.py``
   * - L7
     - AOI21_X1's B1 (1.68, 1.68) and Y (1.68, 1.26) could be reached from one Metal2 column only.
     - minor
     - Y lands at (2.16, 1.26), on pin track 4 at the end of its wire, a column that no other pin uses. A cell layer function lists the columns in which each pin can land, and a test refuses any cell in which two pins can land in one column only, the same one.
     - ``test_no_two_pins_share_their_only_landing_column`` on every cell; ``test_shared_column_finder_sees_two_pins_landing_only_in_one_column`` with the old AOI21_X1 landings as its failing case; ``signoff run`` drc, lvs, lef and abutment on the new layout
   * - L8
     - No gravel LEF held antenna data, so no flow could check antennas on a block of gravel cells.
     - serious
     - The LEF writer extracts each pin's net from the layout and writes ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs. The block flow runs ``check_antennas`` and fails on a violation. ANTENNA_X1, which repair needs, waits for the second batch (H4). DFFR_X1's D reaches the master gate's diffusion and no gate, so it carries a diffusion area only.
     - ``test_inv_gate_area_of_a_matches_the_hand_calculation`` (0.1378 um2) and ``test_inv_diffusion_area_of_y_matches_the_hand_calculation`` (0.3604 um2) in ``tests/test_lef.py``; the antenna report tests in ``tests/test_flow.py``; the block stage (no violation, 619 gate pins judged); listed miss ``test_every_input_of_a_logic_cell_has_a_gate_area[DFFR_X1-D]``
   * - L9
     - The fault entry of dffr_master_cut named a keeper that the cell does not have, the flip-flop's recipe gave keeper lengths and failing corners that disagreed with G1 and a ratio of 1.18 for 506 over 431 ns, and said that no write is ratioed. This review cited the plan by step number, pointed C4, D8 and D9 at a dropped row and said that every finding was fixed before any cell was drawn.
     - minor
     - Each statement is corrected or dropped. The recipe cites its figures as this review's (G1, F3), and G1 now says that writes are not ratioed outside the overlap of CN and CP.
     - the text itself
   * - L10
     - The class CellLayout held 529 of ``cell.py``'s 627 lines, and DFFR_X1's clearance arithmetic lived in its recipe under names such as ``k1n``, ``n0`` to ``n7`` and ``t1`` to ``t5``.
     - minor
     - ``src/gravel/wiring.py`` holds the tracks, straps, landings, jumpers, bridges and both spacing refusals, and ``cell.py`` keeps placement and the shapes by net (248 lines). DFFR_X1's clearances are named methods of the cell layer (``room_to_gate_with_pad``, ``room_to_leaning_contact``, ``start_for_far_contact``, ``first_landing_after`` and others), its stages and tracks have names (``master_hold``, ``cp_track`` and so on), and ``sites_for`` is gone. The aoi21_swap and dffr_master_cut patches were re-based in the same commits (H6).
     - ``tools/xor_layouts.py`` between the layouts of commit 0a1684b and the split found no difference on any layer of the six cells and the tie row, and none over 246 PCell variants; ``tests/test_xor_layouts.py``; ``tests/test_wiring.py`` (the moved tests with unchanged assertions, and tests of the new methods); ``signoff run`` faults, 5 of 5 caught
   * - L11
     - AOI21_X1 did not draw at width scales 0.47 to 0.71 or above 1.11, NAND2_X1 above 1.57 and DFFR_X1 above 1.0, and DFFR_X1 at L 0.25 with scale 0.5 stopped with "nmos stack leaves the cell", which no test covered.
     - serious
     - AOI21_X1 widens the stack with the shorter gate-to-contact distance beside each contact, as the rail pair does, so it draws at width scales 0.47 to 0.71 in 5 sites. NAND2_X1 lands Y on its PMOS strap where the wire below the NMOS holds no landing, so it draws up to scale 1.64 at L 0.13 um. AOI21_X1 above scale 1.11 (E3) and DFFR_X1 above 1.0 (F2) still do not draw, nor DFFR_X1 at L 0.25 with scale 0.5, nor at any scale from 0.40 to 0.71 from L 0.23 um, and the ``release:study:energy_vs_length`` row says so.
     - ``test_aoi21_builds_at_every_scale_up_to_its_p1_wire_limit_in_five_sites``; ``test_nand2_lands_y_on_its_pmos_strap_once_the_nmos_zone_holds_no_landing``; a scratch ``signoff run`` of 13 mended variants (drc, lvs, lef and abutment), not part of CI; listed misses ``test_dffr_builds_at_l_025_and_scale_05``, ``test_logic_cell_builds_at_every_scale_up_to_its_band[AOI21_X1]`` and ``[DFFR_X1]``
   * - L12
     - The flow's utilisation was fixed at 60 %, and the claim that the block routes clean up to 80 % named no run.
     - minor
     - ``make block UTILISATION=N`` sets it, 60 % in CI. The sweep at commit 2cc2a4f (and before it at a88db78) routed clean at 60, 70 and 75 % (78.2 % logic) and passed ``signoff`` routed each time. At 80 % global placement stopped with GPL-0301, because its pin-density padding took the cells to 101.6 % of the free area.
     - the README's utilisation table; ``test_place_and_route_refuses_a_missing_or_wrong_utilisation``; ``test_makefile_passes_the_utilisation_to_place_and_route``

Review of the plan change after the routed block
------------------------------------------------

The review of NAND2_X1, AOI21_X1, DFFR_X1 and the routed block (L1 to L12 below) changed the plan. It gained a step of repairs, a width sweep in the sizing study, a compaction of DFFR_X1 and a new build order, in which the supply sweep comes before the sizing study. A reviewer who had no part in the change read it against the library brief and worked the cases below. Its figures are quoted from that review and were not run here. The last column names the test or run that covers each finding, or the step of the plan's "Build order" that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - H1
     - Every flip-flop of the block is reset from ``rst_n``, and the netlist check refuses constants, so no constant survives synthesis and ``hilomap`` has nothing to map. TIEHI and TIELO would never be placed, and ``signoff`` routed would fail their use items from the second batch on.
     - serious
     - The block's RTL drives a constant output of each polarity once the tie cells exist, and NOR2_X1 and ANTENNA_X1 join the cells instantiated by name.
     - not built yet: ``signoff run`` routed in the step of the second-batch cells (``release:cell:TIEHI``, ``release:cell:TIELO``)
   * - H2
     - The sizes and the compacted DFFR_X1 were fixed before the reduced supply existed, so sizing at the reduced supply fed no decision. At 1.2 V the least-energy L is 0.13 um (D1), while at a low supply a longer NMOS carries more current (G1), and a width scale of 0.5 brings MP10 back to the 0.15 um of F3.
     - serious
     - The supply sweep comes first, on the cells as they stand. The sizing study then runs at both supplies and picks the least reduced-supply energy per operation within the 1.2 V delay limit and with ``logic`` passing at all four corners, and DFFR_X1 is compacted at the picked sizes.
     - not built yet: the pick test of the supply sweep (``release:study:supply_sweep``), the pick test of the sizing study (``release:study:energy_vs_length``) and ``signoff run`` logic at four corners (``release:liberty:reduced_supply``)
   * - H3
     - The idle clock energy that the compacted DFFR_X1 must not exceed had no definition, and the 27-site cell would no longer be built. Gating MP2, MN5, MN7 and MP8 straight from CLK would move about 2 to 2.6 fF onto the CLK pin, 3 to 3.7 fJ a cycle paid by the clock driver, and pass a figure that counts only the cell's supply.
     - serious
     - Idle clock energy is the supply energy of a CLK rise and fall plus CLK's own input energy, with D equal to Q, averaged over Q = 0 and 1, RESET_B high, at each supply's typical corner. The 27-site layout stays as a study variant at the same sizes and is measured in the same run.
     - not built yet: the bench of the DFFR_X1 compaction step; the energy bench's DFFR_X1 row comes with the flip-flop's characterisation (``release:compare:kit_cells``)
   * - H4
     - LEF antenna data without a diode cell lets OpenROAD check antennas but never repair them, and ``signoff`` does not read ANTENNADIFFAREA. INV_X1's Y has 0.36 um2 of drain diffusion, falling to 0.144 um2 at width scale 0.4, near the 0.16 um2 step of the technology LEF's Metal1 ratio, so a wrong diffusion figure would move the allowed wire length 16 times unnoticed.
     - serious
     - ANTENNA_X1 joins the second batch, and both antenna figures of INV_X1 are compared once with a hand calculation.
     - L8 below; the diode waits for the second batch (``release:cell:ANTENNA_X1``)
   * - H5
     - The repair step could delete ``check_power_grid`` as a repeat of the routed LVS. With nine Via1 to Via3 stacks removed from one row's VSS rail, ``signoff`` routed still passed, because extraction joins the rail to VSS through TAP's substrate ties.
     - serious
     - The plan names the flow checks that stay (``check_power_grid``, the netlist check with the floating-input case and the router's violation count) and the one that goes (the DEF's masters against the row cells).
     - L1 and L2 below; ``test_power_grid_not_found_whole_fails`` and the block stage
   * - H6
     - The layout fault patches carry context lines of the recipes' ``jumper``, ``gate_pads`` and ``pin`` calls, so the wiring split and the compaction of DFFR_X1 would stop ``patch`` and fail ``signoff``'s faults check.
     - minor
     - A step that rewrites a recipe or the cell layer's calls re-bases the patches in the same commit.
     - ``signoff run`` faults after the wiring split (L10)
   * - H7
     - The plan's own figures give 2 x 7 + 2 x 15 = 44 CPU minutes of characterisation, 22 minutes on 2 cores, against a stage of 20 minutes.
     - minor
     - The stage budget is 22 minutes within the 60, and the second batch must fit by a cheaper constraint search, not by dropping a corner.
     - the stage times that ``.ci/run`` prints; the reduced corners come with the supply sweep (``release:liberty:reduced_supply``)

Review of the flip-flop's tables up to the largest slew
-------------------------------------------------------

DFFR_X1's constraint and pulse-width tables grew from 3 by 3 over 0.03, 0.2 and 1 ns to 4 by 4 over 0.03, 0.2, 1 and 2 ns, so that they reach each pin's ``max_transition``, where the plan had them 3 by 3. A reviewer who had no part in the change read it against the library brief and the plan's "Characterisation" section and worked the cases below with the characteriser's own benches, search and pass rule on a copy of the extracted DFFR_X1, and with OpenSTA on the new Liberty, in a scratch folder that is not part of this repository. The review's figures are quoted from it and were not run here, apart from the ``dffr_slew`` rows that the last column names. The reviewer also found that a 3 by 3 table over 0.03, 0.2 and 2 ns, the cheaper alternative, would be optimistic at 1 ns (setup of D rising with D at 1 ns, 181.8 ps taken against 239.9 ps simulated at typ_1p20V_25C), that every early-data run and the pass rule's boundary behave at 2 ns slews at slow_1p08V_125C, and that the new table points re-simulate within 0.9 ps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Tables stopped at 1 ns while pins allowed 2 ns. At a 2 ns CLK slew OpenSTA took setup -378 ps where the flip-flop needs -269 ps (typ_1p20V_25C).
     - serious
     - Tables reach 2 ns, 4 by 4.
     - ``signoff`` rows ``dffr_slew_*_clk``, ``*_pin`` and the pulses
   * - M2
     - Interpolation between entries is optimistic, most at 0.3 to 0.45 ns where the constraints bend. At typ_1p20V_25C with D at 0.45 ns and CLK at 0.2 ns OpenSTA takes a setup of 75.5 ps for D rising against 101.8 ps simulated (5.2 times the allowance), and at 75.5 ps CLK to Q is 403 ps against 296 ps with early data. Recovery with RESET_B at 0.45 ns is -0.1 ps against 11.3 ps, and removal with CLK at 0.45 ns 197.0 ps against 215.2 ps, at which the flip-flop leaves reset. Of 60 single-axis points off the grid, 16 were optimistic misses and 24 pessimistic ones.
     - serious
     - 13 by 11 constraint tables with entries where the constraints bend. The worst of 132 scan points between entries is 0.56 of the allowance at typ_1p20V_25C (bench of commit f3c5674 on the Liberty of commit 4088cc4).
     - ``signoff`` rows ``dffr_slew_between_*`` (four) and ``dffr_slew_scan_worst``
   * - M3
     - The ``dffr_slew`` rows at 2 ns now sit on table points, where the bench repeats the characteriser's own search and agrees within 0.9 ps, so the bench would pass while M2 fails.
     - minor
     - The bench also measures the three points of M2, off the grid.
     - the ``dffr_slew_between_*`` rows
   * - M4
     - The searches take 1.6 times the CPU of the 3 by 3 tables (1,064 trials and 457.9 s against 656 and 287.8 s at typ_1p20V_25C), which puts a nominal corner over the plan's budget of about 7 CPU minutes.
     - minor
     - None in this change. The README gives the run count and CPU time of the run that made the committed Liberty, and says that the budget is not met.
     - the char stage's printed run count and CPU time per corner; R5 above
   * - M5
     - "0.2 ns on both pins" for the Verilog limits holds only while the CLK slew bound is at least 2 ns. With a 1.2 ns bound the CLK index is 0.0222, 0.1095, 0.5403 and 1.2 ns, and the limits would take 0.11 ns on CLK.
     - minor
     - The writer's comment and the README name the entry (the one at 0.2 ns of each index) and say when it is 0.2 ns.
     - ``test_stated_entries_are_named_in_the_model``, ``test_stated_entries_are_at_0p2_ns_of_the_characterisers_indexes``
   * - M6
     - The committed ``verilog/DFFR_X1.v``, the README's run counts and R5's CPU figures still described the 3 by 3 tables.
     - minor
     - Views and figures written again from ``make char`` at commit 2d251a9.
     - ``signoff run`` rebuilt; the README's DFFR_X1 section
