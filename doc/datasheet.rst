===============
Daxel datasheet
===============

Daxel is an arithmetic add-on library for the IHP SG13G2 standard cells. Its cells sit in the kit's 3.78 um rows on
CoreSite and use sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um and 1.2 V. Every cell is built on one XOR/XNOR core,
with input inverters in front of it and restoring inverters on every output, so each input pin drives gates only and
each output is full swing.

--------
1. Cells
--------

The cells built so far are listed in table 1. The areas are those of `signoff run signoff/daxel.toml` on commit
ee35ad4.

.. table:: Table 1. Cells

   +------------------+---------------------------------+-----------------------+-------------+------------+
   | Cell             | Function                        | Ports                 | Transistors | Area (um2) |
   +==================+=================================+=======================+=============+============+
   | daxel_xorxnor2_1 | X = A ^ B, XN = !(A ^ B)        | A B X XN VDD VSS      | 18          | 27.216     |
   +------------------+---------------------------------+-----------------------+-------------+------------+
   | daxel_fa_1       | S = A ^ B ^ CI,                 | A B CI CO S VDD VSS   | 28          | 43.546     |
   |                  | CO = AB + CI (A ^ B)            |                       |             |            |
   +------------------+---------------------------------+-----------------------+-------------+------------+
   | daxel_fa_2       | as daxel_fa_1, twice the output | A B CI CO S VDD VSS   | 28          | 52.618     |
   |                  | drive                           |                       |             |            |
   +------------------+---------------------------------+-----------------------+-------------+------------+
   | daxel_ha_1       | S = A ^ B, CO = AB              | A B CO S VDD VSS      | 21          | 41.731     |
   +------------------+---------------------------------+-----------------------+-------------+------------+
   | daxel_maj3_1     | CO = AB + BC + CA               | A B C CO VDD VSS      | 22          | 43.546     |
   +------------------+---------------------------------+-----------------------+-------------+------------+

The device widths, and the schematic sweep that chose them, are given in doc/sizing.rst.
daxel_xorxnor2_1 and daxel_fa_1 are drawn in the compact layout style of doc/layout.rst and wired by hand. Both take
narrower pMOS core legs, daxel_xorxnor2_1 narrower input inverters, and daxel_fa_1 wider A and B inverters
(doc/sizing.rst section 7). The other three cells keep their first layouts.

-----------
2. Circuits
-----------

2.1 Core
~~~~~~~~

The core is the six-transistor XOR/XNOR of 'A Novel Design of a Low Power Full Adder' (Kang, Park, Cho and You,
section II, Fig. 5), fed by the cell's own input inverters (a_n, b_n). Its nodes are core_xor and core_xnor. The
delivered cells depart from the published core in four devices: each of its four pass devices is completed to a
transmission gate, whose second gate is the cell input itself. At 1.08 V and -40 C the published core stalls, because
its pMOS pass devices leave core_xor near the pMOS threshold, so that the holder Mfp conducts only below threshold
(design review finding 14). The holders Mfn and Mfp are kept, and they hold the two states that no pass device drives
(core_xor when A = B = 0, core_xnor when A = B = 1). The core has ten transistors.

2.2 Pass stages and outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the adders each leg of the paper's carry and sum stages is a transmission gate. The carry node co_n holds the
complement of CO (core_xor selects ci_n, core_xnor selects a_n), and the sum node s_n holds the complement of S (CI
selects core_xor, its complement selects core_xnor). daxel_ha_1 keeps the a_n leg of the carry stage and pulls co_n
high with one pMOS when A ^ B = 1. daxel_maj3_1 is the carry half of the full adder. Every output is an inverter of
core_xnor, core_xor, co_n or s_n.

-------------------------
3. Extracted measurements
-------------------------

The figures below come from the swing and flip benches on the extracted layouts, in run
`signoff run signoff/daxel.toml` on commit ee35ad4 (eight cores, 2026-12-21). The swing is the worst difference
between a node's high and low levels, read 2 ns after each input change over every input state entered from every
other, in percent of VDD. The flip is the time from an input edge until core_xor and core_xnor, and s_n where a
holder carries it, settle within 10% of VDD of their rails. The flip bench walks the same states as the swing
bench, each held for 1 ns, and a node that is still outside its band at the end of a state counts as a miss. Every
input is driven from an ideal source with a 50 ps ramp and no driver cell, and every output is loaded with 5 fF.
The worst of 30 mismatch samples is given in table 2, beside the first hand-wired layouts (commit 52e8783), the
routed compact layouts (commit 5668821) and the first layouts.

.. table:: Table 2. Worst flip (ps) over 30 samples, limit 400 ps

   +------------------+---------+-----------------+---------------+---------------+
   | Cell             | Layout  | slow_1p08V_m40C | sf_1p08V_m40C | fs_1p08V_m40C |
   +==================+=========+=================+===============+===============+
   | daxel_xorxnor2_1 | redrawn | 280.6           | 228.3         | 259.5         |
   |                  +---------+-----------------+---------------+---------------+
   |                  | hand    | 311.9           | 255.2         | 286.5         |
   |                  +---------+-----------------+---------------+---------------+
   |                  | routed  | 346.4           | 262.2         | 311.6         |
   |                  +---------+-----------------+---------------+---------------+
   |                  | first   | 415.0           | 341.8         | 370.5         |
   +------------------+---------+-----------------+---------------+---------------+
   | daxel_fa_1       | redrawn | 384.4           | 306.0         | 337.0         |
   |                  +---------+-----------------+---------------+---------------+
   |                  | hand    | 477.1           | 373.3         | 426.9         |
   |                  +---------+-----------------+---------------+---------------+
   |                  | routed  | 532.1           | 413.3         | 463.0         |
   |                  +---------+-----------------+---------------+---------------+
   |                  | first   | 580.5           | 468.0         | 505.2         |
   +------------------+---------+-----------------+---------------+---------------+
   | daxel_fa_2       | first   | 594.5           | 488.3         | 530.8         |
   +------------------+---------+-----------------+---------------+---------------+
   | daxel_ha_1       | first   | 472.2           | 367.1         | 389.6         |
   +------------------+---------+-----------------+---------------+---------------+
   | daxel_maj3_1     | first   | 434.0           | 354.7         | 394.7         |
   +------------------+---------+-----------------+---------------+---------------+

