Second review of the plan
=========================

Cases found by reading the plan and the specification, with no simulation behind them.
Each case below held for the plan as written; both concern parts not built yet, so each
stands as a row of ``signoff/pending`` until the part that carries its rule is built.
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

Rule carried by the parts: the tie-off check requires every ntap1 and ptap1 region to
reach its rail through contacts of its own, instance by instance; the block carries a
tap-and-inverter row without row-end cells, on which the routed body comparison sees a
tap without its contact. Pending rows: ``plan:check:tie-off``, ``plan:block:tapless-row``,
``plan:fault:tap-no-contact``.

Case 2: nothing joins the supply rails of different rows
--------------------------------------------------------

The plan gives VDD and VSS only Metal1 followpins; only BIAS gets vertical straps and a
block pin. In a block of four rows the two VDD rails have no connection and their NWells
are separate; the VSS rails meet only through substrate ties, which an LVS that joins
nets through the substrate may accept. One row's ground current would then flow through
the substrate, and the proof block would show users a supply grid they must not copy.

Rule carried by the block: vertical Metal4 VDD and VSS straps with Via1 to Via3 stacks to
every rail of their net and block pins, and a routed-database test that each supply is
one net through metal alone. Pending row: ``plan:block:supply-straps``.
