=========================
Daxel schematic sizing
=========================

The device widths of daxel_xorxnor2_1 and daxel_fa_1 are set on their hand-written schematics,
cells/daxel_xorxnor2_1.spice and cells/daxel_fa_1.spice. Both cells are built around the same
XOR/XNOR core of transmission gates with the holders Mfn and Mfp, and they share one width for each
device role, so the core is sized once for both. Every device is sg13_lv_nmos or sg13_lv_pmos with
L = 0.13 um and ng = 1. The widths were found by a sweep on the schematics at the three -40 C
corners, with the typical corner reported beside them.

daxel_fa_2, daxel_ha_1 and daxel_maj3_1 are built on the same core and keep the input inverter,
core and holder widths of daxel_fa_1, so that their layouts can share its columns. Only their pass
legs, the pull-up of daxel_ha_1 and their output inverters were swept (section 4).

All figures in this document are schematic figures. They contain the devices' own diffusion and
gate capacitance but no wiring capacitance, and no mismatch. The extracted figures will come from
the flip and swing benches, which run on the extracted layout in a later change.

---------------------
1. Roles and widths
---------------------

The chosen width of each role is given in table 1, with the row limit that the layout imposes.
Widths are multiples of 5 nm and at least 0.30 um. The layout recipes must use these widths, or
LVS against the schematics will fail.

.. table:: Table 1. Device roles and chosen widths

   +--------------------+-------------------------------+------+------------+-----------+
   | Role               | Instances                     | Type | Width (um) | Limit (um)|
   +====================+===============================+======+============+===========+
   | Input inverter     | XMNA XMNB XMNC                | n    | 0.60       | 0.60      |
   |                    +-------------------------------+------+------------+-----------+
   |                    | XMPA XMPB XMPC                | p    | 0.80       | 0.80      |
   +--------------------+-------------------------------+------+------------+-----------+
   | Core TG            | XMNX1 XMNX2 XMNXN1 XMNXN2     | n    | 0.40       | 0.60      |
   |                    +-------------------------------+------+------------+-----------+
   |                    | XMPX1 XMPX2 XMPXN1 XMPXN2     | p    | 0.80       | 0.80      |
   +--------------------+-------------------------------+------+------------+-----------+
   | Holder Mfn         | XMFN                          | n    | 0.30       | 0.60      |
   +--------------------+-------------------------------+------+------------+-----------+
   | Holder Mfp         | XMFP                          | p    | 0.50       | 0.80      |
   +--------------------+-------------------------------+------+------------+-----------+
   | Pass TG            | XMNK1 XMNK2 XMNS1 XMNS2       | n    | 0.30       | 0.60      |
   |                    +-------------------------------+------+------------+-----------+
   |                    | XMPK1 XMPK2 XMPS1 XMPS2       | p    | 0.30       | 0.80      |
   +--------------------+-------------------------------+------+------------+-----------+
   | Output inverter    | XMNCO XMNSO XMNXO XMNXNO      | n    | 0.30       | 0.74      |
   |                    +-------------------------------+------+------------+-----------+
   |                    | XMPCO XMPSO XMPXO XMPXNO      | p    | 0.30       | 1.12      |
   +--------------------+-------------------------------+------+------------+-----------+

The pass roles exist only in daxel_fa_1, and XMNXO, XMPXO, XMNXNO and XMPXNO only in
daxel_xorxnor2_1. The total device width is 13.40 um for daxel_fa_1 (28 devices) and 9.60 um for
daxel_xorxnor2_1 (18 devices).

The slowest transitions drive a core node through a transmission gate from an input inverter, while
a holder still opposes it. The input inverters and the pMOS core legs are therefore at their row
limits. Wider nMOS core legs, holders, pass gates or output inverters only add capacitance to the
core nodes and to the pass nodes behind them, and made the flip slower in the sweep. Mfp is the one
role with an optimum inside its range. It alone charges core_xnor and s_n when (A, B, CI) = (1, 1, 0)
is entered, and it opposes core_xnor when A or B falls from (1, 1, x). Note that the output
inverters (0.30/0.30 um) are much weaker than the kit's sg13g2_inv_1 (0.74/1.12 um).

-----------
2. Sweep
-----------

