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
compact style the devices sit against the channel, as in the kit's cells, and the rows come as close as the
well rules allow, so the poly of every gate crosses only 0.62 um of field. The vertical positions are given
in table 1, with the rules that set them.

.. table:: Table 1. Vertical positions of the compact style (um)

   +-------------------------------+-----------------+---------------------------------------------+
   | Item                          | Position        | Set by                                      |
   +===============================+=================+=============================================+
   | VSS and VDD rails (Metal1)    | 0 and 3.78,     | sg13g2_stdcell                              |
   |                               | 0.44 wide       |                                             |
   +-------------------------------+-----------------+---------------------------------------------+
   | nMOS Activ top                | 1.44            | NW.d                                        |
   +-------------------------------+-----------------+---------------------------------------------+
   | pMOS Activ bottom             | 2.06            | NW.c                                        |
   +-------------------------------+-----------------+---------------------------------------------+
   | Contact strips (N, P)         | 1.29 and 2.21   | Cnt.c from the channel edge of each row     |
   +-------------------------------+-----------------+---------------------------------------------+
   | Channel track and pads (C)    | 1.75            | M1.b to both strips, Cnt.e to both rows     |
   +-------------------------------+-----------------+---------------------------------------------+
   | Tracks over the rows (B2, P1) | 0.90 and 2.80   | M1.b to the strips and to the Metal1 of a   |
   |                               |                 | source contacted at its rail                |
   +-------------------------------+-----------------+---------------------------------------------+
   | Pads outside the rows (B1, P2)| 0.53 and 3.18   | Cnt.e to the rows, M1.b to the rails        |
   +-------------------------------+-----------------+---------------------------------------------+
   | Metal2 track of core_xnor     | 2.75            | Mn.b to a Via1 landing on the pMOS strip    |
   +-------------------------------+-----------------+---------------------------------------------+
   | Source at a rail, nMOS        | Activ from 0.36 | pSD.d from the substrate tap's pSD          |
   |                               | contact at 0.43 |                                             |
   +-------------------------------+-----------------+---------------------------------------------+
   | Source at a rail, pMOS        | Activ to 3.42   | pSD.c and pSD.d1 from the well tap          |
   |                               | contact at 3.19 |                                             |
   +-------------------------------+-----------------+---------------------------------------------+

B2 and P1 pass over the rail columns, where B1 and P2 meet the Metal1 of the rail contacts. A pad on B2 or
P1 needs a device of at most 0.32 um (nMOS) or 0.52 um (pMOS) beneath it, so there the pass gates, the
holders and the output inverters take their pads.

The gates sit 0.38 um from their contact columns (PITCH in daxel/cells/compact.py), which leaves 0.22 um
between a contact strip and a Metal1 of another net on the gate column, and 0.195 um to a Via1 landing. The
recipes move single gates from that default. In daxel_fa_1 the gates of a_n and b_n in the core, whose pads
lie outside the rows, sit at the contacted minimum of 0.255 um, and the pitches of daxel_xorxnor2_1 (0.255
to 0.42 um) are those that gave the least extracted wiring in trials at 15 sites. A gate beside a rail column sits 0.29 um from it where
its pad is in the channel (Gat.d from its end cap to the source that reaches the rail) and 0.37 um where
its pad lies outside the rows (Cnt.e). No gate sits more than 0.445 um from a diffusion column it shares,
or its Activ (Act.c past the gate) would not reach the column's strip.

-----------------
2. Compact wiring
-----------------

The wiring of both compact cells is written by hand in their recipes, on the levels of table 1, and each
level, pad height and drop was placed where the extraction gave the least capacitance. Most of a cell's
wiring capacitance is the capacitance of each wire to the substrate and the well, which grows with its
length, and the coupling of wires that face each other at the minimum spacing. Pads therefore sit as
close to their rows as Cnt.e allows, drops stand aside from the columns they pass, and the Metal2 of one
core node is kept off the Metal1 of the other. Each gate takes at most one pad, and a split gate one
pad on each side, unless poly joins it to a gate of its own net.

