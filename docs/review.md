# Review table

One row for each finding of the first design review (R1 to R12, and the second review's R13 and R14), naming the test
or run that covers it now, or the row of `signoff/pending` that holds it until the part
that covers it is built. The second review's cases are in `doc/design_review.rst`.

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 BIAS lines never joined in the block | biasend with a Via1-Via3 stack to a Metal4 pin; Metal4 straps to a BIAS block pin; a test that BIAS is one net | `cells/biasend/biasend.tcl` (Via1, Via2, Via3 at the bias line, Metal4 BIAS pin in its LEF; signoff drc, lvs, lef, abutment pass); `bias_array` passes signoff lvs with BIAS one net, and fault `fill1_bias_along_array` splits it. In the block, `block/flow.tcl` lays one Metal4 strap over each core edge's column of biasend pads, the left one to the BIAS block pin; `checks/routed_db.py` in `make checks` finds BIAS one piece through metal and vias (2 straps, 928 instance pins, 1 block pin), and `tests/test_routed_db.py` fails a copy whose two biasends of one row lose their stacks (that row's bias line stands alone); signoff `routed` passes the block's LVS | covered |
| R2 filler_placement never places every support cell | one instance of every decap, biasdecap and fill in the block netlist; a test that every row master is placed | `block/netlist.tcl` writes one fill1 into `block/isotap_block.v` beside the logic cells (decaps, biasdecap and the other fills wait for their cells: `plan:cell:*`); `checks/routed_db.py --masters` (in `make checks`) and `tests/test_block.py` find every row master placed (tap 30, fill1 642, inv_1 128, tiehi 8, tielo 8, buf_2 96, biasend 16); signoff `routed` reports every row cell used as drawn | covered for the cells that exist |
| R3 the diode study measures model artefacts | single-device scaling test, two gmin values, fit of area, perimeter and device terms; order test with devices rising while perimeter falls | pending `plan:study:diode-scaling`, `plan:check:diode-order` | open |
| R4 leakage agreement compared unlike currents | both runs take -sum(V x I) over every source at gmin 1e-15 | `char/char.tcl` (the Liberty) and `study/leakage.tcl` (the independent run, its own deck) both sum V x I over VDD, VSS, BIAS and each input driver at gmin 1e-15 on the netlist signoff extracts; `tests/test_study.py` holds the inverter at A=0, tt, to more than 30% of VDD's current leaving through the input driver and to an all-sources figure above 1.5 times the VSS-only one (measured in that run: 15.8 of 31.2 pA; 37.5 against 18.5 pW), and a second simulation of the inverter's two transistors alone against both states; signoff's arcs check found the same figures at the configured gmin and at 1e-15 (run of 2026-12-19) | covered for the central cells; BIAS carries no current in any cell yet (biasdecap waits: `plan:cell:biasdecap`) |
| R5 leakage entries no check re-simulates | own check reads every entry, states from the pins, cell_leakage_power against the mean | `checks/leakage_agreement.py` in `make checks` (tests: `tests/test_leakage_agreement.py`): every state from the Verilog inputs, the no-`when` entry of each cell with no input (tiehi, tielo, tap, fill1, biasend), cell_leakage_power against the study's mean; faults `inv_1_leakage_state_doubled` and `inv_1_cell_leakage_doubled` caught in signoff's faults check. The nand2 faults wait for nand2_1: `plan:fault:nand2-leakage-doubled` | covered for the central cells |
| R6 the NAND2 swap fault not caught as first written | swap every A=0/A=1 pair at both corners; B=0 at tt listed | pending `plan:fault:nand2-leakage-swap` | open |
| R7 cells with no logic signed off unjudged | `[[bench]]` decks and `[[spec]]` rows for tap, fills, decaps, diodes | `benches/tap_standby.sp`, `fill1_standby.sp`, `biasend_standby.sp` with `bench`/`reason` on those cells and four `[[spec]]` rows each (standby power, VDD, VSS and BIAS current; limit from the kit's fill cells' 0 pW in a 1 pW unit); `bias_array` has `array_standby.sp` (BIAS current); signoff spec passes at tt and ss_hot; `tests/test_benches.py` runs each deck on a resistor stand-in against a hand calculation. Decaps, diodes and the other fills wait for their cells | covered for tap, fill1, biasend |
| R8 the tap pitch given to tapcell is doubled | tap_distance 14.4 um for `-distance`; tied row ends; the test models tapcell | `tests/test_template.py`: `test_latchup_template_distance_within_rule`, `test_latchup_limit_just_past_fails`, `test_tapcell_model_matches_openroad` (the model against the installed OpenROAD, row by row), `test_latchup_worst_matches_hand_calculation`. The block: `block/flow.tcl` passes the template's tap_distance to tapcell with `biasend` at the row ends; `checks/routed_db.py` finds the worst cell 14.16 um from a tie against 14.4 um, and `tests/test_routed_db.py` fails a copy with one row's middle tap removed (28.32 um); signoff `routed` drc (LU.a, LU.b in the kit's decks) passes | covered |
| R9 the rail width blocks the first Metal1 track | Metal1 tracks at 0.21 + k x 0.42, first signal wire M1.e clear of each rail; Metal2 tracks blocked where the bias line crosses | `tests/test_template.py`: `test_widest_rail_that_clears_the_first_signal_track`, `test_track_partly_under_a_rail_is_the_rails`, the `rail_w_M1_e` and `bias_y_*`/`pin_track_min_*` limit cases; the bias line is a full-width BIAS pin in every cell's LEF (signoff `lef` passes). The block: `block/flow.tcl` makes the horizontal tracks at 0.21 + k x 0.42 from each row's VSS rail and the vertical ones at the site centres, read from the template; the detailed router ends with 0 violations and signoff `routed` drc passes | covered |
| R10 ANTP's well spacing bound to the wrong rule | separate names nplus_to_nwell (NW.d) and ntap_in_nwell (NW.e); mdr - 0.005 fault in both matrices | pending `plan:rules:mdr`, `plan:variants:antp`, `plan:fault:variant-mdr-minus` | open |
| R11 a bias line moved across the row escapes DRC and LVS | the template check on every cell's GDS; the across-row shift is caught only by the project's own check | `checks/template_cells.py` on every row cell in `make test`, with `tests/test_template_cells.py` (each band edge one grid step in and out, the bias line one step along and across); faults `fill1_bias_across` (template check fails) and `fill1_bias_along_abutment`, `fill1_bias_along_array` (abutment M2.b, bias_array lvs), all caught in signoff's faults check. With the across-row patch applied by hand, `signoff run --only drc,lvs,abutment` passed all three (2026-12-19): the 5 nm jog is legal to the kit's deck and the net stays whole, so only the project's template check catches it. fill4's two faults wait for fill4: pending `plan:fault:bias-*-fill4` | covered on fill1 |
| R12 a well label can make a missing tie look whole | no well label in any cell; the tap fault planted against `routed` and the tie-off check on the block | `cells/common.tcl` draws the NWell with no label, and so do tap and biasend (`row_ties`); signoff `lvs` passes every row cell with VDD/VSS bodies. The tap faults (`tests/faults/tap_no_substrate_contact.patch`, `tap_no_nwell_contact.patch`) are caught by the tie contact check (`checks/tie_contacts.py`, reading the GDS) on the tap and per instance on the routed block, in signoff's faults check. `routed` cannot see either (`doc/design_review.rst`, case 1); nor does drc's LU.a see the NWell one, though that fault was expected to fail it: listed in `signoff/pending` as `isotap:faults:tap_no_nwell_contact_drc` | covered by the tie contact check; the drc catch is a listed miss |
| R13 biasend ties hide a tap without its contact (second review) | each ntap1 and ptap1 reaches its rail through its own contacts, on the tap and on the block; both contacts planted | `checks/tie_contacts.py` (KLayout, the kit's tie derivation) in `make checks` on every cell, `bias_array` and every tap and biasend instance of the routed block, tests `tests/test_tie_contacts.py`; faults `tap_no_substrate_contact`, `tap_no_substrate_contact_block`, `tap_no_nwell_contact`, `tap_no_nwell_contact_block` caught in signoff's faults check; the tapless row is not needed (`doc/design_review.rst`, case 1) | covered; `tap_no_nwell_contact_drc` listed as a miss |
| R14 nothing joins the supply rails of different rows (second review) | Metal4 VDD and VSS straps with Via1-Via3 stacks to every rail, block pins, a database test that each supply is one net through metal alone | `block/flow.tcl`: pdngen Metal1 followpins, 1.2 um Metal4 straps at 24 um with Via1-Via3 stacks, block pins on Metal4; `checks/routed_db.py` finds VDD and VSS one piece each (48 and 60 vias), and `tests/test_routed_db.py` fails a copy with every Metal4 VDD strap removed (VDD in 12 pieces); signoff `routed` lvs passes | covered |
