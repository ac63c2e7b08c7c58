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
core and holder widths that the sweep chose, so that their layouts can share its columns. Only their
pass legs, the pull-up of daxel_ha_1 and their output inverters were swept (section 4).
daxel_xorxnor2_1 and daxel_fa_1 now take the narrower pMOS core legs of their compact layouts,
daxel_xorxnor2_1 the narrower input inverters, and daxel_fa_1 wider A and B inverters (section 7).

All figures in this document are schematic figures. They contain the devices' own diffusion and
gate capacitance but no wiring capacitance, and no mismatch. The extracted figures will come from
the flip and swing benches, which run on the extracted layout in a later change.

-------------------
1. Roles and widths
-------------------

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

--------
2. Sweep
--------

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

----------
3. Results
----------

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

---------------------------
4. Cells on the shared core
---------------------------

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

-----------------------
6. Extracted flip study
-----------------------

The flip row of signoff/daxel.limits.toml (at most 400 ps over 30 mismatch samples at the three -40 C
corners) missed on the extracted first layouts, on which this section was run (before section 7). This section estimates which width and wiring changes
would bring the nominal flip at slow_1p08V_m40C under 360 ps, which leaves about 40 ps for mismatch.
Every figure in it is an estimate from edited copies of the extracted netlists. No layout was drawn,
extracted or checked for any of the changes.

6.1 Method
~~~~~~~~~~

The deck is the flip bench (benches/flip.sp), with states of 1 ns, assembled for each -40 C corner
as the sign-off tool writes it. It loads the kit's corner sections without mismatch (mos_ss, mos_sf
or mos_fs of cornerMOSlv.lib), starts from the kit's .spiceinit with one thread, and keeps the 10 ps
maximum step of the bench. Only daxel_xorxnor2_1, daxel_fa_1 and daxel_fa_2 are instantiated, with
their blocks and 5 fF loads from benches/cells.inc. Their subcircuits are the netlists that
signoff extract writes to build/extracted, or the schematics in cells/ for the schematic case. The
flip is read by benches/flip.py, so the band, the s_n rule and the transitions are those of the
sign-off row. Every run was free of ngspice errors and warnings. The swing of the nodes is not read
on this deck.

The extracted devices carry no instance names, so each device is given its role from its
connections. An edit multiplies the width of every device of a role by a factor, rounded to 5 nm,
with 0.30 um as the floor. The as and ad values are scaled by the same ratio, because the diffusion
length is kept, and ps and pd grow by twice the change in width, because Magic writes them around
the whole diffusion. In a layout a wider device would also change the wiring, and a device of two
fingers would share its drain diffusion. Neither effect is modelled. Wiring is edited by scaling the
Cw capacitors of the netlist, either all of them, those on the named nets or those between named
pairs of nets. A factor of 0 removes them.

The tables were first made by a study script kept outside the repository, on the swing deck with
states of 2.5 ns. They were remade with the committed script benches/flip_study.py on the flip deck
(section 6.7). Every figure came back within 0.1 ps, and only two changed in the last digit. With
the core TG n at 0.30 um, daxel_fa_2 settles in 603.0 ps instead of 603.1 ps, and with the sum pass
TG p at 0.45 um, daxel_fa_1 settles in 566.0 ps instead of 566.1 ps (table 14).

6.2 Nominal figures
~~~~~~~~~~~~~~~~~~~

Table 13 compares the extracted netlists with the schematics on the same deck, and with the
extracted netlists without their wiring capacitors.

.. table:: Table 13. Nominal flip of the extracted and schematic netlists (ps)

   +----------------------+-----------------+------------------+------------+------------+
   | Netlist              | Corner          | daxel_xorxnor2_1 | daxel_fa_1 | daxel_fa_2 |
   +======================+=================+==================+============+============+
   | Extracted            | slow_1p08V_m40C | 387.7            | 553.0      | 568.2      |
   |                      +-----------------+------------------+------------+------------+
   |                      | sf_1p08V_m40C   | 306.7            | 422.3      | 455.1      |
   |                      +-----------------+------------------+------------+------------+
   |                      | fs_1p08V_m40C   | 350.6            | 488.2      | 506.1      |
   +----------------------+-----------------+------------------+------------+------------+
   | Extracted, no wiring | slow_1p08V_m40C | 171.8            | 244.0      | 282.4      |
   +----------------------+-----------------+------------------+------------+------------+
   | Schematic            | slow_1p08V_m40C | 210.8            | 298.5      | 354.4      |
   +----------------------+-----------------+------------------+------------+------------+

At slow_1p08V_m40C the extracted figures equal those of a nominal run of the flip bench by signoff
sim to 0.001 ps. The nominal runs lie inside the sign-off samples, whose worst flip spans 555.2 to
594.5 ps at slow_1p08V_m40C, 430.9 to 488.3 ps at sf_1p08V_m40C and 494.7 to 530.8 ps at
fs_1p08V_m40C. These samples are from the sign-off run of the previous landing, on the old swing
deck. The worst sample is at most 33 ps above the nominal run of its corner. The sign-off figures on
the flip deck are given in doc/datasheet.rst. At slow_1p08V_m40C daxel_fa_1 is limited by core_xor
when (0, 1, 1) or (1, 0, 1) is entered from (0, 0, 1), at 553.0 ps and 551.8 ps. Without wiring
capacitors the extracted cells are faster than their schematics, so the whole miss comes from the
wiring. Why the extracted devices alone are faster than the schematic devices was not examined.

6.3 Device widths
~~~~~~~~~~~~~~~~~