In daxel_xorxnor2_1 (15 sites) the core starts on b_n, which it shares with input inverter B, and its A gate
sits one column from inverter A. core_xor runs in Metal1 on the channel track from the holders to the core.
Its gates take no pad of their own, because a poly strap in the upper half of the channel joins the gate of
the XN inverter to the pMOS holder gate, and one pad at the holder column ties that poly to the track.
core_xnor runs in Metal2 on its track at 2.75 um from the gate of the X inverter to the core and drops to
each terminal. b_n runs on P1. a_n runs in Metal2 on B1 from its gate pad to the core and over the nMOS row
at 1.35 um to inverter A, where it lands on the inverter's strip without a drop, which leaves B2 to the
Metal1 bars of the pins A and B. The two A gates are joined in poly below the nMOS row, under the bar of pin
A. A Via1 on a lone nMOS strip of the core lands on Metal1 0.28 um wide that reaches up to M1.b below the
channel track, which meets M1.d with less metal than a landing turned along the row.

daxel_fa_1 (24 sites) keeps the column order of its first hand-wired layout. core_xor runs in Metal1 at
2.70 um from the holders across the sum and carry stages to the core and takes the channel track only to
reach its nMOS contacts. core_xnor runs in Metal2 on the channel track across the holders and the sum
stage and at 2.80 um over the carry stage to the core, so the two core nodes overlap by 0.085 um where
core_xnor lay over core_xor for 5.9 um before. ci_n climbs to its nMOS strip on the gate column of the
CI inverter. The two A gates are joined in poly below the nMOS row. B takes both pads in the channel and
crosses the rail column there in Metal2. CI runs in Metal2 below the rows and co_n on the channel track,
and b_n keeps a Metal2 strap where core_xor crosses the core. The holders and both carry pass gates are
split, so that ci_n, co_n and a_n each fill a column and the carry stage shares its diffusion with the CI
inverter and with the core.

The generator's own check fails a recipe whose nets touch on a conducting layer, and the kit's DRC deck is
the judge of every spacing (`signoff run signoff/daxel.toml`, check drc).

The level router, daxel/layout/route.py, wired the first compact layouts on rows with two channel tracks.
It searches the order of a recipe's groups (GROUPS, ORDER_SEED) and routes each order by negotiation. In a
trial on the rows of table 1, with the four groups of a first hand plan of daxel_fa_1 (16 orders, four
seeds each, 600 iterations), 63 of the 64 runs left overlaps. The one layout that routed broke M1.b, M1.d
and M2.b and failed LVS (core_xor merged with ci_n and co_n). The router's spacing model was written for
the two-track rows and has no rule for the levels B2 and P1. It is kept for trials of new recipes and no
longer writes a committed layout.

The pins A and B of daxel_xorxnor2_1 and A of daxel_fa_1 carry a Metal1 bar across two Metal2 tracks,
as the first style gave every pin. The other pins of the compact cells (X and XN, and B, CI, CO and S of
daxel_fa_1) are a strap or a single pad, and tests/test_generator.py lists this as an expected failure.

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

The sizes of the cells in the sign-off run of the present layouts (`signoff run signoff/daxel.toml` on
commit ee35ad4) are listed in table 2, beside those of the first hand-wired layouts (commit 52e8783), of the
routed compact layouts and of the first layouts.

.. table:: Table 2. Cell sizes

   +------------------+------------+-------+------------+-------------------+-------------------+-------------------+
   | Cell             | Width (um) | Sites | Area (um2) | Hand-wired        | Routed compact    | First layout      |
   +==================+============+=======+============+===================+===================+===================+
   | daxel_xorxnor2_1 | 7.20       | 15    | 27.216     | 16 sites, 29.030  | 18 sites, 32.659  | 19 sites, 34.474  |
   +------------------+------------+-------+------------+-------------------+-------------------+-------------------+
   | daxel_fa_1       | 11.52      | 24    | 43.546     | 24 sites, 43.546  | 27 sites, 48.989  | 29 sites, 52.618  |
   +------------------+------------+-------+------------+-------------------+-------------------+-------------------+
   | daxel_fa_2       | 13.92      | 29    | 52.618     |                   |                   |                   |
   +------------------+------------+-------+------------+-------------------+-------------------+-------------------+
   | daxel_ha_1       | 11.04      | 23    | 41.731     |                   |                   |                   |
   +------------------+------------+-------+------------+-------------------+-------------------+-------------------+
   | daxel_maj3_1     | 11.52      | 24    | 43.546     |                   |                   |                   |
   +------------------+------------+-------+------------+-------------------+-------------------+-------------------+

