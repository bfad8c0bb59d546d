# isotap

Standby-leakage support library for a differential (CML) row template on IHP SG13G2.

## 1. The library

isotap is the row template and the support cells that a CML row needs around its user's own
cells: a well tap, fillers of 1, 2 and 4 sites, tie-high and tie-low cells, an inverter, a
buffer, two-input NAND and NOR gates, a spare-gate cell, antenna diodes in one, two and three
fingers, two supply decaps, a bias-line decap and the row-end cell, each with every view (Magic layout script, CDL schematic, LEF, Verilog,
Liberty at two corners), a leakage study of every cell and a routed proof block. The row is 5.04 um high,
twelve Metal1 tracks of 0.42 um, on the site `isotap_site` (0.48 x 5.04 um). VSS runs on a
0.48 um Metal1 rail along the row's lower edge and VDD along its upper edge, half in each
abutting cell; a 0.30 um Metal2 bias line, the CML tail bias shared by the row, crosses every
cell 0.84 um above VSS. Rows flip in pairs, so the bias line always lies next to VSS.
OpenROAD's `tapcell` places a `tap` every 28.8 um in each row, alternate rows offset by
14.4 um, and a `biasend` at both ends of every row, which lifts the bias line to a Metal4 pin
where the block joins the rows. Every template number is kept in `template/isotap.tcl` and
read from there by every other script.

The decaps hold the supplies and the bias line. decap4 and decap8 put no gate on a rail: a
cross-coupled tie pair holds node H at VDD and node L at VSS, a PMOS capacitor hangs on L and
a small NMOS capacitor on H, since the NMOS gate leaks more per um2 than the PMOS gate. A
slow supply ramp sets the pair at both corners. A fast ramp does not: the PMOS capacitor couples
L up with VDD while the NMOS capacitor holds H near VSS, so the pair starts in the wrong state
(H low, L high), and in a cold part even a slow ramp can leave it there. From the wrong state only
leakage turns the pair, slowly, and until it has turned the decap gives a small part of its
capacitance. No bench of the library ramps the supply from zero or measures that time.
biasdecap is an NMOS capacitor on the bias line, whose gate current into BIAS is its own by
design. spare_1 holds a tielo, a nand2_1, a nor2_1 and an inv_1 with every gate input on the
tie's LO, which is its one pin; a metal fix cuts a gate free and wires it into the user's
logic. ant_1f, ant_2f and ant_3f each put a dantenna (N+ in the substrate) and a dpantenna (P+
in the NWell) on pin A, 1.536 um2 of junction each, in one, two or three fingers of their own
diffusion, so the perimeter rises with the finger count at equal area; each ties its own
NWell and substrate under the rails, as the tap does. The diode study (`doc/diode-table.md`)
gives their reverse currents per device, per um of perimeter and per um2 of area at both
corners.

## 2. Two commands

The two commands below set up everything they use (Python runs in a virtual environment that
make creates under `build/venv`) and need only the tools of section 6 and `PDK_ROOT`.

    make          # every view signoff judges, then signoff run; the verdict is the last line
    make test     # make's views, pytest, the own checks, then signoff run; fails on FAIL or ERROR

`.ci/run` installs the Debian packages these use (make, tcl, tcllib, patch, python3,
python3-venv) and calls `make test`.

The table below lists what each command writes and how long it took on a fresh clone, with an
empty HOME and the PATH `/usr/local/bin:/usr/bin:/bin`, on 2 cores (runs of 2026-12-20 under
`taskset`; `make`, then `make test`, ran in one clone while `.ci/run` ran in another on two
other cores of the machine).