2.1 Testbench
~~~~~~~~~~~~~

One transient holds both cells, driven by the same ideal PWL sources with 50 ps ramps (0 to 100%).
No driver inverter is used. The inputs (A, B, CI) walk an Eulerian circuit of the eight states, so
every state is entered from every other state once, by single and multiple input changes. That is
56 transitions, each held for 2.5 ns. daxel_xorxnor2_1 sees every ordered pair of (A, B) states, and
the transitions that change CI alone are skipped for it. Every output (CO, S, X, XN) is loaded with
5 fF. The internal nodes carry only the cell's own devices.

The models are the kit's cornerMOSlv.lib sections, with the kit's .spiceinit copied beside each deck
and PDK=ihp-sg13g2. The transient maximum step is set to 5 ps, and every ngspice run uses one thread.
The corners are listed in table 2.

.. table:: Table 2. Corners

   +-----------------+-------------------+---------+------------------+-------------+
   | Corner          | cornerMOSlv.lib   | VDD (V) | Temperature (C)  | Flip aim    |
   +=================+===================+=========+==================+=============+
   | slow_1p08V_m40C | mos_ss            | 1.08    | -40              | yes         |
   +-----------------+-------------------+---------+------------------+-------------+
   | sf_1p08V_m40C   | mos_sf            | 1.08    | -40              | yes         |
   +-----------------+-------------------+---------+------------------+-------------+
   | fs_1p08V_m40C   | mos_fs            | 1.08    | -40              | yes         |
   +-----------------+-------------------+---------+------------------+-------------+
   | typ_1p20V_25C   | mos_tt            | 1.20    | 25               | reported    |
   +-----------------+-------------------+---------+------------------+-------------+

2.2 Figures
~~~~~~~~~~~

Before any figure is read, the ngspice log is checked for errors, warnings and 'timestep too
small', and the waveform must reach the end of the run. The figures are defined in table 3.

.. table:: Table 3. Figures of the sweep

   +------------+-------------------------------------------------------------------------------+
   | Figure     | Definition                                                                    |
   +============+===============================================================================+
   | flip       | Worst time over all transitions from the 50% point of the input edge until    |
   |            | core_xor and core_xnor are both within 10% of VDD of their final rails. When  |
   |            | daxel_fa_1 enters (0, 0, 1) or (1, 1, 0), s_n is included, because it hangs   |
   |            | on a holder there.                                                            |
   +------------+-------------------------------------------------------------------------------+
   | swing      | Levels read 2 ns after each input change. For each of core_xor, core_xnor,    |
   |            | co_n, s_n and the outputs, the lowest high level less the highest low level,  |
   |            | in percent of VDD. The worst node is reported.                                |
   +------------+-------------------------------------------------------------------------------+
   | delay      | Worst time from the 50% point of the input edge to the last 50% crossing of   |
   |            | an output, over the transitions that change that output.                      |
   +------------+-------------------------------------------------------------------------------+
   | width      | Sum of the device widths of the cell.                                         |
   +------------+-------------------------------------------------------------------------------+

The truth table of both cells is checked at every read, on the core nodes, the pass nodes and the
outputs. A wrong level, a swing below 90%, a node that does not settle within its state or an
output that does not cross 50% marks the run as faulty. The flip aim on the schematic is 250 ps at
the -40 C corners, against the sign-off limit of 400 ps on the extracted layout with 30 mismatch
samples.

2.3 Candidates
~~~~~~~~~~~~~~

Twenty-five candidates were simulated at all four corners. Stage a bounds the space between a first
guess and every role at its limit. Stage b trades Mfp against smaller pass gates and output
inverters, stage c takes the loads to the minimum, and stages d and e move one role at a time
around the best point. The candidate that is free of faults and has the lowest worst flip over the
three -40 C corners is selected, and total width only breaks ties. Table 4 lists the candidates in
the order of the sweep.

