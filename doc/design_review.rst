Design review
=============

The plan was given, with the library brief, to reviewers who had no part in it, and they worked concrete cases through it with the PDK's rules, PCells, DRC deck and ngspice. Each finding below was fixed in the plan before any cell was drawn. The last column names the test or ``signoff`` run in this repository that covers the finding, or the build step of the plan that will cover it where that part is not built yet.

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
     - ``tests/test_template.py`` (top-row NWell enclosure); ``signoff run`` drc and abutment; the row-end flow test comes with the routed block (plan step 6)
   * - R3
     - A Via1 landing of 0.29 by 0.21 um on pin track 1 sat 0.175 um from the rail, and one on the gap track came 0.125 um from a PMOS strap.
     - serious
     - Pin tracks k = 2 to 6, gap Metal1 from 1.55 to 1.81 centred on track 4, so a gate pad and its landing clear both straps by 0.18 um.
     - ``tests/test_template.py`` (landings on every pin track, tracks 1 and 7 refused); ``signoff run`` routed comes with the block (plan step 6)
   * - R4
     - The pmos_endcap fault moves no shape, because each strap covers its Activ and the contact array counts for itself, so a fault that DRC must catch would never be caught. At W 0.64 the count is 1 with the endcap term and 2 without it.
     - serious
     - The fault is a ``command`` fault on the recomputation test, which reads the count from the construction log at W 0.64.
     - ``test_pmos_count_subtracts_both_endcaps`` in ``tests/test_invariants.py``; ``signoff run`` faults, entry pmos_endcap. ``test_endcap_term_moves_no_shape`` finds 35 of the 181 widths from 0.15 to 1.05 um where the count changes, and none where a shape does.
   * - R5
     - 1,321 runs a corner at 0.17 s for a gate and 0.70 s for the flip-flop came to 717 s, over the 10 minutes planned, and a 1 ps step made it 53 minutes.
     - serious
     - Each constraint point is bracketed from its neighbour's result, and the transient step follows the bench length. Budget about 7 CPU minutes a nominal corner.
     - not built yet: characterisation (plan step 4) prints its run count and CPU time per corner
   * - R6
     - Four corners with a 300 ns flip-flop bench at ss, 125 C and 0.54 V came to 130 CPU minutes, 65 minutes on 2 cores before the rest of CI.
     - serious
     - 5 by 5 tables at the reduced corners, bracketed constraints, step scaled to bench length, and a budget per CI stage.
     - not built yet: CI stage times after the reduced corners land (plan step 8)
   * - R7
     - A supply sweep that starts at 0.40 V stops above the minimum-energy point, and a slow corner at 90 % of a 0.35 V pick would fail logic.
     - serious
     - The sweep runs from 0.20 V and fails when its minimum is on an end step. The reduced supply is the step with the least energy-delay product among those where every central cell passes logic at ss, 125 C and 90 % of the step.
     - not built yet: the supply sweep (plan step 7)
   * - R8
     - From the second batch on, synthesis would not use every row cell (abc never emits tie cells), so the routed check would fail its use items.
     - serious
     - The block instantiates every row cell that synthesis is not sure to use, hilomap maps constants to TIEHI and TIELO, and a flow test compares the routed masters with the library's row cells.
     - not built yet: the routed block (plan step 6)
   * - R9
     - AOI21_X1's PMOS row is 1.65 + 3 L wide, so L of 0.26 um or more needs 6 sites. At W 0.15 the gate-to-contact distance is 0.14 (Cnt.c + Gat.d), not 0.11.
     - serious
     - The size pick keeps every cell within its PDK cell's width in sites and shows the whole curve with wider variants marked. The rule table and the invariants carry the narrow gate-to-contact distance.
     - ``test_narrow_width_offset_and_gate_distance`` at W 0.15, 0.29, 0.30 and 0.31; the size-pick test comes with the study (plan step 7)
   * - R10
     - ``signoff extract`` matches the layout against the committed CDL first, so an L variant stops the sweep.
     - minor
     - Each variant has its own CDL and layout folder and is extracted with a study configuration through ``-D`` and ``--to``.
     - not built yet: the L sweep (plan step 7)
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
