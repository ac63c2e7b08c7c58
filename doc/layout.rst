============
Daxel layout
============

Every Daxel cell is drawn by daxel/layout/generator.py from a recipe in daxel/cells and the rule table
daxel/tech/sg13g2.toml. A recipe lists the diffusion columns of the cell, its wiring and its labels. The
generator places the columns, shares diffusion between neighbours, draws contacts, poly, implants, the well,
the taps and the rails, and writes build/gds. No PCell and no kit cell is used.

Two layout styles are in use. daxel_xorxnor2_1 and daxel_fa_1 are drawn in the compact style of this
document's sections 1 and 2. daxel_fa_2, daxel_ha_1 and daxel_maj3_1 keep the first style of section 3
until they are redrawn.

---------------
1. Compact rows
---------------

The cells follow the row of sg13g2_stdcell, so they abut the kit's cells in any order and flip. In the
compact style the devices sit against the channel, as in the kit's cells, which keeps the poly of every gate
short. The vertical positions are given in table 1. They follow from the rules named beside them.

.. table:: Table 1. Vertical positions of the compact style (um)

   +-------------------------------+-----------------+---------------------------------------------+
   | Item                          | Position        | Set by                                      |
   +===============================+=================+=============================================+
   | VSS and VDD rails (Metal1)    | 0 and 3.78,     | sg13g2_stdcell                              |
   |                               | 0.44 wide       |                                             |
   +-------------------------------+-----------------+---------------------------------------------+
   | nMOS Activ top                | 1.25            | two channel tracks (NW.d allows 1.44)       |
   +-------------------------------+-----------------+---------------------------------------------+
   | pMOS Activ bottom             | 2.25            | two channel tracks (NW.c allows 2.06)       |
   +-------------------------------+-----------------+---------------------------------------------+
   | Contact strips                | 1.10 and 2.40   | Cnt.c from the channel edge of each row     |
   +-------------------------------+-----------------+---------------------------------------------+
   | Levels B1, C1, C2, P1, P2     | 0.53, 1.49,     | M1.e (0.22 between runs over 1 um) to the   |
   |                               | 1.91, 2.79,     | rails and between levels, M1.b to the       |
   |                               | 3.18            | strips, Cnt.e for a pad on each level       |
   +-------------------------------+-----------------+---------------------------------------------+
   | Source at a rail, nMOS        | Activ from 0.36 | pSD.d from the substrate tap's pSD          |
   |                               | contact at 0.43 |                                             |
   +-------------------------------+-----------------+---------------------------------------------+
   | Source at a rail, pMOS        | Activ to 3.42   | pSD.c and pSD.d1 from the well tap          |
   |                               | contact at 3.19 |                                             |
   +-------------------------------+-----------------+---------------------------------------------+

A gate sits 0.38 um from its contact columns (PITCH and RAIL_PITCH in daxel/cells/compact.py). That is the
contacted minimum of 0.255 um plus room for a Metal1 strip and a vertical Metal1 of another net on the gate
column, 0.22 um apart, and for a pad beside a source that reaches its rail. The diffusion contacts of signal
nets sit at the channel edge of each row. A source on VSS or VDD instead reaches toward its rail and is
contacted there, so Metal1 can cross its column on the strip level and on C1, C2 and P1.

-----------------
2. Compact wiring
-----------------

The wiring is found by the level router, daxel/layout/route.py, on a grid of the recipe's columns and
levels. Metal1 runs along the levels and vertically in any column, over a gate too. A gate is contacted on a
poly pad at a level that keeps Cnt.e to all Activ, and its poly joins every pad of that gate. Metal2 runs in
both directions and meets Metal1 through a Via1. The router negotiates overlaps between nets in the manner
of PathFinder and then reroutes each net left in conflict with all others fixed. Its spacing model is as
follows.

* Two nets never share a Metal1 or Metal2 grid point.
* A Via1 landing blocks Metal1 of other nets on columns less than 0.42 um away, and on levels less than
  0.365 um away.
* A pad blocks Metal1 on the levels above and below it (end caps across the contact) or on the columns
  beside it (end caps along the level), whichever way its caps lie.
* Metal2 of two nets is kept 0.42 um apart in both directions.
* Split gates take their pads on C1 (nMOS) or C2 (pMOS) only where Gat.b clears the other gate's end cap.

The group order is found by a search. A recipe lists its groups of shared diffusion (GROUPS). The search
draws SEARCH orders and flips of the groups from ORDER_SEED, routes each with four seeds, and keeps the
order and seed with the least routed length. `make route` runs it and writes the routing section of the
recipe, and a test routes the committed order again and compares. The core nodes cross every other net of
the cell, so the recipes make Metal2 cheaper for them (METAL2_WEIGHT). A Via1 on a contact strip sits 50 nm
below the strip's centre, where its landing keeps M1.b to C1 and P1.

