============
Daxel layout
============

Every Daxel cell is drawn by daxel/layout/generator.py from a recipe in daxel/cells and the rule table
daxel/tech/sg13g2.toml. A recipe lists the diffusion columns of the cell, its channel wiring and its labels.
The generator places the columns, shares diffusion between neighbours, draws contacts, poly, implants, the
well, the taps and the rails, and writes build/gds. No PCell and no kit cell is used.

---------------
1. Row template
---------------

The cells follow the row of sg13g2_stdcell, so they abut the kit's cells in any order and flip. The vertical
positions are given in table 1. They follow from the rules named beside them.

.. table:: Table 1. Vertical positions (um)

   +-------------------------------+----------------+----------------------------------------------+
   | Item                          | Position       | Set by                                       |
   +===============================+================+==============================================+
   | VSS and VDD rails (Metal1)    | 0 and 3.78,    | sg13g2_stdcell                               |
   |                               | 0.44 wide      |                                              |
   +-------------------------------+----------------+----------------------------------------------+
   | Taps (Activ under each rail)  | 0.30 high      | sg13g2_stdcell                               |
   +-------------------------------+----------------+----------------------------------------------+
   | nMOS Activ bottom             | 0.48           | pSD.c1 and pSD.j from the substrate tap      |
   +-------------------------------+----------------+----------------------------------------------+
   | pMOS Activ top                | 3.30           | pSD.d1 and pSD.i from the well tap           |
   +-------------------------------+----------------+----------------------------------------------+
   | NWell and pSD bottom          | 1.75           | sg13g2_stdcell                               |
   +-------------------------------+----------------+----------------------------------------------+
   | Channel tracks T0 to T4       | 1.10, 1.505,   | M1.b beside a Via1 landing, and the contact  |
   |                               | 1.91, 2.315,   | strips at the outer edge of each row         |
   |                               | 2.72           |                                              |
   +-------------------------------+----------------+----------------------------------------------+

Diffusion contacts sit at the rail side of each row, one a slot, so the channel between the rows stays free
for wiring. A gate is contacted on a poly pad on one of the tracks that keep Cnt.e and Gat.d to the Activ of
its own and its neighbouring columns. A gate sits 0.42 um from its contact columns (PITCH and RAIL_PITCH in
daxel/cells/common.py), so that Metal2 can run over every column. The generator can place the gates beside a
rail column at the contacted minimum of 0.265 um, but no cell uses that yet.

----------
2. Wiring
----------

Metal1 runs along the five tracks and vertically inside a column. Metal2 runs vertically over any column and
horizontally at any level, and a Via1 joins the two layers over a diffusion column. A poly column joins the
pads of its own gate. Output pins and inputs that need it have a Metal1 bar that holds a Via1 landing at two
neighbouring Metal2 tracks of the 0.48 um grid, and a test holds every signal pin to that.

The wiring of each recipe is written by the route planner (daxel/layout/plan.py), a negotiated-congestion
router on the column and track grid, with the recipe's PLAN_SEED. `make plan` runs it, and a test holds the
committed wiring to the planner's output. The planner's spacing model covers the cases below.

* Two nets never share a Metal1 or a Metal2 grid point.
* Metal2 of two nets is never on neighbouring levels of one column, or on columns less than 0.42 um apart.
* Metal1 of two nets is never on columns less than 0.365 um apart, on the same or a neighbouring track.
* A Via1 on the top track is kept out of a column whose pMOS strip belongs to another net.
* The two pads of a split gate are at least two tracks apart (Gat.b between the two poly stubs).

The own check of the generator fails a recipe whose nets touch on a conducting layer, and the kit's DRC deck
is the judge of every spacing (`signoff run signoff/daxel.toml`, check drc).

-------------
3. Cell sizes
-------------

The sizes of the cells in run `signoff run signoff/daxel.toml` are listed in table 2.

.. table:: Table 2. Cell sizes

   +------------------+-------------+-------+-------------+
   | Cell             | Width (um)  | Sites | Area (um2)  |
   +==================+=============+=======+=============+
   | daxel_xorxnor2_1 | 9.12        | 19    | 34.474      |
   +------------------+-------------+-------+-------------+
   | daxel_fa_1       | 13.92       | 29    | 52.618      |
   +------------------+-------------+-------+-------------+
   | daxel_fa_2       | 13.92       | 29    | 52.618      |
   +------------------+-------------+-------+-------------+
   | daxel_ha_1       | 11.04       | 23    | 41.731      |
   +------------------+-------------+-------+-------------+
   | daxel_maj3_1     | 11.52       | 24    | 43.546      |
   +------------------+-------------+-------+-------------+

daxel_fa_1 misses its area goal of 45.4 um2 (25 sites). With the contacted minimum beside the rail columns
the cell would be 25 sites wide, but no run of the planner found an overlap-free wiring for that placement
(seeds 1 to 8 and 21 to 24), so the rail columns keep the 0.42 um pitch.

--------------------------
4. Wiring and the flip row
--------------------------

The extracted wiring capacitance of daxel_fa_1 is about 5.8 fF on core_xor, 4.8 fF on core_xnor, 5.2 fF on
a_n and 3.7 fF on b_n, more than the device capacitance on these nodes. It makes the flip row miss (section 6
of doc/sizing.rst). The study there shows that the wiring must come down by about half, with input inverters
of two fingers and resized holders, before the row can hold at 400 ps. A shorter layout of the core is the
open item.