.. table:: Table 4. Sweep candidates (widths in um, flip in ps)

   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | Name | inv_n | inv_p | core_n | core_p | mfn  | mfp  | pass_n | pass_p | out_n | out_p | fa width | Worst flip |
   +======+=======+=======+========+========+======+======+========+========+=======+=======+==========+============+
   | a0   | 0.40  | 0.60  | 0.40   | 0.60   | 0.30 | 0.50 | 0.40   | 0.60   | 0.50  | 0.75  | 14.30    | 511.7      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | a1   | 0.60  | 0.80  | 0.60   | 0.80   | 0.60 | 0.80 | 0.60   | 0.80   | 0.74  | 1.12  | 20.52    | 609.8      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | a2   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.50 | 0.40   | 0.60   | 0.50  | 0.75  | 17.10    | 400.6      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | a3   | 0.60  | 0.80  | 0.60   | 0.80   | 0.50 | 0.80 | 0.40   | 0.60   | 0.50  | 0.75  | 17.60    | 465.1      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | a4   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.50 | 0.30   | 0.40   | 0.30  | 0.45  | 14.90    | 333.9      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | b1   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.30 | 0.30   | 0.40   | 0.30  | 0.45  | 14.70    | 415.9      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | b2   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.40 | 0.30   | 0.40   | 0.30  | 0.45  | 14.80    | 345.4      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | b3   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.30 | 0.30   | 0.30   | 0.30  | 0.45  | 14.30    | 409.0      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | b4   | 0.60  | 0.80  | 0.40   | 0.60   | 0.30 | 0.30 | 0.30   | 0.40   | 0.30  | 0.45  | 13.10    | 392.9      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | b5   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.30 | 0.30   | 0.40   | 0.30  | 0.30  | 14.40    | 401.4      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | c1   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 14.20    | 314.4      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | c2   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.60 | 0.30   | 0.30   | 0.30  | 0.30  | 14.30    | 322.3      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | c3   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.50 | 0.30   | 0.50   | 0.30  | 0.30  | 15.00    | 337.7      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | c4   | 0.60  | 0.80  | 0.50   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 13.80    | 306.1      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | c5   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.45  | 14.50    | 320.3      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | c6   | 0.60  | 0.80  | 0.60   | 0.80   | 0.30 | 0.45 | 0.30   | 0.30   | 0.30  | 0.30  | 14.15    | 310.5      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | d1   | 0.60  | 0.80  | 0.40   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 13.40    | 298.8      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | d2   | 0.60  | 0.80  | 0.30   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 13.00    | 300.0      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | d3   | 0.60  | 0.80  | 0.50   | 0.70   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 13.40    | 313.3      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | d4   | 0.45  | 0.80  | 0.50   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 13.35    | 324.2      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | d5   | 0.60  | 0.80  | 0.50   | 0.80   | 0.30 | 0.55 | 0.30   | 0.30   | 0.30  | 0.30  | 13.85    | 310.2      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | e1   | 0.60  | 0.80  | 0.40   | 0.80   | 0.30 | 0.45 | 0.30   | 0.30   | 0.30  | 0.30  | 13.35    | 302.8      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | e2   | 0.60  | 0.80  | 0.40   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.45  | 13.70    | 304.8      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | e3   | 0.60  | 0.80  | 0.40   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.40  | 0.60  | 14.20    | 328.9      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+
   | e4   | 0.50  | 0.80  | 0.40   | 0.80   | 0.30 | 0.50 | 0.30   | 0.30   | 0.30  | 0.30  | 13.10    | 310.5      |
   +------+-------+-------+--------+--------+------+------+--------+--------+-------+-------+----------+------------+

Every candidate kept 100% swing and a correct truth table at every corner. Candidate d1 was
selected. Candidate d2 (nMOS core legs at 0.30 um) is within 1.2 ps of it at slow_1p08V_m40C but
17.6 ps slower at sf_1p08V_m40C (253.5 ps against 235.9 ps).

-------------
3. Results
-------------

The worst figures of the committed schematics are given in table 5. They come from the run
`python3 -m daxel.sizing` (5 ps maximum step), and the transition of each worst flip is given as
(A, B, CI) or (A, B) before and after.