Every cell keeps a swing of at least 99.999% on its core nodes and 100% on its outputs at all six corners.
daxel_xorxnor2_1 and daxel_fa_1 hold the flip limit at all three corners on these edges, daxel_fa_1 by 15.6 ps
at slow_1p08V_m40C. A slower input edge lengthens the flip. daxel_fa_1 misses the limit at slow_1p08V_m40C when
the kit's sg13g2_buf_1 drives A and B, and so does daxel_xorxnor2_1 as the sum XOR of rca8_hx, whose B input
takes the carry of daxel_maj3_1. The A and B inverters of daxel_fa_1 were widened to 0.62/0.90 and 0.72/0.90 um
to meet the limit (doc/sizing.rst section 7.4), and its wiring fell from 11.59 to 10.96 fF. The flip row stays
open in signoff/pending because daxel_fa_2, daxel_ha_1 and daxel_maj3_1, in their first layouts, still miss it.

---------
4. Status
---------

The energy of one addition in an 8-bit ripple adder of daxel_fa_1 cells (rca8_fa) is 0.868 to 0.891 times that
of the kit's ABC-mapped adder (kit_rca8_abc), and its carry ripple 1.33 to 1.54 times, at the four library
corners, with the cells abutted and no wiring between them (run `signoff run signoff/daxel.toml` on commit
ee35ad4). The first hand-wired layouts gave 0.872 to 0.892 and 1.35 to 1.56, the routed compact layouts 0.942 to
0.969 and 1.46 to 1.79, and the first layouts 1.149 to 1.188 and 1.75 to 2.21. Table 3 gives the figures at each
corner.

.. table:: Table 3. rca8_fa against kit_rca8_abc

   +-----------------+-------------------+--------------+-------------------+--------------+
   | Corner          | Energy (fJ)       | Energy ratio | Ripple (ps)       | Ripple ratio |
   +=================+===================+==============+===================+==============+
   | typ_1p20V_25C   | 206.4             | 0.879        | 1221.2            | 1.400        |
   +-----------------+-------------------+--------------+-------------------+--------------+
   | slow_1p08V_125C | 165.8             | 0.884        | 2030.8            | 1.482        |
   +-----------------+-------------------+--------------+-------------------+--------------+
   | slow_1p08V_m40C | 162.6             | 0.891        | 2128.8            | 1.535        |
   +-----------------+-------------------+--------------+-------------------+--------------+
   | fast_1p32V_m40C | 252.8             | 0.868        | 771.2             | 1.331        |
   +-----------------+-------------------+--------------+-------------------+--------------+

The energy row (at most 1.0) is met, and so is the ratio of 0.9 or less set for the compact layouts, by 0.009 at
slow_1p08V_m40C. Inverters A and B were widened only as far as that aim allows (doc/sizing.rst section 7.4). The ripple stays above the 1.2 to 1.4 that the Daxel architecture (section
4.4) expects before the alternating-carry cell. The adder of daxel_ha_1, daxel_xorxnor2_1 and daxel_maj3_1
(rca8_hx) takes 1.644 to 1.661 times the energy of kit_rca8_abc (1.715 to 1.733 before the redraw of
daxel_xorxnor2_1), because daxel_ha_1 and daxel_maj3_1 keep their first layouts. The open items of the cells are
listed in table 4. Liberty, Verilog and the routed block follow in later steps.

.. table:: Table 4. Open items

   +----------------------------------+------------------------------------------------------------------+
   | Item                             | State                                                            |
   +==================================+==================================================================+
   | flip row                         | missed at slow_1p08V_m40C by daxel_fa_2 (594.5 ps), daxel_ha_1   |
   |                                  | (472.2 ps) and daxel_maj3_1 (434.0 ps) in their first layouts,   |
   |                                  | against 400 ps; daxel_xorxnor2_1 and daxel_fa_1 meet it on 50 ps |
   |                                  | input edges (section 3)                                          |
   +----------------------------------+------------------------------------------------------------------+
   | wiring goals                     | met by daxel_xorxnor2_1 (5.99 fF against 6.0 fF); missed by      |
   |                                  | daxel_fa_1 (10.96 fF against 10.0 fF) and by the three first-    |
   |                                  | style cells (14.56 to 19.96 fF against 7.5 and 10.0 fF)          |
   +----------------------------------+------------------------------------------------------------------+
   | ripple row (stretch)             | missed, 1.331 to 1.535 against 1.0                               |
   +----------------------------------+------------------------------------------------------------------+
   | Liberty, Verilog, routed block   | not built yet                                                    |
   +----------------------------------+------------------------------------------------------------------+
