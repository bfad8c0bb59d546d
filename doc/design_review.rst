Second design review
====================

Cases found by reading the design and the specification, with no simulation behind them.
Each case below held for the design as first written; each stood as a row of
``signoff/pending`` until the part that carries its rule was built (the block issue built
both).
The first review's findings R1 to R12 and what covers each are in ``docs/review.md``.

Case 1: the row-end ties hide a tap that has lost its contact
-------------------------------------------------------------

Every row ends in a ``biasend`` with its own NWell and substrate ties, and every row cell
carries the template's NWell band, so the NWell of a row is one piece from end to end.
With the NWell tie's contact taken out of the tap master, each PMOS body still extracts
as VDD through the end ties, so a body comparison in the routed block passes; a tie-off
check that asks only whether each well reaches its rail passes too. The same holds for a
missing substrate contact. A tap could then ship with no working tie, and the middle of a
long row would lie up to half the row length from a tie, against the 20 um of LU.a and
LU.b.

Rule carried by the parts: the tie contact check (``checks/tie_contacts.py``) requires
every ntap1 and ptap1 tie to reach its rail through contacts of its own, instance by
instance, on each cell's GDS and on the routed block's.

Why ``routed`` cannot see either fault. signoff's routed check compares, for each
transistor, the net its body lands on in the block's extracted netlist, and its extraction
turns every tie into a plain wire between the well and the metal over the tie. A row's
NWell is one region from end to end, since every row cell carries the template's NWell
band, and the rows of a flipped pair share it; the biasends at both ends of every row tie
that region to VDD through their own contacts. So with the tap's NWell contact removed,
every PMOS body still extracts on VDD. The substrate is one region under the whole block,
tied to VSS by every biasend, so with the tap's substrate contact removed every NMOS body
still extracts on VSS. The comparison sees which net a body is on, not how far it lies from
a working tie, so neither fault changes anything it can see. A row without biasends would
not help with the substrate case either, because the other rows' ties still hold the one
substrate region.

How the faults are caught (``tests/faults/tap_no_substrate_contact.patch`` and
``tap_no_nwell_contact.patch``, signoff's faults check):

=============================  ==========================================================
fault                          fails
=============================  ==========================================================
tap: substrate tie's Cont gone tie contact check on the tap (``make tie-contacts``) and on
                               the routed block (``make tie-contacts-block``, every tap
                               instance named); every drawn check of signoff passes it
tap: NWell tie's Cont gone     signoff drc on the tap (LU.a: signoff places each row cell
                               between taps); tie contact check on the tap and on the block
=============================  ==========================================================

Settled: the per-instance rule catches both faults on the block, so the tap-and-inverter
row without row-end cells is not built and ``plan:block:tapless-row`` is dropped. The check
reads where a tie's contact is, not how far a device lies from a tie: the routed block's
distance from each cell to its row's ties is held by the routed-database test
(``tests/test_routed_db.py``), and LU.a and LU.b by signoff's drc on the routed block.

Case 2: nothing joins the supply rails of different rows
--------------------------------------------------------

The block as first designed gives VDD and VSS only Metal1 followpins; only BIAS gets
vertical straps and a block pin. In a block of four rows the two VDD rails have no
connection and their NWells are separate; the VSS rails meet only through substrate ties,
which an LVS that joins nets through the substrate may accept. One row's ground current
would then flow through the substrate, and the proof block would show users a supply grid
they must not copy.

Rule carried by the block: vertical Metal4 VDD and VSS straps with Via1 to Via3 stacks to
every rail of their net and block pins, and a routed-database test that each supply is
one net through metal alone. Built in ``block/flow.tcl``: pdngen puts 1.2 um Metal4 straps
at a 24 um pitch with Via1-Via3 stacks on every rail of their net and promotes them to
block pins; ``tests/test_routed_db.py`` reads the routed database and finds each of VDD,
VSS and BIAS one piece through metal and vias, and a copy with every Metal4 VDD strap
removed falls apart.
