# Daxel

Daxel is an arithmetic add-on library for the IHP SG13G2 standard cells (sg13g2_stdcell). Its cells are drawn in
the kit's 3.78 um rows on CoreSite, so that they abut kit cells in any order and flip. The cells built so far are an XOR/XNOR
pair (daxel_xorxnor2_1), a full adder at two drives (daxel_fa_1, daxel_fa_2), a half adder (daxel_ha_1) and a majority
cell (daxel_maj3_1), all built on a transmission-gate XOR/XNOR core with restoring inputs and outputs.

## Commands

| Command      | What it does                                                                  |
|--------------|-------------------------------------------------------------------------------|
| `make`       | builds every view (GDS, LEF, extracted netlists), signs off and prints the report |
| `make check` | rebuilds the views, signs off (which compares the committed LEF and kit adder with the rebuilt ones) and runs pytest |

`make lef-update` copies the rebuilt LEF over the committed lef/daxel.lef after a layout change, and `make kit-update`
does the same for the kit reference adder (blocks/adders/kit_rca8_abc.v, mapped by Yosys and ABC onto the kit's cells
alone, and its SPICE form benches/kit_rca8_abc.inc). `make report` prints the sign-off summary with the energy and
carry ripple of each 8-bit adder beside the kit's.
The wiring of daxel_xorxnor2_1 and daxel_fa_1 is written by hand in their recipes. `make plan` rewrites that of
the other three cells with the route planner of the first layouts (daxel/layout/plan.py) after a change of columns
or widths, and a test holds the committed wiring to its output. The level router (`python3 -m daxel.layout.route
CELL`) searches group orders and routes a compact recipe on its levels. It was used for the first compact layouts
and is kept for trials of new recipes.

## Tools

The project needs `signoff`, the sign-off command of this workplace, beside KLayout (with its Python module),
Magic, Netgen, ngspice, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. `make` runs `signoff run signoff/daxel.toml`. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

## Layout

| Path                     | Contents                                                  |
|--------------------------|-----------------------------------------------------------|
| daxel/tech/sg13g2.toml   | layers and layout-rule values, under the kit's rule names |
| daxel/layout             | generator (klayout.db), route planner and level router    |
| daxel/cells              | one recipe for each cell                                  |
| daxel/views              | LEF writer, Verilog to SPICE netlist converter            |
| daxel/sizing.py          | schematic sizing sweep (doc/sizing.rst)                   |
| daxel/report.py          | summary of the sign-off report and the open items         |
| cells                    | hand-written schematics                                   |
| benches                  | swing, flip, rca8_energy and rca8_delay testbenches, run by sign-off, and the flip and carry studies |
| blocks/adders            | RTL and Yosys script of the kit reference adder           |
| lef/daxel.lef            | LEF abstracts, generated from the layout                  |
| signoff                  | sign-off configuration, locked limits, pending list       |
| doc                      | datasheet, sizing, layout, energy, ripple and design review |
| tests                    | pytest, own inputs in tests/cases, fault patches in tests/faults |
