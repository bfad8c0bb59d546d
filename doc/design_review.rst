Design review
=============

1. Findings
-----------

The table below holds every finding of the two design reviews of the library: R1 to R12
from the first, R13 and R14 (cases 1 and 2) from the second, R15 to R17 from the first
review's sizing notes on the decoupling cells, R18 to R20 from the library's own runs
while the two-input gates and the spare-gate cell were built, R21 to R25 from the runs
that built the antenna cells and the diode study, and R26 from a report on the decaps'
start-up. Each row gives the failing case, its severity, the fix or the reason there is
none yet, and the test or run that covers it now. A finding whose part is not built yet
stays a row of ``signoff/pending`` under the key named in its last column.

Severity: *high*, a shipped cell or block would be wrong on silicon and no check would
say so; *medium*, a figure or a check would be wrong or missing, but signoff or a later
step would still see the fault; *low*, a test would be weaker than it claims.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1: the bias lines of the rows are never joined in the block
     - high
     - ``biasend`` lifts the bias line through Via1 to Via3 to a Metal4 BIAS pin; the
       block flow lays a Metal4 strap over each column of biasend pins, the left one a
       BIAS block pin.
     - ``bias_array`` in signoff ``lvs`` (BIAS one net); fault ``fill1_bias_along_array``;
       ``make routed-db-check`` (BIAS one piece through metal and vias) with the copies of
       ``tests/test_routed_db.py`` that remove one row's biasend stacks.
   * - R2: filler_placement need not place every support cell
     - medium
     - ``block/netlist.tcl`` places one instance each of fill1, fill2, fill4, decap4,
       decap8 and biasdecap by name; ``filler_placement`` fills the rest with the fills.
     - signoff ``routed`` ("the block uses every row cell as now drawn"); the cells not
       drawn yet: ``plan:cell:*``.
   * - R3: the diode study would measure model artefacts
     - medium
     - Not built yet: a single-device scaling probe, two gmin values, a fit of area,
       perimeter and device terms, and an order check with devices rising while the
       perimeter falls.
     - ``plan:study:diode-scaling``, ``plan:check:diode-order``.
   * - R4: the leakage agreement compared unlike currents
     - high
     - Both the characteriser and the study take -sum(V x I) over every source (VDD, VSS,
       BIAS, each input driver) at gmin 1e-15 on the netlist signoff extracts.
     - ``tests/test_study.py`` (the inverter at A=0: the input driver's share and a second
       simulation of its two transistors); signoff ``arcs``.
   * - R5: no check re-simulates the Liberty's leakage entries
     - medium
     - ``checks/leakage_agreement.py`` holds every entry, each state from the Verilog
       inputs, and cell_leakage_power against the study's mean.
     - ``make leakage-check`` with ``tests/test_leakage_agreement.py``; faults
       ``inv_1_leakage_state_doubled``, ``inv_1_cell_leakage_doubled``,
       ``nand2_1_leakage_state_doubled`` and ``nand2_1_cell_leakage_doubled``.
   * - R6: the NAND2 swap fault as first written is not caught
     - low
     - The fault swaps every A=0/A=1 pair at both corners and is caught. The B=0 pair
       alone at tt (41.12 against 35.27 pW) reads -14.2% and +16.6%, inside the 20% bar:
       a listed miss.
     - faults ``nand2_1_leakage_pairs_swapped`` (caught) and
       ``nand2_1_leakage_b0_pair_swapped_tt`` (``isotap:faults:nand2_1_leakage_b0_pair_swapped_tt``).
   * - R7: cells with no logic are signed off unjudged
     - medium
     - A ``[[bench]]`` deck and ``[[spec]]`` rows for every cell with no signal pin, the
       limit from the kit's fill cells (0 in a 1 pW unit).
     - signoff ``spec`` on ``tap``, the fills, ``biasend``, the decaps and
       ``bias_array`` at both corners; ``tests/test_benches.py`` and
       ``tests/test_decap_bench.py``; the diodes: ``plan:cell:ant_*``.
   * - R8: the tap pitch given to tapcell is doubled
     - high
     - ``tap_distance`` is 14.4 um, passed to tapcell as ``-distance``, with ``biasend`` at
       the row ends.
     - ``tests/test_template.py`` (the arithmetic bound from LU.a and LU.b, with a case just
       past it); signoff ``routed`` DRC runs LU.a and LU.b on tapcell's real placement.
   * - R9: the rail width blocks the first Metal1 track
     - medium
     - Metal1 tracks at 0.21 + k x 0.42 um; the rail clears the first signal track by M1.e;
       the Metal2 tracks under the bias line are the bias line's.
     - ``tests/test_template.py`` (the widest rail that clears the track, the limit cases
       of ``rail_w``, ``bias_y`` and ``pin_track_min``); the router ends with 0 violations
       and signoff ``routed`` DRC passes.
   * - R10: ANTP's well spacing is bound to the wrong rule
     - medium
     - Not built yet: separate names for NW.d and NW.e, and the minus-one-step fault in both
       matrices.
     - ``plan:rules:mdr``, ``plan:variants:antp``, ``plan:fault:variant-mdr-minus``.
   * - R11: a bias line moved across the row escapes DRC and LVS
     - medium
     - ``checks/template_cells.py`` holds every band of every row cell's GDS to the
       template.
     - ``make template-check`` with ``tests/test_template_cells.py``; faults
       ``fill1_bias_across``, ``fill1_bias_along_abutment``, ``fill1_bias_along_array``
       and the same three on fill4.
   * - R12: a well label can make a missing tie look whole
     - high
     - No cell labels a well; the tap faults are planted against the tie contact check.
     - signoff ``lvs`` on every row cell; faults ``tap_no_substrate_contact`` and
       ``tap_no_nwell_contact`` (tie contact check); the expected drc catch does not
       happen: ``isotap:faults:tap_no_nwell_contact_drc``.
   * - R13 (case 1): the row-end ties hide a tap that has lost its contact, because the
       extraction turns every tie into a wire and the biasends tie each row's NWell and the
       substrate
     - high
     - ``checks/tie_contacts.py`` requires every ntap1 and ptap1 tie to reach its rail
       through Cont shapes of its own, instance by instance.
     - ``make tie-contacts`` and ``make tie-contacts-block`` with
       ``tests/test_tie_contacts.py``; faults ``tap_no_substrate_contact``,
       ``tap_no_substrate_contact_block``, ``tap_no_nwell_contact``,
       ``tap_no_nwell_contact_block``.
   * - R14 (case 2): nothing joins the supply rails of different rows
     - high
     - pdngen lays 1.2 um Metal4 VDD and VSS straps at a 24 um pitch with Via1 to Via3
       stacks to every rail of their net, promoted to block pins.
     - ``make routed-db-check`` (VDD and VSS one piece each through metal and vias) with
       the copy of ``tests/test_routed_db.py`` that removes every Metal4 VDD strap;
       signoff ``routed`` LVS.
   * - R15: the bias decap's gate current breaks the array's bias-current bound
     - medium
     - biasdecap's gate leaks into BIAS by design. ``benches/array_standby.sp`` subtracts
       the current of a lone biasdecap, run in the same deck at the same corner, so the
       0.4 pA bound still holds for every other cell; biasdecap's own limit is its
       capacitance per BIAS current against the kit's decap_4 capacitance per leakage
       current.
     - signoff ``spec`` rows ``array_bias_current`` and ``biasdecap_*`` at both corners.
   * - R16: the kit's decap_8 is 7 sites, not 8
     - low
     - decap8 stays 8 sites; its limits compare with the kit's sg13g2_decap_8 as it is.
     - signoff ``spec`` rows ``decap8_*`` at both corners.
   * - R17: one Cox for both capacitor types puts the estimate 12% off on the PMOS part
     - medium
     - ``checks/decap_estimate.py`` takes each device type's Cox from its own toxo in the
       kit's model card, at the corner's factor.
     - ``make decap-estimate`` with ``tests/test_decap_estimate.py`` (the hand calculation
       on decap4); fault ``decap4_capacitance_doubled``.
   * - R18: spare_1's gate inputs joined to LO through one GatPoly bar need a poly change
       to cut a gate free, not a metal fix
     - medium
     - Each of the five inputs has its own GatPoly, poly Cont and Metal1 pad, joined to the
       LO strap by one short Metal1 link that a fix erases; each gate output has a Metal1
       landing. spare_1 grows from 8 to 10 sites.
     - faults ``spare_1_input_floating_layout`` (the link erased in the layout: lvs) and
       ``spare_1_input_floating`` (in layout and CDL: the tie-off check).
   * - R19: the grid probe's runs ended nor2_1's ss_hot rise 3 to 6% short of VDD
     - low
     - Two PMOS in series rise slower than the inverters the window was sized on: the
       probe's window grows from 20 to 40 ns/pF after the ramp.
     - ``make midpoints`` (``doc/char-midpoints.md``: every point of the four logic cells
       within the arcs tolerance).
   * - R20: the block's timing run stopped on spare_1's LO, a driver pin with no net
     - low
     - ``block/sta.tcl`` names a driver pin with no net and goes on; a pin on a net that the
       SPEF leaves out still fails the run.
     - ``tests/test_block_sta.py`` (the four open LO pins named; a truncated SPEF fails).
   * - R21: an antenna cell with no tie of its own leaves its diodes' well and substrate
       open
     - high
     - A diode's NWell or substrate terminal is no MOS body, so nothing outside the cell ties
       it in lvs. ant_1f, ant_2f and ant_3f draw the tap's ntap1 and ptap1 under their rails,
       each with its own Cont; ant_1f was drawn and passed lvs before the other two.
     - fault ``ant_no_ties_layout`` (lvs on ant_1f: the NWell and the substrate unmatched);
       ``make tie-contacts`` expects a tie of each kind in every antenna cell.
   * - R22: a four-site cell's tie cut lands between sites, 0.08 um from the cut of the row
       that shares the rail
     - medium
     - ``row_ties`` centres the tie's Cont on a site, the middle one or the one right of the
       middle, so that the cuts of abutting rows meet or clear Cnt.b.
     - signoff ``abutment`` (failed on Cnt.b with ant_3f before the change).
   * - R23: a transient edge on A stalls ngspice in the kit's darea card
     - medium
     - The characteriser takes an antenna pin's charge over the swing from the AC
       capacitance at 13 bias points, integrated by trapezoids; the transit time, series
       resistance and breakdown tail of darea drive a transient's time step to femtoseconds.
       signoff's arcs check does not simulate an antenna cell's pin or leakage.
     - ``tests/test_antenna.py`` (pin capacitance against the model cards' depletion charge
       and the extracted wiring, within 5%); faults ``ant_1f_capacitance_doubled`` and
       ``ant_1f_leakage_states_swapped`` (``make leakage-check``).
   * - R24: dpantenna's reverse current lies at the gmin floor only at 25 C
     - low
     - The diode study checks dpantenna's 3 x gmin x V facts at 25 C; at 125 C its saturation
       current rises above the floor and the fit gives numbers. The order check judges
       dantenna only, whose groups stand above the floor at both corners.
     - ``make diode-study`` (``doc/diode-table.md`` sections 1, 3 and 4).
   * - R25: the order of the antenna cells' currents follows their device count, not their
       perimeter
     - low
     - dantenna's current is a per-device breakdown tail, so the largest-perimeter form
       leaks most because it has most fingers; the order check says which term decided.
       A comb of fingers joined into one diffusion extracts as one device of the comb's
       bounding width, so the check cannot see it; lvs against the CDL does.
     - ``make diode-order`` with ``tests/test_diode_order.py``; fault
       ``diode_perimeter_not_summed``.
   * - R26: a fast supply ramp, or a cold part, starts decap4 and decap8 in the wrong state
     - medium
     - None in the circuit; no start-up time is specified. README section 1 says so.
     - None: no bench ramps the supply from zero.