The own check of the generator fails a recipe whose nets touch on a conducting layer, and the kit's DRC deck
is the judge of every spacing (`signoff run signoff/daxel.toml`, check drc).

The router does not yet ask for a pin bar. Several pins of the compact cells are a strap or a single pad,
where the first style gave each pin a Metal1 bar across two Metal2 tracks. tests/test_generator.py lists
this as an expected failure.

--------------------------
3. Rows of the first style
--------------------------

daxel_fa_2, daxel_ha_1 and daxel_maj3_1 keep the first layouts. Their rows sit at the rails (nMOS Activ from
0.48, pMOS Activ to 3.30), the contacts at the rail side of each row, and five channel tracks at 1.10, 1.505,
1.91, 2.315 and 2.72 um. A gate sits 0.42 um from its contact columns, so that Metal2 can run over every
column. Their wiring is written by the channel planner, daxel/layout/plan.py, with the recipe's PLAN_SEED
(`make plan`), and a test holds the committed wiring to the planner's output.

-------------
4. Cell sizes
-------------

The sizes of the cells in run `signoff run signoff/daxel.toml` are listed in table 2.

.. table:: Table 2. Cell sizes

   +------------------+-------------+-------+-------------+-------------------+
   | Cell             | Width (um)  | Sites | Area (um2)  | First layout      |
   +==================+=============+=======+=============+===================+
   | daxel_xorxnor2_1 | 8.64        | 18    | 32.659      | 19 sites, 34.474  |
   +------------------+-------------+-------+-------------+-------------------+
   | daxel_fa_1       | 12.96       | 27    | 48.989      | 29 sites, 52.618  |
   +------------------+-------------+-------+-------------+-------------------+
   | daxel_fa_2       | 13.92       | 29    | 52.618      |                   |
   +------------------+-------------+-------+-------------+-------------------+
   | daxel_ha_1       | 11.04       | 23    | 41.731      |                   |
   +------------------+-------------+-------+-------------+-------------------+
   | daxel_maj3_1     | 11.52       | 24    | 43.546      |                   |
   +------------------+-------------+-------+-------------+-------------------+

daxel_fa_1 still misses its area goal of 45.4 um2 (25 sites). At a gate pitch of 0.34 um the four groups
would fit 25 sites, but in trial runs of the router at that pitch three to six overlaps were left in each of
the orders tried (two seeds each), so the compact recipes use 0.38 um.

----------------
5. Wiring by net
----------------

The goals bound the total wiring of a cell, and the flip row binds its core nodes. Table 3 gives the
extracted capacitance of each named net beside the total, for the first layouts (run `signoff run
signoff/daxel.toml --only pex` on commit 9586a47) and for the compact layouts (run `signoff run
signoff/daxel.toml`). A capacitor between two nets is counted on both, so the nets add up to more than
the total.

.. table:: Table 3. Extracted wiring capacitance by net (fF)

   +------------------+--------+-------+----------+-----------+------+------+------+------+------+
   | Cell             | Layout | Total | core_xor | core_xnor | a_n  | b_n  | s_n  | ci_n | co_n |
   +==================+========+=======+==========+===========+======+======+======+======+======+
   | daxel_xorxnor2_1 | first  | 12.05 | 4.12     | 4.87      | 2.98 | 2.93 |      |      |      |
   |                  +--------+-------+----------+-----------+------+------+------+------+------+
   |                  | compact| 8.66  | 3.16     | 1.95      | 1.75 | 1.60 |      |      |      |
   +------------------+--------+-------+----------+-----------+------+------+------+------+------+
   | daxel_fa_1       | first  | 20.88 | 5.80     | 4.84      | 5.24 | 3.72 | 1.86 | 3.10 | 3.14 |
   |                  +--------+-------+----------+-----------+------+------+------+------+------+
   |                  | compact| 15.03 | 3.27     | 3.28      | 2.85 | 2.50 | 1.61 | 2.02 | 1.68 |
   +------------------+--------+-------+----------+-----------+------+------+------+------+------+

Both cells miss their wiring goals (6.0 and 10.0 fF), and the rows stand in signoff/pending. The core nodes
of daxel_fa_1 carry a little over half of their first wiring. They still join terminals up to 6.7 um apart,
from the core slots at the left of the cell to the holders at its right, and the cell has 18 pads of about
0.1 fF each. In daxel_fa_1 core_xor, b_n, ci_n, co_n and s_n take Metal2 for part of their runs, and in
daxel_xorxnor2_1 the two core nodes do.