Table 14 gives the flip at slow_1p08V_m40C with one role changed in all three cells. Widths are
those of daxel_fa_1 and daxel_xorxnor2_1, and the width of daxel_fa_2 follows in parentheses where
it differs. Widths above the row limits (0.60 um for nMOS, 0.80 um for pMOS) would need two fingers
and are marked 2f.

.. table:: Table 14. Flip with one role changed, slow_1p08V_m40C (ps)

   +--------------------------+-----------------+------------------+------------+------------+
   | Role                     | Width (um)      | daxel_xorxnor2_1 | daxel_fa_1 | daxel_fa_2 |
   +==========================+=================+==================+============+============+
   | None                     | as built        | 387.7            | 553.0      | 568.2      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Input inverter, n        | 0.45            | 408.8            | 601.4      | 618.2      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.90, 2f        | 378.9            | 533.2      | 543.5      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Input inverter, p        | 0.60            | 467.4            | 655.9      | 670.5      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 1.20, 2f        | 330.8            | 533.9      | 568.4      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Input inverter, n and p  | 0.90/1.20, 2f   | 309.6            | 510.3      | 544.8      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 1.20/1.60, 2f   | 302.0            | 499.9      | 534.3      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Core TG, n               | 0.30            | 411.6            | 560.6      | 603.0      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.60            | 396.8            | 549.5      | 564.0      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.80, 2f        | 408.4            | 559.9      | 570.9      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Core TG, p               | 0.60            | 419.4            | 602.0      | 617.4      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 1.20, 2f        | 388.4            | 545.9      | 580.8      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Mfn                      | 0.45            | 412.9            | 574.1      | 590.7      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.60            | 442.5            | 608.9      | 620.4      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Mfp                      | 0.30            | 461.8            | 722.3      | 781.5      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.40            | 379.5            | 603.7      | 649.1      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.65            | 400.2            | 566.5      | 582.6      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.80            | 412.9            | 581.5      | 597.6      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Carry pass TG, n         | 0.45            | 387.7            | 556.1      | 571.6      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Carry pass TG, p         | 0.45            | 387.7            | 558.1      | 574.4      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Sum pass TG, n           | 0.45            | 387.7            | 561.8      | 577.4      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Sum pass TG, p           | 0.45 (0.75)     | 387.7            | 566.0      | 587.4      |
   +--------------------------+-----------------+------------------+------------+------------+
   | Output inverter, n and p | 0.30 (0.30)     | 387.7            | 553.0      | 542.1      |
   |                          +-----------------+------------------+------------+------------+
   |                          | 0.45 (0.90, 2f) | 406.1            | 559.6      | 600.6      |
   +--------------------------+-----------------+------------------+------------+------------+

Only the input inverters help. At 0.90/1.20 um, with two fingers each, they cut the flip by 78 ps in
daxel_xorxnor2_1, 43 ps in daxel_fa_1 and 23 ps in daxel_fa_2, and doubling them gains little more.
Every other role is at or near its best width already, and Mfp keeps its optimum of 0.50 um for the
full adders. Output inverters of 0.30 um in daxel_fa_2 gain 26 ps there. No change of one role
brings a full adder under 530 ps.

6.4 Wiring
~~~~~~~~~~

Table 15 gives the flip at slow_1p08V_m40C with the wiring capacitors scaled and the widths as
built.

.. table:: Table 15. Flip with the wiring capacitors scaled, slow_1p08V_m40C (ps)

   +-------------------------------------+-------+------------------+------------+------------+
   | Capacitors scaled                   | Scale | daxel_xorxnor2_1 | daxel_fa_1 | daxel_fa_2 |
   +=====================================+=======+==================+============+============+
   | All                                 | 75%   | 333.3            | 473.6      | 495.1      |
   |                                     +-------+------------------+------------+------------+
   |                                     | 50%   | 279.0            | 395.2      | 421.8      |
   |                                     +-------+------------------+------------+------------+
   |                                     | 30%   | 236.0            | 333.9      | 363.4      |
   |                                     +-------+------------------+------------+------------+
   |                                     | 25%   | 225.3            | 318.9      | 349.7      |
   |                                     +-------+------------------+------------+------------+
   |                                     | 0%    | 171.8            | 244.0      | 282.4      |
   +-------------------------------------+-------+------------------+------------+------------+
   | On core_xor and core_xnor           | 50%   | 288.4            | 441.7      | 468.6      |
   |                                     +-------+------------------+------------+------------+
   |                                     | 0%    | 190.9            | 341.8      | 380.3      |
   +-------------------------------------+-------+------------------+------------+------------+
   | Between core_xor and core_xnor      | 0%    | 315.3            | 501.7      | 524.5      |
   +-------------------------------------+-------+------------------+------------+------------+
   | Between the core nodes and a_n, b_n | 0%    | 308.7            | 483.4      | 520.2      |
   +-------------------------------------+-------+------------------+------------+------------+
   | Between the core nodes and VDD, VSS | 0%    | 359.9            | 524.6      | 540.3      |
   +-------------------------------------+-------+------------------+------------+------------+
   | Between the core nodes and CI, ci_n | 0%    | 387.7            | 526.3      | 542.9      |
   +-------------------------------------+-------+------------------+------------+------------+
   | On a_n and b_n                      | 0%    | 290.2            | 471.0      | 510.3      |
   +-------------------------------------+-------+------------------+------------+------------+
   | On ci_n, co_n and s_n               | 0%    | 387.7            | 442.6      | 460.9      |
   +-------------------------------------+-------+------------------+------------+------------+

