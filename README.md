# Daxel

Daxel is an arithmetic add-on library for the IHP SG13G2 standard cells (sg13g2_stdcell). Its cells are drawn in
the kit's 3.78 um rows on CoreSite, so that they abut kit cells in any order and flip. The cells built so far are an XOR/XNOR
pair (daxel_xorxnor2_1), a full adder at two drives (daxel_fa_1, daxel_fa_2), a half adder (daxel_ha_1) and a majority
cell (daxel_maj3_1), all built on a transmission-gate XOR/XNOR core with restoring inputs and outputs.

## Commands

| Command      | What it does                                                                  |
|--------------|-------------------------------------------------------------------------------|
| `make`       | builds every view (GDS, LEF, extracted netlists), signs off and prints the report |
| `make check` | rebuilds the views, signs off (which compares the committed LEF with the rebuilt one) and runs pytest |

`make lef-update` copies the rebuilt LEF over the committed lef/daxel.lef after a layout change.
`make plan` rewrites the wiring of each recipe with the route planner (daxel/layout/plan.py). It is run
by hand after a change of columns or widths, and a test holds the committed wiring to the planner's output.

## Tools

The project needs `signoff`, the sign-off command of this workplace, beside KLayout (with its Python module),
Magic, Netgen, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `make` runs `signoff run signoff/daxel.toml`. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

## Layout

| Path                     | Contents                                                  |
|--------------------------|-----------------------------------------------------------|
| daxel/tech/sg13g2.toml   | layers and layout-rule values, under the kit's rule names |
| daxel/layout             | generator (klayout.db) and route planner                  |
| daxel/cells              | one recipe for each cell                                  |
| daxel/views              | LEF writer                                                |
| daxel/sizing.py          | schematic sizing sweep (doc/sizing.rst)                   |
| daxel/report.py          | summary of the sign-off report and the open items         |
| cells                    | hand-written schematics                                   |
| benches                  | swing and flip testbenches, run by sign-off               |
| lef/daxel.lef            | LEF abstracts, generated from the layout                  |
| signoff                  | sign-off configuration, locked limits, pending list       |
| doc                      | sizing, layout and design review                          |
| tests                    | pytest, own inputs in tests/cases, fault patches in tests/faults |