.. table:: Table 5. Worst figures of the chosen sizing (ps, %)

   +-----------------+----------+---------+----------+-------+-------+-------+-------+-------+-------+
   | Corner          | fa flip  | at      | xor flip | at    | Swing | CO    | S     | X     | XN    |
   +=================+==========+=========+==========+=======+=======+=======+=======+=======+=======+
   | slow_1p08V_m40C | 298.8    | 111>011 | 216.0    | 11>10 | 100.0 | 376.9 | 392.4 | 296.5 | 271.6 |
   +-----------------+----------+---------+----------+-------+-------+-------+-------+-------+-------+
   | sf_1p08V_m40C   | 235.9    | 000>100 | 171.3    | 00>01 | 100.0 | 284.9 | 301.7 | 223.7 | 200.2 |
   +-----------------+----------+---------+----------+-------+-------+-------+-------+-------+-------+
   | fs_1p08V_m40C   | 271.4    | 111>011 | 200.4    | 11>10 | 100.0 | 301.7 | 321.9 | 249.9 | 221.0 |
   +-----------------+----------+---------+----------+-------+-------+-------+-------+-------+-------+
   | typ_1p20V_25C   | 211.5    | 111>011 | 157.5    | 11>10 | 100.0 | 231.5 | 243.9 | 190.1 | 168.7 |
   +-----------------+----------+---------+----------+-------+-------+-------+-------+-------+-------+

The swing is the worst over both cells. Every probed node was within 1 mV of its rail at the read
time. The run `python3 -m daxel.sizing --schematics-only --max-step 1e-12` moved no flip or delay
figure by more than 0.1 ps.

At slow_1p08V_m40C the holder case of finding 16 of the design review, (0, 1, 0) or (1, 0, 0) to
(1, 1, 0), settles s_n in 287 ps, next to the worst core_xor rise of 299 ps. Both cells meet the
250 ps aim at sf_1p08V_m40C and typ_1p20V_25C, and daxel_xorxnor2_1 meets it at every corner.
daxel_fa_1 misses it at slow_1p08V_m40C (298.8 ps) and fs_1p08V_m40C (271.4 ps). No candidate
within the row limits reached it, because the limiting transitions raise core_xor with CI = 1,
where the core gate also charges s_n through the sum gate against Mfn. The margin to the 400 ps
sign-off limit is about 100 ps before wiring capacitance and mismatch are added.

-----------------------------
4. Cells on the shared core
-----------------------------

4.1 Circuits
~~~~~~~~~~~~

daxel_fa_2 contains the 28 devices of daxel_fa_1 under the same names, with output inverters of
twice the width. daxel_maj3_1 is the carry half of daxel_fa_1, with C in the place of CI (the
output of its inverter keeps the name ci_n). In daxel_ha_1 the transmission gate XMNK2 and XMPK2
passes a_n to co_n when A equals B, and the pMOS XMPK1 pulls co_n to VDD when A ^ B = 1. Both are
controlled by core_xnor, so they never drive co_n at the same time. S is the inverter of
core_xnor. The ports are listed in table 6 in the order of the .subckt line.

.. table:: Table 6. Ports and device counts

   +--------------+--------------------------+-------------------------+---------+
   | Cell         | Ports                    | Function                | Devices |
   +==============+==========================+=========================+=========+
   | daxel_fa_2   | A B CI CO S VDD VSS      | S = A ^ B ^ CI,         | 28      |
   |              |                          | CO = AB + CI(A ^ B)     |         |
   +--------------+--------------------------+-------------------------+---------+
   | daxel_ha_1   | A B CO S VDD VSS         | S = A ^ B, CO = AB      | 21      |
   +--------------+--------------------------+-------------------------+---------+
   | daxel_maj3_1 | A B C CO VDD VSS         | CO = AB + BC + CA       | 22      |
   +--------------+--------------------------+-------------------------+---------+

4.2 Widths
~~~~~~~~~~

The input inverters (0.60/0.80 um), the core legs (0.40/0.80 um), Mfn (0.30 um) and Mfp (0.50 um)
are those of table 1 in every cell. The swept devices have the widths in table 7.