Most of the miss is on the core nodes. Of their wiring, the capacitors to a_n and b_n and the one
between core_xor and core_xnor weigh most. The last counts about twice, because the two nodes always
swing in opposite directions. With no wiring on the core nodes the full adders still take 342 and
380 ps, because the wiring of the other nets remains. Without a width change, all wiring must come
down to about 25% to reach 360 ps.

6.5 Combined changes
~~~~~~~~~~~~~~~~~~~~

Table 16 gives the flip at slow_1p08V_m40C for combinations of widths and wiring. The inverters at
0.90/1.20 um need two fingers each. In c4 the capacitors between core_xor and core_xnor and between
the core nodes and a_n or b_n are removed.

.. table:: Table 16. Combined changes, slow_1p08V_m40C (widths in um, flip in ps)

   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | Case                | Widths changed                            | Wiring            | daxel_xorxnor2_1 | daxel_fa_1 | daxel_fa_2 |
   +=====================+===========================================+===================+==================+============+============+
   | c3                  | inverters 0.90/1.20, Mfp 0.65             | 100%              | 309.0            | 482.4      | 482.7      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c4                  | inverters 0.90/1.20, Mfp 0.65             | core couplings 0% | 193.7            | 372.3      | 398.0      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | inv_1.5_wire50_core | inverters 0.90/1.20                       | core nodes 50%    | 225.0            | 419.2      | 442.5      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | inv_1.5_wire0_core  | inverters 0.90/1.20                       | core nodes 0%     | 150.0            | 329.1      | 339.4      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | inv_1.5_wire50      | inverters 0.90/1.20                       | 50%               | 219.1            | 366.7      | 405.9      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c6                  | inverters 0.90/1.20, Mfp 0.60             | 50%               | 223.5            | 343.1      | 363.5      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c1                  | inverters 0.90/1.20, Mfp 0.65             | 50%               | 225.9            | 344.6      | 361.9      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c9                  | inverters 0.90/1.20, Mfp 0.65, sum n 0.45 | 50%               | 225.9            | 345.2      | 358.4      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c7                  | inverters 0.90/1.20, Mfp 0.65, Mfn 0.40   | 50%               | 235.2            | 326.2      | 350.5      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c8                  | inverters 0.90/1.20, Mfp 0.65, Mfn 0.45   | 50%               | 240.0            | 331.9      | 353.1      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c10                 | inverters 0.90/1.20, Mfp 0.80, Mfn 0.40   | 50%               | 243.2            | 335.6      | 357.1      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c13                 | inverters 0.90/1.20, Mfp 0.65, Mfn 0.40   | 60%               | 252.1            | 351.5      | 374.4      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c5                  | inverters 0.90/1.20                       | 40%               | 202.5            | 337.9      | 377.8      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c2                  | inverters 0.90/1.20, Mfp 0.65             | 40%               | 209.2            | 317.0      | 337.8      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c11                 | Mfp 0.65, Mfn 0.40                        | 35%               | 270.3            | 376.2      | 404.9      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+
   | c12                 | Mfp 0.65, Mfn 0.40                        | 30%               | 259.0            | 360.4      | 390.4      |
   +---------------------+-------------------------------------------+-------------------+------------------+------------+------------+

With wider input inverters and less wiring, the full adders are limited by s_n in (0, 0, 1) and
(1, 1, 0), where it hangs on Mfn or Mfp through the sum gate. There Mfp at 0.65 um and Mfn at 0.40 um
pay off, although wider holders alone made the flip slower in table 14. Without the wider inverters
the same holders are slower than the widths as built (c12 against 363.4 ps at 30% wiring in table
15).

6.6 Candidates
~~~~~~~~~~~~~~

Two candidates bring every cell under 360 ps at slow_1p08V_m40C. Candidate A (c7) has input
inverters of 0.90/1.20 um with two fingers each, Mfp at 0.65 um, Mfn at 0.40 um and all wiring at
50%. Candidate B keeps every width and has all wiring at 25%. Table 17 gives both at the three flip
corners, beside the cells as built and the wider inverters alone.

.. table:: Table 17. Candidates at the flip corners, nominal (ps)

   +----------------+-----------------+------------------+------------+------------+
   | Candidate      | Corner          | daxel_xorxnor2_1 | daxel_fa_1 | daxel_fa_2 |
   +================+=================+==================+============+============+
   | As built       | slow_1p08V_m40C | 387.7            | 553.0      | 568.2      |
   |                +-----------------+------------------+------------+------------+
   |                | sf_1p08V_m40C   | 306.7            | 422.3      | 455.1      |
   |                +-----------------+------------------+------------+------------+
   |                | fs_1p08V_m40C   | 350.6            | 488.2      | 506.1      |
   +----------------+-----------------+------------------+------------+------------+
   | A (c7)         | slow_1p08V_m40C | 235.2            | 326.2      | 350.5      |
   |                +-----------------+------------------+------------+------------+
   |                | sf_1p08V_m40C   | 188.7            | 255.5      | 277.0      |
   |                +-----------------+------------------+------------+------------+
   |                | fs_1p08V_m40C   | 212.6            | 290.8      | 312.6      |
   +----------------+-----------------+------------------+------------+------------+
   | B (wiring 25%) | slow_1p08V_m40C | 225.3            | 318.9      | 349.7      |
   |                +-----------------+------------------+------------+------------+
   |                | sf_1p08V_m40C   | 180.4            | 247.0      | 272.4      |
   |                +-----------------+------------------+------------+------------+
   |                | fs_1p08V_m40C   | 205.7            | 286.2      | 319.4      |
   +----------------+-----------------+------------------+------------+------------+
   | Inverters only | slow_1p08V_m40C | 309.6            | 510.3      | 544.8      |
   |                +-----------------+------------------+------------+------------+
   |                | sf_1p08V_m40C   | 242.4            | 398.3      | 402.1      |
   |                +-----------------+------------------+------------+------------+
   |                | fs_1p08V_m40C   | 270.5            | 434.3      | 459.8      |
   +----------------+-----------------+------------------+------------+------------+