| command | writes | time |
|---|---|---|
| `make` | `build/gds/CELL.gds`, `build/lef/CELL.lef` (Magic, one run folder `build/run/CELL` a cell); `build/extracted/CELL.spice` (signoff extract); `build/char/` and `build/lib/*.lib` (ngspice, both corners); `build/study/leakage.csv`, `decap.csv`, `kit.csv`, `leakage-table.md`, `diodes.csv`, `diodes-fit.csv` and `diode-table.md`; `build/block/isotap_block.odb`, `.def`, `.v`, `.gds`, `drt.rpt`, `flow.log`; `build/venv`; `build/signoff/isotap/` and `build/signoff-isotap.out` (signoff's report) | 11 min 43 s (commit 6fb23d1) |
| `make test` after `make` | the same where out of date, then `build/block-db/` (routed-database dump), pytest's folders under the system's temporary folder, and signoff's report again, with `signoff/pending` printed before the verdict | 8 min 52 s (commit 6fb23d1; 890 tests) |
| `.ci/run` on a fresh clone | all of the above | 15 min 10 s (commit 6fb23d1; 890 tests) |

The other targets refresh the committed, generated files; `make help` lists every target.

| command | writes |
|---|---|
| `make lef` | `lef/*.lef` from the layouts (signoff's `rebuilt` check compares them with a fresh build) |
| `make lib` | `lib/isotap_tt_1p20V_25C.lib`, `lib/isotap_ss_1p08V_125C.lib` from a fresh characterisation (`CHAR_JOBS` workers, default 2) |
| `make leakage-table` | `doc/leakage-table.md`, `.csv`, `doc/leakage-table-decap.csv` and `doc/leakage-table-kit.csv` from the leakage study, and `doc/diode-table.md`, `.csv` and `-fit.csv` from the diode study |
| `make block-sta` | `doc/block-sta.md`: the proof block's paths at both corners (OpenRCX, OpenSTA) |
| `make midpoints` | `doc/char-midpoints.md`: the Liberty tables between grid points against ngspice (a probe, not in `make test`) |
| `make checks` | nothing committed: the tie-off, template, leakage agreement, decap estimate, diode order, tie contact and routed-database checks |

A missing kit, a template key off the kit's grid or an error in a layout script stops the
build with one line that names the cause: `PDK_ROOT is not set`, `template/isotap.tcl: key
rail_w = 0.483 is off the kit's 0.005 um grid`, or `cells/tap/tap.tcl:7: invalid command name
"rowties"`. The proof block's database is moved into place only after the flow's
router-violation check has passed, so an interrupted or failed run leaves none.

## 3. The verdict

`signoff` is the project's sign-off command. Only a run whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`; the
verdict stays OPEN while `signoff/pending` holds a row, and no release is made then. Today
the verdict is OPEN: `signoff/pending` holds 9 rows, the views, rules, study structures and
planted faults not yet built, the block's worst-case wire rules, and two measured misses,
each with its reason. `make` and
`make test` exit 0 on PASS or OPEN and 1 on FAIL or ERROR.

## 4. Cells

The table below lists the library's cells in `cells/library.tcl`'s order, with the array
that signoff judges as a cell of its own. Areas are the LEF's size; a site is 0.48 x 5.04 um.

| cell | function | ports | sites | area (um2) |
|---|---|---|---|---|
| tap | well tap: NWell tie (ntap1) under VDD, substrate tie (ptap1) under VSS | VDD VSS BIAS | 1 | 2.419 |
| fill1 | filler: rails, bias line and wells, no device | VDD VSS BIAS | 1 | 2.419 |
| fill2 | filler: rails, bias line and wells, no device | VDD VSS BIAS | 2 | 4.838 |
| fill4 | filler: rails, bias line and wells, no device | VDD VSS BIAS | 4 | 9.677 |
| inv_1 | inverter, Y = !A | A Y VDD VSS BIAS | 3 | 7.258 |
| tiehi | tie-high, HI = 1, through a device (no gate on a rail) | HI VDD VSS BIAS | 3 | 7.258 |
| tielo | tie-low, LO = 0, through a device (no gate on a rail) | LO VDD VSS BIAS | 3 | 7.258 |
| buf_2 | buffer, X = A | A X VDD VSS BIAS | 5 | 12.096 |
| nand2_1 | two-input NAND, Y = !(A & B); the kit's sg13g2_nand2_1 sizes | A B Y VDD VSS BIAS | 4 | 9.677 |
| nor2_1 | two-input NOR, Y = !(A + B); the kit's sg13g2_nor2_1 sizes | A B Y VDD VSS BIAS | 4 | 9.677 |
| spare_1 | spare gates: tielo, nand2_1, nor2_1 and inv_1, every input on LO, the outputs internal | LO VDD VSS BIAS | 10 | 24.192 |
| ant_1f | antenna diodes: dantenna and dpantenna on A, each 0.96 x 1.60 um in one finger; own ntap1 and ptap1 | A VDD VSS BIAS | 3 | 7.258 |
| ant_2f | antenna diodes as ant_1f, each in two fingers of 0.48 x 1.60 um | A VDD VSS BIAS | 3 | 7.258 |
| ant_3f | antenna diodes as ant_1f, each in three fingers of 0.32 x 1.60 um | A VDD VSS BIAS | 4 | 9.677 |
| decap4 | supply decap: PMOS capacitor on node L and NMOS capacitor on node H, both held by a cross-coupled tie pair (no gate on a rail) | VDD VSS BIAS | 4 | 9.677 |
| decap8 | supply decap as decap4, with about twice the capacitor gate area | VDD VSS BIAS | 8 | 19.354 |
| biasdecap | bias-line decap: NMOS capacitor, gate on BIAS through Via1, source, drain and body on VSS | VDD VSS BIAS | 4 | 9.677 |
| biasend | row end: both ties and a Via1-Via3 stack from the bias line to a Metal4 BIAS pin | VDD VSS BIAS | 1 | 2.419 |
| bias_array | every row cell once, abutted between two biasends (LVS of the bias line's continuity) | VDD VSS BIAS and each cell's signal pins | 68 | 164.506 |

bias_array has no LEF: its sites and area are those of the row it fills (32.64 x 5.04 um).
signoff reports 187.79 um2 for it, the extent of its drawn shapes (33.12 x 5.67 um): the NWell
reaches 0.24 um past each end of the row and 0.39 um above it, and the VSS rail 0.24 um below.

## 5. Adding a cell

A new cell is named in the files below and nowhere else; `tests/test_cell_list.py` fails
while any of them disagrees with `cells/library.tcl`.

1. Add its name to `library_cells` in `cells/library.tcl`. The Makefile, the block flow,
   `bias_array`'s layout and the tests read the list from there. A decap also goes into
   `library_decaps` with the node it holds against VSS.
2. Write `cells/NAME/NAME.tcl` (Magic, on the frame of `cells/common.tcl`),
   `cells/NAME/NAME.spice` (the CDL schematic, not derived from the layout) and
   `cells/NAME/NAME.v` (Verilog, with specify for a cell with arcs).
3. Give it an entry in `char/cells.tcl`: kind `logic` (function, arcs, slews and loads; an
   arc of a cell with more inputs holds each other input at its non-controlling level),
   `tie` (the constant), `antenna` (inputs only: pin capacitance and leakage) or `physical`
   (no signal pin).
4. Name it in `signoff/isotap.toml`: in `[library] cells` and in a `[[cell]]` entry with its
   ports; a cell with no signal pin also takes `bench` and `reason`, and a `[[bench]]` deck in
   `benches/` with its `[[spec]]` rows.
5. Add its instance to `cells/bias_array/bias_array.spice` (and its signal pins to
   `bias_array`'s ports in the toml and in `benches/array_standby.sp`).
6. Use it in `block/netlist.tcl` and write the netlist again:
   `tclsh block/netlist.tcl block/isotap_block.v`. An antenna cell joins the generator's
   `antennas` list, which puts one on each block input in turn.
7. A cell that carries its own well and substrate ties goes into the Makefile's `TIED` list,
   so that `make tie-contacts` expects them.
8. Run `make lef lib leakage-table` and commit the refreshed files, then add its row to the
   table of section 4.

## 6. Tools

The build needs the tools below on PATH; the versions are those found on this machine on
2026-12-20.

| tool | version | used for |
|---|---|---|
| ihp-sg13g2 kit under `$PDK_ROOT` | as installed (no version file) | tech files, models, rule values, DRC and LVS decks |
| Magic | 8.3.629 | layout scripts, GDS and LEF |
| Netgen | 1.5.321 | LVS (through signoff) |
| KLayout | 0.30.8 (its Python module: 0.30.8 beside Debian's python3, 0.30.12 beside the python3 that the full PATH finds first) | DRC (through signoff), GDS checks, block stream-out |
| ngspice | 45 | characterisation, leakage study, benches |
| OpenROAD | 26Q2 | proof block, OpenRCX |
| OpenSTA (`sta`) | 3.1.0 | block timing |
| Yosys | 0.69 | Liberty read-back (through signoff) |
| Icarus Verilog | 13.0 | model and block simulation |
| tclsh with tcllib | 8.6.16, json 1.3.6 | template, characteriser, study |
| python3 with venv | 3.13.5 (Debian's, on the minimal PATH of `.ci/run`'s trial) or 3.11.7 (first on the full PATH); the packages of `requirements.txt` (pytest 8.4.2, liberty-parser 0.0.29 with lark 1.3.1) in `build/venv` | checks and tests |
| GNU Make | 4.4.1 | the build |
| signoff | 1.6c | sign-off |

## 7. Repository

The table below says where each part of the library lives.

| path | what |
|---|---|
| `template/isotap.tcl` | the row template: every template number |
| `template/grid.tcl` | the template's keys on the kit's layout grid, checked before anything is built |
| `template/site_lef.tcl` | writes `lef/isotap_site.lef` (the SITE) |
| `template/check_template.py` | the template against the kit's rule values, and the tap distance against LU.a and LU.b |
| `cells/library.tcl` | the one list of row cells |
| `cells/common.tcl` | the row-cell frame: rails, bias line, NWell, pSD bands, ports |
| `cells/run.tcl`, `scripts/magic_run.sh` | one Magic batch run of a layout script, its errors named by file and line |
| `cells/CELL/` | a cell's layout script, CDL schematic and Verilog |
| `cells/tie_pair.tcl` | the cross-coupled pair that tiehi and tielo draw |
| `cells/decap_pair.tcl` | the tie pair and capacitors that decap4 and decap8 draw |
| `cells/gates.tcl` | contact columns, poly contacts and the two-input gate that nand2_1, nor2_1 and spare_1 draw |
| `cells/antenna.tcl` | the finger diodes, pin bar and ties that ant_1f, ant_2f and ant_3f draw |
| `cells/bias_array/` | every row cell's GDS placed once in one abutted row |
| `char/` | the characteriser (ngspice), the Liberty writer, the grid probe, `states.tcl`, the one Tcl reader of a cell's inputs, states and side inputs, `netlist.tcl`, the study's and the decap bench's reader of subcircuits, `libread.tcl`, the grid probe's and the study's reader of Liberty tables, and `spice.tcl`, the one ngspice batch run of the benches and the diode study |
| `lib/`, `lef/` | the generated Liberty and LEF views, committed with their generators |
| `study/leakage.tcl` | the leakage study, with each decap's capacitance and the comparison with the kit's cells; writes `doc/leakage-table.md`, `.csv`, `-decap.csv` and `-kit.csv` |
| `study/diodes.tcl` | the diode study: the kit's diode facts, the scaling probe, two gmin values, the fit of area, perimeter and device terms, the hand calculation; writes `doc/diode-table.md`, `.csv` and `-fit.csv`; `study/files.tcl` holds both studies' paths, command line and result writing |
| `benches/` | signoff's `[[bench]]` decks for the cells with no logic; `decap.tcl` runs each decap and the kit's decap from its CDL in one deck; `antenna.tcl` an antenna cell's reverse currents; `common.tcl` their inputs |
| `checks/` | the own checks: tie-off, template, tie contacts, leakage agreement, decap estimate, diode order, routed database; `layout_files.py` and `library_files.py` are their one reader of each kind of file |
| `block/` | the proof block: netlist generator, OpenROAD flow, stream-out, timing |
| `signoff/isotap.toml` | signoff's configuration, with the locked `isotap.limits.toml` |
| `signoff/pending` | everything not built or not met, a row each with its reason |
| `scripts/signoff_verdict.sh` | signoff on every configuration, `signoff/pending` first and the verdict last |
| `requirements.txt` | the Python packages that make installs in `build/venv` |
| `tests/` | pytest; `tests/faults/` the planted faults that signoff's faults check applies; `tests/cases/` test inputs |
| `doc/` | the leakage table, the diode table, the block's timing, the grid probe and the design review table |
