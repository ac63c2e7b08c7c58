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

The cells built so far are listed in table 1. The areas are those of `signoff run signoff/daxel.toml`.

.. table:: Table 1. Cells

   +------------------+---------------------------------+-----------------------+-------------+------------+
   | Cell             | Function                        | Ports                 | Transistors | Area (um2) |
   +==================+=================================+=======================+=============+============+
   | daxel_xorxnor2_1 | X = A ^ B, XN = !(A ^ B)        | A B X XN VDD VSS      | 18          | 34.474     |
   +------------------+---------------------------------+-----------------------+-------------+------------+
   | daxel_fa_1       | S = A ^ B ^ CI,                 | A B CI CO S VDD VSS   | 28          | 52.618     |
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

The figures below come from the swing and flip benches on the extracted layouts, in the run of
`signoff run signoff/daxel.toml` on this change's tree of 2026-12-20 (eight cores). The swing is the worst difference
between a node's high and low levels, read 2 ns after each input change over every input state entered from every
other, in percent of VDD. The flip is the time from an input edge until core_xor and core_xnor, and s_n where a holder
carries it, settle within 10% of VDD of their rails. The flip bench walks the same states as the swing bench, each held
for 1 ns instead of 2.5 ns, and a node that is still outside its band at the end of a state counts as a miss. The worst
of 30 mismatch samples is given in table 2. The previous run, on the swing deck's 2.5 ns states, gave the same figures
to 0.1 ps in every cell and corner.

.. table:: Table 2. Worst flip (ps) over 30 samples, limit 400 ps

   +------------------+-----------------+---------------+---------------+
   | Cell             | slow_1p08V_m40C | sf_1p08V_m40C | fs_1p08V_m40C |
   +==================+=================+===============+===============+
   | daxel_xorxnor2_1 | 415.0           | 341.8         | 370.5         |
   +------------------+-----------------+---------------+---------------+
   | daxel_fa_1       | 580.5           | 468.0         | 505.2         |
   +------------------+-----------------+---------------+---------------+
   | daxel_fa_2       | 594.5           | 488.3         | 530.8         |
   +------------------+-----------------+---------------+---------------+
   | daxel_ha_1       | 472.2           | 367.1         | 389.6         |
   +------------------+-----------------+---------------+---------------+
   | daxel_maj3_1     | 434.0           | 354.7         | 394.7         |
   +------------------+-----------------+---------------+---------------+

Every cell keeps a swing of at least 99.999% on its core nodes and 100% on its outputs at all six corners. The flip
limit of 400 ps is missed by every cell at slow_1p08V_m40C and by the adders at all three corners. The schematic gives
299 ps for daxel_fa_1, and the extracted cell without its wiring capacitors 244 ps, so the miss is the wiring of the
present layout (doc/sizing.rst section 6 and doc/layout.rst section 4). The row stands open in signoff/pending.

---------
4. Status
---------

The energy of one addition in an 8-bit ripple adder of daxel_fa_1 cells (rca8_fa) is 1.15 to 1.19 times that of the
kit's ABC-mapped adder (kit_rca8_abc), and its carry ripple 1.75 to 2.21 times, at the four library corners, with the
cells abutted and no wiring between them (doc/energy.rst and doc/ripple.rst, run `signoff run signoff/daxel.toml` on
this change's tree of 2026-12-20). The open items of the cells are listed in table 3. Liberty, Verilog and the routed
block follow in later steps.

.. table:: Table 3. Open items

   +----------------------------------+------------------------------------------------------------------+
   | Item                             | State                                                            |
   +==================================+==================================================================+
   | flip row                         | missed, 431 to 594 ps against 400 ps                             |
   +----------------------------------+------------------------------------------------------------------+
   | daxel_fa_1 area goal             | missed, 29 sites against 25 (45.4 um2)                           |
   +----------------------------------+------------------------------------------------------------------+
   | wiring goals                     | missed by all five cells, 12.0 to 20.9 fF against 6.0 to 10.0 fF |
   +----------------------------------+------------------------------------------------------------------+
   | energy row                       | missed, 1.149 to 1.188 against 1.0                               |
   +----------------------------------+------------------------------------------------------------------+
   | ripple row (stretch)             | missed, 1.748 to 2.208 against 1.0                               |
   +----------------------------------+------------------------------------------------------------------+
   | Liberty, Verilog, routed block   | not built yet                                                    |
   +----------------------------------+------------------------------------------------------------------+