Candidate A is recommended, because it needs the wiring cut by half rather than by three quarters.
It is sensitive to the wiring, and at 60% (c13) daxel_fa_2 is back at 374.4 ps. Whether a layout
with two-finger inverters can halve the wiring, or any layout can reach 25%, was not studied. The
wider inverters alone bring daxel_xorxnor2_1 to 309.6 ps at slow_1p08V_m40C, but its core widths are
shared with the full adders (section 1).

The 40 ps allowed for mismatch rests on the spread of the present sign-off samples. The candidates
were not run with mismatch samples or at typ_1p20V_25C and slow_1p08V_125C, and their output delay
was not measured. daxel_ha_1 and daxel_maj3_1 were not simulated.

6.7 Commands
~~~~~~~~~~~~

The figures come from benches/flip_study.py, run from the repository root. A case
NAME=ROLE*FACTOR,... scales the widths of the named roles (inv_n, inv_p, core_n, core_p, mfn, mfp,
carry_n, carry_p, sum_n, sum_p, out_n, out_p), and wire*FACTOR scales the wiring, on the nets after
@ (joined by +) or between the pairs NET:NET. The term schematic runs the case on the schematics in
cells/, and NAME= alone runs the netlists as they are. The corner is slow_1p08V_m40C unless
--corners names others. Case c7 of table 17 at the skewed corners is run, for example, with::

   python3 benches/flip_study.py --corners sf_1p08V_m40C,fs_1p08V_m40C \
       c7=inv_n*1.5,inv_p*1.5,mfp*1.3,mfn*1.34,wire*0.5

The cases and corners of tables 13 to 17 are kept in the script as presets, and the commands in
table 18 remake them.

.. table:: Table 18. Commands

   +----------+------------------------------------------------+------+
   | Figures  | Command                                        | Runs |
   +==========+================================================+======+
   | Table 13 | python3 benches/flip_study.py --preset table13 | 5    |
   +----------+------------------------------------------------+------+
   | Table 14 | python3 benches/flip_study.py --preset table14 | 24   |
   +----------+------------------------------------------------+------+
   | Table 15 | python3 benches/flip_study.py --preset table15 | 13   |
   +----------+------------------------------------------------+------+
   | Table 16 | python3 benches/flip_study.py --preset table16 | 16   |
   +----------+------------------------------------------------+------+
   | Table 17 | python3 benches/flip_study.py --preset table17 | 12   |
   +----------+------------------------------------------------+------+

The extracted netlists must be written first, by
signoff extract signoff/daxel.toml daxel_xorxnor2_1 daxel_fa_1 daxel_fa_2. PDK_ROOT must point to
the kit, and ngspice must be on the PATH. Each ngspice run uses one thread, and at most three run at
once (--jobs). Each command writes its decks, logs and waveforms under
build/flip_study/TABLE/CASE/CORNER/, with TABLE set to the preset or to --table (study by default),
prints the flip of every case and writes it to build/flip_study/TABLE.csv. The command exits with
status 1 and writes no table when a netlist is missing or cannot be read, when a case names an
unknown role or net, a role that no device has or a factor that is not a positive number (0 is
allowed for the wiring), or when an ngspice run fails. The five commands made 70 runs, which took
16 minutes of ngspice time, or 6 minutes with three runs at once while other jobs shared the machine.

------------------
7. Compact layouts
------------------

daxel_xorxnor2_1 and daxel_fa_1 are drawn in the compact style of doc/layout.rst. Two roles
changed width for it, as given in table 19. A gate that is contacted below the nMOS row (level B1)
must keep 0.14 um (Cnt.e) between its contact and the Activ, so its nMOS device can be at most
0.50 um wide, and a gate contacted above the pMOS row (level P2) at most 0.70 um. Those were the
limits of the routed layouts, whose rows sat at 1.25 and 2.25 um. In the hand-wired layouts of section
7.3 the rows sit at 1.44 and 2.06 um, so a gate padded on B1 or P2 could take 0.69/0.90 um, and the
widths were kept.

.. table:: Table 19. Widths of the compact layouts (um)

   +--------------------+-------------------------------+------+----------------+---------------+
   | Role               | Instances                     | Type | First layouts  | Compact       |
   +====================+===============================+======+================+===============+
   | Input inverter     | XMNA XMNB XMNC                | n    | 0.60           | 0.50          |
   |                    +-------------------------------+------+----------------+---------------+
   |                    | XMPA XMPB XMPC                | p    | 0.80           | 0.70          |
   +--------------------+-------------------------------+------+----------------+---------------+
   | Core TG            | XMPX1 XMPX2 XMPXN1 XMPXN2     | p    | 0.80           | 0.70          |
   +--------------------+-------------------------------+------+----------------+---------------+
   | Input inverter A   | XMNA (daxel_fa_1)             | n    | 0.60           | 0.62          |
   | of daxel_fa_1      +-------------------------------+------+----------------+---------------+
   |                    | XMPA (daxel_fa_1)             | p    | 0.80           | 0.90          |
   +--------------------+-------------------------------+------+----------------+---------------+
   | Input inverter B   | XMNB (daxel_fa_1)             | n    | 0.60           | 0.72          |
   | of daxel_fa_1      +-------------------------------+------+----------------+---------------+
   |                    | XMPB (daxel_fa_1)             | p    | 0.80           | 0.90          |
   +--------------------+-------------------------------+------+----------------+---------------+