.. table:: Table 7. Chosen widths of the swept devices (um)

   +--------------+-------------------------------+-------------------------------+-------+
   | Cell         | Role                          | Instances                     | Width |
   +==============+===============================+===============================+=======+
   | daxel_fa_2   | Carry pass TG, n              | XMNK1 XMNK2                   | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Carry pass TG, p              | XMPK1 XMPK2                   | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Sum pass TG, n                | XMNS1 XMNS2                   | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Sum pass TG, p                | XMPS1 XMPS2                   | 0.50  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Output inverter, n            | XMNCO XMNSO                   | 0.60  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Output inverter, p            | XMPCO XMPSO                   | 0.60  |
   +--------------+-------------------------------+-------------------------------+-------+
   | daxel_ha_1   | Carry pass TG, n              | XMNK2                         | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Carry pass TG, p              | XMPK2                         | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Carry pull-up, p              | XMPK1                         | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Output inverter, n            | XMNCO XMNSO                   | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Output inverter, p            | XMPCO XMPSO                   | 0.30  |
   +--------------+-------------------------------+-------------------------------+-------+
   | daxel_maj3_1 | Carry pass TG, n              | XMNK1 XMNK2                   | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Carry pass TG, p              | XMPK1 XMPK2                   | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Output inverter, n            | XMNCO                         | 0.30  |
   |              +-------------------------------+-------------------------------+-------+
   |              | Output inverter, p            | XMPCO                         | 0.30  |
   +--------------+-------------------------------+-------------------------------+-------+

The total device width is 15.00 um for daxel_fa_2, 10.50 um for daxel_ha_1 and 11.60 um for
daxel_maj3_1. The sum pMOS legs of daxel_fa_2 are the only devices that differ from daxel_fa_1
apart from its output inverters.

4.3 Sweep
~~~~~~~~~

The testbench, corners and figures are those of section 2, with three differences. Each cell is
simulated in a transient of its own, driven by the same three sources, and the C input of
daxel_maj3_1 is driven by the CI source. daxel_ha_1 skips the transitions that change CI alone, as
daxel_xorxnor2_1 does. The flip covers core_xor and core_xnor, and for daxel_fa_2 also s_n in the
states (0, 0, 1) and (1, 1, 0), as for daxel_fa_1.

Because the core is shared, a flip up to the 298.8 ps of daxel_fa_1 costs no margin. The candidate
that is free of faults and has the lowest worst flip over the three -40 C corners is therefore
selected, with every flip up to 298.8 ps counted as equal. The lowest worst output delay over the
same corners then decides, and total width breaks ties. Tables 8 to 10 list the candidates in the
order of the sweep, with the worst figures over the -40 C corners.

.. table:: Table 8. Candidates of daxel_fa_2 (widths in um, figures in ps)

   +------+--------+--------+-------+-------+-------+------------+-------------+
   | Name | pass_n | pass_p | sum_n | sum_p | Width | Worst flip | Worst delay |
   +======+========+========+=======+=======+=======+============+=============+
   | f1   | 0.30   | 0.30   | 0.30  | 0.30  | 14.60 | 383.1      | 393.5       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f2   | 0.40   | 0.40   | 0.40  | 0.40  | 15.40 | 386.4      | 400.1       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f3   | 0.30   | 0.50   | 0.30  | 0.50  | 15.40 | 365.8      | 398.0       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f4   | 0.50   | 0.60   | 0.50  | 0.60  | 16.60 | 405.0      | 417.4       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f5   | 0.40   | 0.30   | 0.40  | 0.30  | 15.00 | 399.7      | 412.5       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f6   | 0.30   | 0.30   | 0.30  | 0.50  | 15.00 | 355.2      | 401.1       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f7   | 0.30   | 0.30   | 0.30  | 0.80  | 15.60 | 379.2      | 412.3       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f8   | 0.30   | 0.30   | 0.40  | 0.60  | 15.40 | 369.8      | 413.7       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f9   | 0.30   | 0.30   | 0.60  | 0.80  | 16.20 | 404.4      | 437.8       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f10  | 0.30   | 0.30   | 0.30  | 0.40  | 14.80 | 364.8      | 397.3       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f11  | 0.30   | 0.30   | 0.30  | 0.55  | 15.10 | 356.8      | 402.9       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | f12  | 0.30   | 0.30   | 0.30  | 0.60  | 15.20 | 361.5      | 404.8       |
   +------+--------+--------+-------+-------+-------+------------+-------------+