daxel_fa_1 meets its area goal of 45.4 um2 (25 sites) with one site to spare. The carry stage shares its
columns with the CI inverter and the core, so the cell has two groups of diffusion where the routed layout
had four, and the gates of a_n and b_n sit at the contacted minimum. daxel_xorxnor2_1 lost a site when its
core came to share b_n with inverter B.

----------------
5. Wiring by net
----------------

The goals bound the total wiring of a cell, and the flip row binds its core nodes. Table 3 gives the
extracted capacitance of each named net beside the total, for the first layouts (run `signoff run
signoff/daxel.toml --only pex` on commit 9586a47), for the routed compact layouts (run `signoff run
signoff/daxel.toml` on commit 5668821), for the first hand-wired layouts (commit 52e8783) and for the
redrawn layouts (run `signoff run signoff/daxel.toml` on commit ee35ad4). A capacitor between two nets is
counted on both, so the nets add up to more than the total.

.. table:: Table 3. Extracted wiring capacitance by net (fF)

   +------------------+---------+-------+----------+-----------+------+------+------+------+------+
   | Cell             | Layout  | Total | core_xor | core_xnor | a_n  | b_n  | s_n  | ci_n | co_n |
   +==================+=========+=======+==========+===========+======+======+======+======+======+
   | daxel_xorxnor2_1 | first   | 12.05 | 4.12     | 4.87      | 2.98 | 2.93 |      |      |      |
   |                  +---------+-------+----------+-----------+------+------+------+------+------+
   |                  | routed  | 8.66  | 3.16     | 1.95      | 1.75 | 1.60 |      |      |      |
   |                  +---------+-------+----------+-----------+------+------+------+------+------+
   |                  | hand    | 7.40  | 1.83     | 2.37      | 1.99 | 1.86 |      |      |      |
   |                  +---------+-------+----------+-----------+------+------+------+------+------+
   |                  | redrawn | 5.99  | 1.39     | 1.95      | 1.63 | 1.51 |      |      |      |
   +------------------+---------+-------+----------+-----------+------+------+------+------+------+
   | daxel_fa_1       | first   | 20.88 | 5.80     | 4.84      | 5.24 | 3.72 | 1.86 | 3.10 | 3.14 |
   |                  +---------+-------+----------+-----------+------+------+------+------+------+
   |                  | routed  | 15.03 | 3.27     | 3.28      | 2.85 | 2.50 | 1.61 | 2.02 | 1.68 |
   |                  +---------+-------+----------+-----------+------+------+------+------+------+
   |                  | hand    | 11.59 | 2.92     | 3.27      | 1.51 | 1.95 | 0.90 | 1.14 | 0.98 |
   |                  +---------+-------+----------+-----------+------+------+------+------+------+
   |                  | redrawn | 10.96 | 2.81     | 3.09      | 1.46 | 1.70 | 0.92 | 1.06 | 0.95 |
   +------------------+---------+-------+----------+-----------+------+------+------+------+------+

daxel_xorxnor2_1 meets its goal of 6.0 fF with 5.99 fF, a margin of 0.007 fF. Every named net carries less
than in the first hand-wired layout. Its largest couplings are now core_xnor to VSS (from the drops of
core_xnor to the nMOS side) and b_n to core_xnor, where core_xnor on its Metal2 track passes over b_n on P1.
The bar of 0.77 um on pin A, kept so that the router can reach the pin, costs about 0.04 fF. daxel_fa_1
misses its goal by 0.96 fF (10.96 against 10.0), and the row stands in signoff/pending. Its core nodes
still span about 7.3 um from the holders to the core, and what is left is mostly the capacitance of those
runs to the substrate and the well (core_xnor to VSS 0.74 fF, core_xor to VDD 0.59 fF), core_xor to
core_xnor where they still meet (0.58 fF) and CI in Metal2 beside the VSS rail (0.61 fF). In trials on
this column order, sweeps of the gate pitches, pad heights and Via1 landings gained 0.05 fF or less each.
Two other column orders were wired in trials and came out higher, one with the output inverters together
at the left (12.47 fF, with drc errors left) and one with the CO inverter at the right end (11.35 fF).
Every order that brings the holders, the sum stage, the carry gates and the core together sends co_n, ci_n
or CI on a run of 4 to 6 um, so the goal needs more than a new column order.