The input inverters of daxel_fa_1 were first narrowed with the rest and widened again in section 7.4.
The other roles keep table 1. The schematic sweep of section 2 still selects 0.60/0.80 um for the
input inverters and 0.80 um for the pMOS core legs, so `python3 -m daxel.sizing` now reports that
the committed pair differs from its candidate and exits with status 1.

7.1 Flip study on the routed compact layouts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flip study of section 6 was run again on the extracted compact layouts (`make extract`, then the
command under table 20). Each case scales the widths of one or more roles in copies of the
extracted netlists, at slow_1p08V_m40C, with no mismatch. The nominal flip of each case is given in
table 20. The layouts were not redrawn for any case.

.. table:: Table 20. Nominal flip at slow_1p08V_m40C on the compact layouts (ps)

   +--------------+----------------------------------------+------------------+------------+
   | Case         | Edit                                   | daxel_xorxnor2_1 | daxel_fa_1 |
   +==============+========================================+==================+============+
   | base         | none                                   | 328.0            | 502.6      |
   +--------------+----------------------------------------+------------------+------------+
   | inv_row      | input inverters 0.77/1.05 um, the      | 256.4            | 419.4      |
   |              | widest single stripe of the rows       |                  |            |
   +--------------+----------------------------------------+------------------+------------+
   | inv_1.2      | input inverters 0.60/0.84 um           | 292.0            | 446.9      |
   +--------------+----------------------------------------+------------------+------------+
   | core_p_1.15  | pMOS core legs 0.805 um                | 320.1            | 485.9      |
   +--------------+----------------------------------------+------------------+------------+
   | core_0.85    | core legs 0.34/0.595 um                | 337.8            | 529.7      |
   +--------------+----------------------------------------+------------------+------------+
   | mfp_1.3      | Mfp 0.65 um                            | 342.1            | 517.9      |
   +--------------+----------------------------------------+------------------+------------+
   | mfn_1.5      | Mfn 0.45 um                            | 352.1            | 530.4      |
   +--------------+----------------------------------------+------------------+------------+
   | carry_1.5    | carry legs 0.45/0.45 um                | 328.0            | 515.2      |
   +--------------+----------------------------------------+------------------+------------+
   | wire0        | no wiring capacitors                   | 184.3            | 264.5      |
   +--------------+----------------------------------------+------------------+------------+
   | row_core     | inv_row with core legs 0.46/0.805 um   | 250.2            | 420.7      |
   +--------------+----------------------------------------+------------------+------------+
   | row_sum_1.5  | inv_row with sum legs 0.45/0.45 um     | 256.4            | 416.4      |
   +--------------+----------------------------------------+------------------+------------+

The command was::

   python3 benches/flip_study.py --corners slow_1p08V_m40C --table compact --jobs 8 "base=" \
       "inv_row=inv_n*1.54,inv_p*1.5" "inv_1.2=inv_n*1.2,inv_p*1.2" "core_p_1.15=core_p*1.15" \
       "core_0.85=core_n*0.85,core_p*0.85" "mfp_1.3=mfp*1.3" "mfn_1.5=mfn*1.5" \
       "carry_1.5=carry_n*1.5,carry_p*1.5" "wire0=wire*0"

and, for the last two rows, the same command with --table compact2 and the cases
"row_core=inv_n*1.54,inv_p*1.5,core_n*1.15,core_p*1.15" and
"row_sum_1.5=inv_n*1.54,inv_p*1.5,sum_n*1.5,sum_p*1.5".

The input inverters are the one strong lever. As wide single stripes they take daxel_fa_1 from 503 to
419 ps, which is still above the 360 ps that would leave 40 ps for mismatch. Wider carry legs make the
flip slower (515 ps), as finding 20 of doc/design_review.rst predicts, and wider holders do too. The
committed widths were kept. Wider input inverters would load A, B and CI and the nets a_n and b_n,
and at 0.94 to 0.97 the energy row has little margin to pay for them. The flip row stays open.

7.2 Carry inverters against the energy row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI inverter (ci_n) and the CO inverter (CO) of daxel_fa_1 are on the carry path but do not load
the core. benches/carry_study.py scales their widths in copies of the sign-off run folders of
rca8_energy and rca8_delay, runs ngspice on each, and reads it with the benches' own evaluation.
Only the seven daxel_fa_1 bits change, and bit 7 (daxel_fa_2) is kept. The case base, with no
edit, gives the sign-off figures of every corner to the last digit. Table 21 gives the energy and
ripple ratios of rca8_fa against kit_rca8_abc.

.. table:: Table 21. Carry inverters of daxel_fa_1 against the energy and ripple rows

   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | Case         | Ratio  | typ_1p20V_25C   | slow_1p08V_125C | slow_1p08V_m40C | fast_1p32V_m40C |
   +==============+========+=================+=================+=================+=================+
   | base         | energy | 0.954           | 0.962           | 0.969           | 0.942           |
   |              +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.546           | 1.666           | 1.791           | 1.460           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | ci_1.5       | energy | 0.976           | 0.984           | 0.990           | 0.965           |
   | (0.75/1.05)  +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.499           | 1.598           | 1.718           | 1.425           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | co_1.5       | energy | 0.963           | 0.970           | 0.979           | 0.950           |
   | (0.45/0.45)  +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.501           | 1.608           | 1.747           | 1.391           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | ci_co_1.5    | energy | 0.983           | 0.991           | 1.000           | 0.971           |
   |              +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.421           | 1.527           | 1.659           | 1.318           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+