The output inverters are 0.60/0.60 um in every candidate of table 8. Candidate f6 was selected.
With the pass legs of daxel_fa_1 (f1) the doubled inverter gate on s_n raises the worst flip from
298.8 ps to 383.1 ps at slow_1p08V_m40C. Two transitions limit it. When (1, 1, 0) is entered from
(0, 1, 0) or (1, 0, 0), Mfp alone charges core_xnor and, through the sum gate, s_n and its
inverter. When (1, 1, 1) changes to (0, 1, 1), the core raises core_xor while it charges s_n
through the sum gate. Wider sum pMOS legs shorten the first case and lengthen the second, and at
0.50 um the two are nearly equal (s_n settles in 355.2 ps and core_xor in 351.9 ps). Wider carry
legs or sum nMOS legs only made the flip slower. The sum node therefore needs the wider pMOS legs,
and the flip does not need any other change.

.. table:: Table 9. Candidates of daxel_ha_1 (widths in um, figures in ps)

   +------+--------+--------+--------+-------+-------+-------+------------+-------------+
   | Name | pass_n | pass_p | pull_p | out_n | out_p | Width | Worst flip | Worst delay |
   +======+========+========+========+=======+=======+=======+============+=============+
   | h1   | 0.30   | 0.30   | 0.30   | 0.30  | 0.30  | 10.50 | 231.4      | 325.2       |
   +------+--------+--------+--------+-------+-------+-------+------------+-------------+
   | h2   | 0.30   | 0.30   | 0.50   | 0.30  | 0.30  | 10.70 | 242.5      | 328.2       |
   +------+--------+--------+--------+-------+-------+-------+------------+-------------+
   | h3   | 0.40   | 0.40   | 0.30   | 0.30  | 0.30  | 10.70 | 238.3      | 335.9       |
   +------+--------+--------+--------+-------+-------+-------+------------+-------------+
   | h4   | 0.30   | 0.30   | 0.30   | 0.30  | 0.45  | 10.80 | 236.5      | 338.7       |
   +------+--------+--------+--------+-------+-------+-------+------------+-------------+
   | h5   | 0.30   | 0.30   | 0.30   | 0.40  | 0.60  | 11.30 | 245.5      | 347.1       |
   +------+--------+--------+--------+-------+-------+-------+------------+-------------+

Candidate h1 was selected. A wider output inverter shortened the S delay at slow_1p08V_m40C by up
to 40 ps (h5) but loaded co_n and core_xnor, so the CO delay and the flip grew. A wider pull-up
(h2) shortened the CO delay there by 8 ps and lengthened the S delay by 7 ps.

.. table:: Table 10. Candidates of daxel_maj3_1 (widths in um, figures in ps)

   +------+--------+--------+-------+-------+-------+------------+-------------+
   | Name | pass_n | pass_p | out_n | out_p | Width | Worst flip | Worst delay |
   +======+========+========+=======+=======+=======+============+=============+
   | m1   | 0.30   | 0.30   | 0.30  | 0.30  | 11.60 | 224.6      | 332.4       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | m2   | 0.40   | 0.40   | 0.30  | 0.30  | 12.00 | 236.7      | 336.3       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | m3   | 0.30   | 0.50   | 0.30  | 0.30  | 12.00 | 230.1      | 343.0       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | m4   | 0.30   | 0.30   | 0.30  | 0.45  | 11.75 | 224.9      | 343.0       |
   +------+--------+--------+-------+-------+-------+------------+-------------+
   | m5   | 0.30   | 0.30   | 0.40  | 0.60  | 12.00 | 225.3      | 345.6       |
   +------+--------+--------+-------+-------+-------+------------+-------------+

Candidate m1 was selected. Every wider candidate was slower in both figures.

4.4 Results
~~~~~~~~~~~

The worst figures of the committed schematics are given in table 11. They come from the run
`python3 -m daxel.sizing` (5 ps maximum step), and the transition of each worst flip is given as
(A, B, CI) or (A, B) before and after, with C in the place of CI for daxel_maj3_1.

