# isotap

A standby-leakage support library for a differential (CML) row template on IHP SG13G2:
the row template, the support cells that a CML row needs around the user's own cells
(tap, fills, ties, inverter, buffer, decaps, bias decap, antenna diodes, spare gates),
every view of them, a leakage study and a routed proof block.

Built so far: the template (`template/isotap.tcl`); the row cells `tap`, `fill1`, `inv_1`,
`tiehi`, `tielo`, `buf_2` and the row-end cell `biasend`, with their layout scripts,
hand-written CDL and generated LEF; `bias_array` (every row cell once, abutted); the
tie-off and template checks; five planted faults. What the plan still holds is
listed, a row each with its reason, in `signoff/pending`.

## Two commands

    make          # build every view (GDS and LEF into build/) and run signoff
    make test     # pytest, the own checks (make checks), then signoff run on every
                  # configuration; prints signoff/pending and fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what these use and calls `make test`.

## Tools it needs

- The kit `ihp-sg13g2` under `$PDK_ROOT`; Magic 8.3 with the kit's tech file, Netgen,
  KLayout, ngspice; tclsh with tcllib; python3 with pytest and the klayout module.
- `signoff`, the project's sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the
  pending list: the library is not signed off then, and no release is made while
  `signoff/pending` holds a row.

## Layout

| path | what |
|---|---|
| `template/isotap.tcl` | the row template: every template number, sourced by every other script |
| `template/site_lef.tcl` | writes `lef/isotap_site.lef` (the SITE) from the template |
| `template/check_template.py` | checks the template against the kit's rule values and tapcell's tap placement |
| `cells/common.tcl` | the row-cell frame every layout script draws: rails, bias line, NWell, pSD bands, ports |
| `cells/CELL/CELL.tcl` | Magic 8.3 layout script of one cell |
| `cells/CELL/CELL.spice` | the cell's CDL schematic, written by hand |
| `cells/tie_pair.tcl` | the cross-coupled two-transistor pair that tiehi and tielo draw |
| `cells/bias_array/` | every row cell's GDS placed once in one abutted row (signoff `row = false`) |
| `checks/tieoff.py` | tie-off check of extracted netlists: no MOS gate on a rail, no undriven gate, bodies on their rails (`--tied`) |
| `checks/template_cells.py` | template check of each row cell's GDS: rails, bias line, pSD bands and NWell against the template |
| `tests/faults/` | planted faults, each a patch that signoff's faults check applies to a copy |
| `lef/` | LEF views generated from the layouts (`make lef`), committed with their generator |
| `signoff/isotap.toml` | signoff configuration (kind cells) with the locked `isotap.limits.toml` |
| `signoff/pending` | everything of the plan not built or not met, with its reason |
| `scripts/signoff_verdict.sh` | runs signoff on every configuration for `make` and `make test`, and fails unless each verdict is PASS or OPEN |
| `docs/review.md` | the design review's findings and what covers each |

`make checks` runs the own checks on the built cells: the tie-off check on the netlists that
`signoff extract` writes, and the template check on the cells' GDS.

`make lef` rebuilds the committed LEF views; signoff's `rebuilt` check fails when they
differ from a fresh build.