The command was::

   python3 benches/carry_study.py --jobs 6 "base=" "ci_1.5=ci*1.5" "co_1.5=co*1.5" "ci_co_1.5=ci*1.5,co*1.5"

which writes under build/carry_study. The wider CO inverter buys 2.5 to 4.7% of ripple for about 1%
of energy, and the wider CI inverter 2.4 to 4.1% for about 2.3%. Both together take the energy ratio to
1.000 at slow_1p08V_m40C, the whole margin of the energy row, for a ripple that is still 1.32 to 1.66
times the kit's. The committed carry inverters were kept, so the energy row keeps a margin of 3.1 to
5.8%. The ripple row, a stretch row, stays open, as finding 22 of doc/design_review.rst foresees.

7.3 Hand-wired layouts
~~~~~~~~~~~~~~~~~~~~~~

The hand-wired layouts of doc/layout.rst keep the widths of table 19. Their sign-off run (`signoff run
signoff/daxel.toml`, the run of doc/layout.rst section 4) gives the energy and ripple ratios of table 22
against those of the routed layouts (case base of table 21) and the flip of each cell.

.. table:: Table 22. Hand-wired compact layouts in sign-off

   +----------------------------+-----------------+-----------------+-----------------+-----------------+
   | Figure                     | typ_1p20V_25C   | slow_1p08V_125C | slow_1p08V_m40C | fast_1p32V_m40C |
   +============================+=================+=================+=================+=================+
   | energy ratio, routed       | 0.954           | 0.962           | 0.969           | 0.942           |
   +----------------------------+-----------------+-----------------+-----------------+-----------------+
   | energy ratio, hand-wired   | 0.881           | 0.886           | 0.892           | 0.872           |
   +----------------------------+-----------------+-----------------+-----------------+-----------------+
   | ripple ratio, routed       | 1.546           | 1.666           | 1.791           | 1.460           |
   +----------------------------+-----------------+-----------------+-----------------+-----------------+
   | ripple ratio, hand-wired   | 1.421           | 1.506           | 1.564           | 1.351           |
   +----------------------------+-----------------+-----------------+-----------------+-----------------+

The flip, worst of 30 samples, falls from 532.1, 413.3 and 463.0 ps to 477.1, 373.3 and 426.9 ps for
daxel_fa_1, and from 346.4, 262.2 and 311.6 ps to 311.9, 255.2 and 286.5 ps for daxel_xorxnor2_1 (at
slow_1p08V_m40C, sf_1p08V_m40C and fs_1p08V_m40C). The energy ratio is now below the aim of 0.9 at every
corner, by 0.8 to 2.8%, and the ripple ratio falls by 0.11 to 0.23. Most of both gains came with the last
step of the wiring (doc/layout.rst section 2), which took the Metal2 straps of a_n, co_n and s_n away
from the drops of core_xnor.

The flip study was run once more on the extracted hand-wired layouts, with the command::

   python3 benches/flip_study.py --corners slow_1p08V_m40C --table hand --jobs 8 "base=" \
       "inv_row=inv_n*1.54,inv_p*1.5" "inv_max=inv_n*1.92,inv_p*1.77" "core_p_1.15=core_p*1.15" \
       "mfn_0.7=mfn*0.7" "wire0=wire*0" "core_wire0=wire*0@core_xor+core_xnor" \
       "inv_max_core0=inv_n*1.92,inv_p*1.77,wire*0@core_xor+core_xnor"

which made 8 runs in 16 s on 8 cores. Table 23 gives the nominal flip of each case. Case inv_max takes
the input inverters to 0.96/1.24 um, the widest single stripes that the rows allow. Case mfn_0.7 is left
out of the table. The study floors every width at 0.30 um, so Mfn, already at 0.30 um, kept its width and
the case repeated base to the last digit.

.. table:: Table 23. Nominal flip at slow_1p08V_m40C on the hand-wired layouts (ps)

   +---------------+------------------------------------------+------------------+------------+------------+
   | Case          | Edit                                     | daxel_xorxnor2_1 | daxel_fa_1 | daxel_fa_2 |
   +===============+==========================================+==================+============+============+
   | base          | none                                     | 292.6            | 434.1      | 568.2      |
   +---------------+------------------------------------------+------------------+------------+------------+
   | inv_row       | input inverters 0.77/1.05 um             | 225.4            | 364.1      | 543.5      |
   +---------------+------------------------------------------+------------------+------------+------------+
   | inv_max       | input inverters 0.96/1.24 um             | 205.3            | 357.5      | 535.3      |
   +---------------+------------------------------------------+------------------+------------+------------+
   | core_p_1.15   | pMOS core legs 0.805 um                  | 284.2            | 418.9      | 570.4      |
   +---------------+------------------------------------------+------------------+------------+------------+
   | wire0         | no wiring capacitors                     | 177.4            | 254.4      | 282.4      |
   +---------------+------------------------------------------+------------------+------------+------------+
   | core_wire0    | no wiring on core_xor and core_xnor      | 198.0            | 290.7      | 380.3      |
   +---------------+------------------------------------------+------------------+------------+------------+
   | inv_max_core0 | inv_max and core_wire0                   | 139.8            | 237.6      | 333.3      |
   +---------------+------------------------------------------+------------------+------------+------------+