.. table:: Table 11. Worst figures of the cells on the shared core (ps, %)

   +--------------+-----------------+-------+---------+-------+-------+-------+
   | Cell         | Corner          | Flip  | at      | Swing | CO    | S     |
   +==============+=================+=======+=========+=======+=======+=======+
   | daxel_fa_2   | slow_1p08V_m40C | 355.2 | 010>110 | 100.0 | 401.1 | 386.2 |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | sf_1p08V_m40C   | 270.8 | 101>001 | 100.0 | 298.6 | 302.9 |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | fs_1p08V_m40C   | 326.9 | 111>011 | 100.0 | 325.4 | 316.3 |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | typ_1p20V_25C   | 256.7 | 111>011 | 100.0 | 244.2 | 238.0 |
   +--------------+-----------------+-------+---------+-------+-------+-------+
   | daxel_ha_1   | slow_1p08V_m40C | 231.4 | 11>01   | 100.0 | 325.2 | 321.0 |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | sf_1p08V_m40C   | 191.3 | 00>10   | 100.0 | 249.5 | 241.0 |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | fs_1p08V_m40C   | 196.3 | 11>01   | 100.0 | 260.0 | 272.1 |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | typ_1p20V_25C   | 160.2 | 11>01   | 100.0 | 201.6 | 204.9 |
   +--------------+-----------------+-------+---------+-------+-------+-------+
   | daxel_maj3_1 | slow_1p08V_m40C | 224.6 | 110>011 | 100.0 | 332.4 |       |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | sf_1p08V_m40C   | 177.4 | 001>100 | 100.0 | 254.2 |       |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | fs_1p08V_m40C   | 207.1 | 110>011 | 100.0 | 267.0 |       |
   |              +-----------------+-------+---------+-------+-------+-------+
   |              | typ_1p20V_25C   | 160.6 | 110>011 | 100.0 | 206.5 |       |
   +--------------+-----------------+-------+---------+-------+-------+-------+

Every candidate kept 100% swing and a correct truth table at every corner, and every probed node of
the committed cells was within 1 mV of its rail at the read time. In daxel_ha_1 co_n was checked
against !(AB) in all four states. In a separate run of the same deck with i(VDD) probed, the supply
current at the read time stayed below 0.7 nA in every state at every corner, so XMPK1 and the carry
gate never fight.

daxel_ha_1 and daxel_maj3_1 meet the 250 ps aim at every corner. daxel_fa_2 misses it at the three
-40 C corners and exceeds the 298.8 ps of daxel_fa_1 at slow_1p08V_m40C and fs_1p08V_m40C. The
margin to the 400 ps sign-off limit is 45 ps at slow_1p08V_m40C before wiring capacitance and
mismatch are added. No candidate with the core widths of daxel_fa_1 did better. A wider Mfp, which
would change the shared core columns, was not simulated.

---------------
5. Reproduction
---------------

The sweep is run from the repository root with the commands below. Each writes its decks, logs and
waveforms under build/sizing/NAME/CORNER/ for the pair and build/sizing/CELL/NAME/CORNER/ for the
other cells, with NAME set to cells for the committed schematics. A table of its figures is written
in build/sizing/.

.. table:: Table 12. Commands

   +-----------------------------------------------------+------------------------------------------+
   | Command                                             | Runs                                     |
   +=====================================================+==========================================+
   | python3 -m daxel.sizing                             | the 47 candidates and the committed      |
   |                                                     | schematics, record in sweep.txt          |
   +-----------------------------------------------------+------------------------------------------+
   | python3 -m daxel.sizing --schematics-only           | the committed schematics, record in      |
   |                                                     | cells.txt                                |
   +-----------------------------------------------------+------------------------------------------+
   | python3 -m daxel.sizing --candidates d1 d2          | the named candidates and the committed   |
   |                                                     | schematics, record in candidates.txt     |
   +-----------------------------------------------------+------------------------------------------+
   | python3 -m daxel.sizing --groups daxel_ha_1         | the candidates and committed schematics  |
   |                                                     | of the named groups (pair, daxel_fa_2,   |
   |                                                     | daxel_ha_1, daxel_maj3_1), record in     |
   |                                                     | sweep-daxel_ha_1.txt                     |
   +-----------------------------------------------------+------------------------------------------+

PDK_ROOT must point to the kit, and ngspice must be on the PATH. At most three ngspice processes run
at once, and the full sweep of all four groups took about 13 minutes on the project machine. The
command exits with status 1 when the committed schematics of a group show a fault, or when their
widths differ from the candidate that the full sweep of that group selects.