daxel_fa_2 is still in its first layout. For daxel_fa_1 the widest input inverters gain 77 ps, most of it
already at 0.77/1.05 um, and the wiring of the two core nodes costs 143 ps.

The core and carry transmission gates were then swept together on the same netlists, and the widest
input inverters combined with the widest core of that sweep, with the commands::

   python3 benches/flip_study.py --corners slow_1p08V_m40C --table hand_tg --jobs 8 "base=" \
       "core_0.85=core_n*0.85,core_p*0.85" "core_1.15=core_n*1.15,core_p*1.15" \
       "core_1.3=core_n*1.3,core_p*1.3" "carry_1.5=carry_n*1.5,carry_p*1.5" \
       "core_1.15_carry_1.5=core_n*1.15,core_p*1.15,carry_n*1.5,carry_p*1.5"
   python3 benches/flip_study.py --corners slow_1p08V_m40C,sf_1p08V_m40C,fs_1p08V_m40C \
       --table hand_combo --jobs 8 "base=" "inv_row_core1.3=inv_n*1.54,inv_p*1.5,core_n*1.3,core_p*1.3" \
       "inv_p9_core1.3=inv_n*1.38,inv_p*1.28,core_n*1.3,core_p*1.28" \
       "inv_max_core1.3=inv_n*1.92,inv_p*1.77,core_n*1.3,core_p*1.3"

which made 6 and 12 runs in 14 s and 28 s on 8 cores. Table 24 gives the nominal flip of daxel_fa_1 for
the cases that bound the sweep (the two other combinations fall between base and inv_max_core1.3).

.. table:: Table 24. Transmission-gate sweep on the hand-wired daxel_fa_1 (nominal flip, ps)

   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | Case                | Edit                                      | slow_1p08V_m40C | sf_1p08V_m40C | fs_1p08V_m40C |
   +=====================+===========================================+=================+===============+===============+
   | base                | none                                      | 434.1           | 331.9         | 388.9         |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | core_0.85           | core legs 0.34/0.595 um                   | 456.1           |               |               |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | core_1.15           | core legs 0.46/0.805 um                   | 420.3           |               |               |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | core_1.3            | core legs 0.52/0.91 um                    | 411.9           |               |               |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | carry_1.5           | carry legs 0.45/0.45 um                   | 450.6           |               |               |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | core_1.15_carry_1.5 | both                                      | 435.6           |               |               |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+
   | inv_max_core1.3     | input inverters 0.96/1.24 um, core legs   | 360.2           | 274.5         | 310.2         |
   |                     | 0.52/0.91 um                              |                 |               |               |
   +---------------------+-------------------------------------------+-----------------+---------------+---------------+

Wider carry legs slow the core, as finding 20 of doc/design_review.rst predicts, so the carry gates stay
at 0.30/0.30 um, and wider core legs add nothing once the input inverters are wide. In sign-off the worst
of 30 samples of daxel_fa_1 lay 10% above its nominal flip at slow_1p08V_m40C (477.1 against 434.1 ps).
At that margin the widest input inverters (357.5 ps nominal) would bring the flip to about 393 ps, inside
the row by a few picoseconds. The widths were kept for now. Their energy has not been measured, the
energy ratio clears its aim of 0.9 by only 0.8% at slow_1p08V_m40C, and the layout would have to move
the pads of all three input inverters, which at 0.96/1.24 um leave no room on B1 or P2.

The carry study of section 7.2 was run again on the sign-off run folders of the hand-wired layouts, with
the command of that section and --jobs 6 (19 minutes on 6 cores beside other jobs). Table 25 gives the
ratios of rca8_fa against kit_rca8_abc. Case base gives the sign-off figures of table 22.

.. table:: Table 25. Carry inverters of the hand-wired daxel_fa_1 against the energy and ripple rows

   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | Case         | Ratio  | typ_1p20V_25C   | slow_1p08V_125C | slow_1p08V_m40C | fast_1p32V_m40C |
   +==============+========+=================+=================+=================+=================+
   | base         | energy | 0.881           | 0.886           | 0.892           | 0.872           |
   |              +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.421           | 1.506           | 1.564           | 1.351           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | ci_1.5       | energy | 0.903           | 0.907           | 0.912           | 0.895           |
   |              +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.398           | 1.475           | 1.544           | 1.327           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | co_1.5       | energy | 0.888           | 0.893           | 0.899           | 0.880           |
   |              +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.307           | 1.381           | 1.479           | 1.255           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+
   | ci_co_1.5    | energy | 0.908           | 0.912           | 0.918           | 0.899           |
   |              +--------+-----------------+-----------------+-----------------+-----------------+
   |              | ripple | 1.262           | 1.325           | 1.403           | 1.214           |
   +--------------+--------+-----------------+-----------------+-----------------+-----------------+

The wider CO inverter buys 5 to 8% of ripple for under 1% of energy, and the wider CI inverter 1 to 2% for
about 2.5%. With the CO inverter at 0.45/0.45 um the energy ratio would stay below 0.9 at every corner, but
by only 0.001 at slow_1p08V_m40C, where the committed size keeps 0.008 of margin. The committed carry
inverters were kept, so that the aim of 0.9 holds with that margin and the energy row of 1.0 with 10.8 to
12.8% to spare. The case co_1.5 is the first step to take once the wiring of the core shrinks further.

7.4 Input inverters of daxel_fa_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the hand-wired daxel_fa_1 the slowest flip is core_xor rising when A or B changes with CI = 1. The
node is then charged through a core transmission gate from inverter A or B while the sum stage holds s_n
on it and the carry stage still joins a_n to co_n. The wiring goal alone cannot close the row. Case
core_wire0 of table 23 puts the wiring of the two core nodes (6.2 fF over both) at 143 ps of nominal flip,
about 23 ps a femtofarad, so even if the 1.6 fF down to the goal all came off the core nodes, the flip
would stay near 400 ps nominal. Inverters A and B were therefore widened and the wiring cut together. The CI inverter stays at 0.50/0.70 um, because it does not drive the core and is sized
with the carry path (section 7.2). Inverter A takes its pad on B1, which caps its nMOS at 0.69 um, and
inverter B takes its pad in the channel.

Each width was run on the flip bench and on rca8_energy and rca8_delay at the four library corners before it
was kept. Table 26 gives the nominal flip of the redrawn daxel_fa_1 (commit 1b4ad14) with its committed
widths and with the widest that were drawn, from the command::

   python3 benches/flip_study.py --corners slow_1p08V_m40C,sf_1p08V_m40C,fs_1p08V_m40C --table inverters \
       --jobs 6 "base=" "wide=inv_n*1.111@A+B,inv_p*1.111@A+B" "core_wire0=wire*0@core_xor+core_xnor"

which made 9 runs in 38 s on 8 cores. A role followed by @A+B scales only the devices of that role whose gate
is A or B.

.. table:: Table 26. Nominal flip of the redrawn daxel_fa_1 (ps)

   +------------+----------------------------------------+-----------------+---------------+---------------+
   | Case       | Edit                                   | slow_1p08V_m40C | sf_1p08V_m40C | fs_1p08V_m40C |
   +============+========================================+=================+===============+===============+
   | base       | none (A 0.62/0.90 um, B 0.72/0.90 um)  | 365.5           | 280.8         | 320.8         |
   +------------+----------------------------------------+-----------------+---------------+---------------+
   | wide       | A 0.69/1.00 um, B 0.80/1.00 um         | 357.7           | 273.7         | 305.4         |
   +------------+----------------------------------------+-----------------+---------------+---------------+
   | core_wire0 | no wiring on core_xor and core_xnor    | 245.3           | 190.4         | 218.1         |
   +------------+----------------------------------------+-----------------+---------------+---------------+

Table 27 gives the energy and ripple ratios of rca8_fa over kit_rca8_abc for the same widths. The first rows
come from the sign-off run folders of the first hand-wired layouts (commit 52e8783), with inverters A and B
scaled by the code of benches/carry_study.py (case "ab14=a*1.4,b*1.4"). The others come from the sign-off run of
commit 1b4ad14 (case base) and from the command below on its run folders, which made 16 runs on 8 cores::

   python3 benches/carry_study.py --jobs 8 "wide=a*1.111,b*1.111" "co_1.5=co*1.5"

.. table:: Table 27. Input and carry inverters of daxel_fa_1 against the energy and ripple rows

   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   | Case                 | Ratio  | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C | fast_1p32V_m40C |
   +======================+========+===============+=================+=================+=================+
   | first hand-wired, A  | energy | 0.881         | 0.886           | 0.892           | 0.872           |
   | and B 0.50/0.70      |        |               |                 |                 |                 |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   |                      | ripple | 1.421         | 1.506           | 1.564           | 1.351           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   | first hand-wired, A  | energy | 0.903         | 0.908           | 0.915           | 0.891           |
   | and B 0.70/0.98      |        |               |                 |                 |                 |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   |                      | ripple | 1.411         | 1.493           | 1.546           | 1.343           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   | redrawn, base        | energy | 0.879         | 0.884           | 0.891           | 0.868           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   |                      | ripple | 1.400         | 1.482           | 1.535           | 1.331           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   | redrawn, wide        | energy | 0.887         | 0.893           | 0.900           | 0.876           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   |                      | ripple | 1.397         | 1.478           | 1.531           | 1.329           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   | redrawn, co_1.5      | energy | 0.885         | 0.891           | 0.899           | 0.874           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+
   |                      | ripple | 1.284         | 1.360           | 1.454           | 1.238           |
   +----------------------+--------+---------------+-----------------+-----------------+-----------------+

On the first hand-wired wiring, inverters A and B at 0.70/0.98 um cost 0.019 to 0.024 of the energy ratio
and took it above 0.9 at three corners. The redrawn wiring (10.96 fF against 11.59 fF) gives part of that
back. The wide case gains 7.8 ps of nominal flip at slow_1p08V_m40C but leaves the ratio at 0.900 there, so
the committed widths are 0.62/0.90 um (A) and 0.72/0.90 um (B). In sign-off they give a worst flip of 384.4,
306.0 and 337.0 ps at slow_1p08V_m40C, sf_1p08V_m40C and fs_1p08V_m40C (30 samples), so the worst sample lies
5.2% above the nominal flip at slow_1p08V_m40C, and an energy ratio of 0.868 to 0.891. The wiring of the core
nodes still costs 120 ps of the nominal flip (case core_wire0).

The CO inverter at 0.45/0.45 um (case co_1.5) would take the ripple ratio to 1.238 to 1.454 and keep the energy
ratio below 0.9, but by only 0.001 at slow_1p08V_m40C, so the committed CO inverter (0.30/0.30 um) was kept, as
in section 7.3. It remains the first step to take once the wiring shrinks further.
