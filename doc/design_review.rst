===================
Daxel design review
===================

The Daxel adder cells are built on a ten-transistor XOR/XNOR core whose pass devices are
transmission gates, with the feedback pair Mfn and Mfp holding the two states that no pass device
drives. The full adder follows the core with transmission-gate pass stages, and every output is
driven by a restoring inverter. Much of this form, with most of the benches and limits around it,
came out of the review of the plan. Each finding is kept here with its fix and with the check that
now holds it.

--------------
1. Plan review
--------------

1.1 Findings
~~~~~~~~~~~~

Findings 1 to 13 came from the review of the first plan. Finding 14 came from a schematic prototype
run while finding 1 was checked, and findings 15 to 19 from a review of the revised plan. The
figures in table 1 are quoted from the review and its prototype runs and were not run again for this
file. The findings are listed below.

.. table:: Table 1. Findings of the plan review

   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | No. | Title            | Severity | Failing case                           | Fix or reason it stands                |
   +=====+==================+==========+========================================+========================================+
   | 1   | nMOS pass legs   | high     | At 1.08 V and -40 C an nMOS leg        | Every pass leg is a transmission gate, |
   |     | weak when cold   |          | (0.5/0.13 um) charging 3 fF reaches    | with no keeper. The two-transistor     |
   |     |                  |          | 0.47 V (ss) or 0.50 V (sf) after       | form is kept only in study_fa10. Swing |
   |     |                  |          | 0.2 ns, below the trip points of       | is read 2 ns after the last input      |
   |     |                  |          | 0.54 V and 0.58 V of the restoring     | change.                                |
   |     |                  |          | inverter. The swing bench read levels  |                                        |
   |     |                  |          | after the keeper had finished the edge |                                        |
   |     |                  |          | and could not see this.                |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 2   | Slow Liberty     | high     | Because the threshold is lowest at     | slow_1p08V_m40C is added as a fourth   |
   |     | corner misses    |          | 125 C, slow_1p08V_125C times the pass  | Liberty corner. sf_1p08V_m40C and      |
   |     | the cold case    |          | stages optimistically. At -40 C the    | fs_1p08V_m40C remain bench corners. In |
   |     |                  |          | passed level is 80 to 100 mV lower.    | a cells configuration sign-off only    |
   |     |                  |          |                                        | notes a corner without Liberty.        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 3   | Kit reference    | high     | ORFS hands every Liberty in LIB_FILES  | kit_rca8_abc is mapped in a separate   |
   |     | can map onto     |          | to ABC. The carry of a + b + ci can    | Yosys run against the kit Liberty      |
   |     | Daxel cells      |          | then map onto daxel_maj3_1, and an     | alone and committed as a generated     |
   |     |                  |          | ADDER_MAP_FILE would fill kit_rca8     | netlist. The block top is structural   |
   |     |                  |          | with Daxel full adders. The energy     | with no ADDER_MAP_FILE, and every      |
   |     |                  |          | ratio would then compare the library   | adder instance is dont_touch.          |
   |     |                  |          | with itself.                           |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 4   | Characterisation | high     | Five cells give 112 combinations of    | Side states are screened at two table  |
   |     | over its time    |          | arc, side state and edge. At 7 x 7     | corners and only the slowest is        |
   |     | budget           |          | points and three corners that is       | tabled. Seven loads run as seven       |
   |     |                  |          | 16,464 transients in 2,352 processes,  | copies in one transient, one ngspice   |
   |     |                  |          | about 52 to 180 minutes on two cores   | process covers one cell and corner,    |
   |     |                  |          | against a 60-minute limit for the      | and the time step follows the slew.    |
   |     |                  |          | whole CI run.                          | The budget is measured again before    |
   |     |                  |          |                                        | the models checks are added, and the   |
   |     |                  |          |                                        | tables drop to 5 x 5 before any corner |
   |     |                  |          |                                        | or cell is dropped.                    |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 5   | Energy bar set   | medium   | The ratio was taken against one kit    | Both kit adders are placed in the      |
   |     | by one reference |          | adder, so with E(hand chain) < E(rca8) | block and measured, and the ratio is   |
   |     |                  |          | < E(ABC adder) it passed while the     | taken against the lower. Each bit of   |
   |     |                  |          | library missed the bar. The hand chain | kit_rca8_mux uses sg13g2_xor2_1 twice  |
   |     |                  |          | with an a21oi carry also gave a wrong  | and sg13g2_mux2_1 selected by A ^ B.   |
   |     |                  |          | carry for A=1, B=0, CI=0.              |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 6   | Inner Metal1     | medium   | Inner XOR and XNOR wires on Metal1     | Every Metal1 and Metal2 shape that is  |
   |     | missing from the |          | were neither PIN nor OBS. The sign-off | not a pin is covered by OBS, as in the |
   |     | LEF              |          | lef check fails on them, and a router  | kit cells.                             |
   |     |                  |          | can place a Via1 beside them.          |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 7   | nSD drawn in the | medium   | The kit cells contain no 7/0 shape     | The nSD layer is removed from          |
   |     | cells            |          | because n+ is Activ outside pSD. Drawn | daxel/tech/sg13g2.toml.                |
   |     |                  |          | nSD is allowed only in Rhigh resistors |                                        |
   |     |                  |          | (SG13G2 Layout Rules Rev. 0.4, section |                                        |
   |     |                  |          | 6.4, rule Rhi.b, note 1), and the kit  |                                        |
   |     |                  |          | LVS drops devices under it. A user's   |                                        |
   |     |                  |          | LVS would lose every nMOS, and         |                                        |
   |     |                  |          | sign-off does not catch this.          |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 8   | Routed block     | medium   | The block was planned from cells that  | The five first-release cells are built |
   |     | ahead of its     |          | a later step built (daxel_fa_2 among   | in steps 1 and 2, before the block.    |
   |     | cells            |          | them), and it did not grow with the    | The block holds only built cells, and  |
   |     |                  |          | library. A later cell such as          | each later cell enters it in the       |
   |     |                  |          | daxel_cmp32_1 would fail the routed    | change that adds the cell.             |
   |     |                  |          | check because no instance used it.     |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 9   | Mfn fault never  | low      | Because sign-off builds nothing, the   | Both fault entries carry build = "make |
   |     | planted          |          | patched recipe left the clean GDS in   | gds" with relative paths.              |
   |     |                  |          | place, and both fault entries would    |                                        |
   |     |                  |          | report no catch.                       |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 10  | Energy           | medium   | A 10 fF net that rises once and falls  | The second method counts the rising    |
   |     | cross-check      |          | once in two additions draws 14.4 fJ at | crossings of each net times its        |
   |     | counted both     |          | 1.2 V, which is 7.2 fJ per addition.   | extracted capacitance and VDD squared, |
   |     | edges            |          | The check expected 14.4 fJ per         | plus the pin charge of the drivers.    |
   |     |                  |          | addition, so it failed a correct bench | The ratio of the two methods must lie  |
   |     |                  |          | and passed one that divided by 20      | between 0.9 and 1.6.                   |
   |     |                  |          | instead of 40.                         |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 11  | Ideal-load check | medium   | Charging 10 fF at 1.2 V draws 14.4 fJ  | A run without the capacitor is         |
   |     | failed a correct |          | and sg13g2_inv_1 adds 1.6 to 2.9 fJ of | subtracted, and the difference must be |
   |     | integral         |          | its own. A correct integral read 11 to | within 5% of C x VDD squared.          |
   |     |                  |          | 20% high against a 10% tolerance.      |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 12  | Swing hand       | medium   | Because the feedback pair and the      | Swing figures are compared with an     |
   |     | calculation on   |          | output stages restore every probed     | operating-point solve of each cell in  |
   |     | the wrong node   |          | node, the figures read about 100%. The | every input state, within 20 mV. The   |
   |     |                  |          | hand figure (VDD less the threshold)   | hand calculation is kept only for the  |
   |     |                  |          | was 0.77 to 0.91 V at tt. An           | carry node of study_fa10 at the read   |
   |     |                  |          | unrestored level also rises 50 to      | time of the bench, within 50 mV.       |
   |     |                  |          | 70 mV for each decade of settling      |                                        |
   |     |                  |          | time.                                  |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 13  | Ripple tolerance | low      | Rising and falling ripple of the kit   | Rising and falling ripple are printed  |
   |     | blind to a       |          | chain differ by 9% (969 ps and         | apart, and each is held within 15% of  |
   |     | swapped edge     |          | 881 ps). A swapped edge therefore      | the OpenSTA path of the same edge. The |
   |     |                  |          | stayed inside the 20% tolerance.       | same-edge pairing must be closer than  |
   |     |                  |          |                                        | the swapped one.                       |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 14  | Six-transistor   | high     | On a schematic prototype at ss, 1.08 V | The four pass devices of the core are  |
   |     | core stalls when |          | and -40 C, after (A, B) goes from (0,  | completed to transmission gates whose  |
   |     | cold             |          | 1) to (1, 1), X is still at 0.52 V and | complementary gates are the cell       |
   |     |                  |          | XN at 0.13 V 5 ns later, and XN needs  | inputs. Mfn and Mfp hold the two       |
   |     |                  |          | 7 ns to rise (0.73 ns at tt). A wider  | states that no pass device drives. The |
   |     |                  |          | Mfp speeds this edge but stops the     | prototype then resolved every          |
   |     |                  |          | opposite one.                          | transition within 270 ps at all six    |
   |     |                  |          |                                        | corners. The flip row also runs at     |
   |     |                  |          |                                        | slow_1p08V_m40C.                       |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 15  | Published        | high     | daxel_fa_1 and daxel_fa_2 became       | study_fa10b is the buffered 10T as     |
   |     | buffered 10T     |          | 28-transistor adders and the published | published, drawn and measured at every |
   |     | dropped without  |          | form survived only unbuffered in       | corner. Its stall at slow_1p08V_m40C   |
   |     | notice           |          | study_fa10. A release would have       | is a binding flip row with             |
   |     |                  |          | lacked the cell that the specification | out_of_reach set to the records of     |
   |     |                  |          | names, with no word on the departure.  | three sizing attempts, and it is       |
   |     |                  |          |                                        | printed on every run. The daxel_fa_1   |
   |     |                  |          |                                        | datasheet states the four completing   |
   |     |                  |          |                                        | devices and the reason for them.       |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 16  | Sum node hangs   | medium   | At (A, B, CI) = (0, 0, 1) and (1, 1,   | The flip row measures settling to      |
   |     | on the holders   |          | 0) the sum node is fed from a core     | within 10% of the final rail in every  |
   |     |                  |          | node that only Mfn or Mfp holds. At ss | cell with the core, with the cell      |
   |     |                  |          | and -40 C, from 000 to 010, core_xnor  | loads attached and CI chosen so that   |
   |     |                  |          | reached 50% after 274 ps and S after   | the holders carry the sum node. Mfn    |
   |     |                  |          | 539 ps. A node that crossed 50% and    | and Mfp are sized with that load.      |
   |     |                  |          | then hung near the trip point would    |                                        |
   |     |                  |          | have passed.                           |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 17  | Two X and two XN | medium   | Pin X is the inverter of the core XNOR | The core nodes are core_xor and        |
   |     | nets in          |          | node, yet the core nodes were labelled | core_xnor in every schematic, recipe,  |
   |     | daxel_xorxnor2_1 |          | X and XN as well. Magic joins nets of  | label and bench. The pins X and XN are |
   |     |                  |          | the same label. The clean cell would   | placed only on the output inverters.   |
   |     |                  |          | fail LVS, and the pin inverter would   |                                        |
   |     |                  |          | hold the core node and hide a cut Mfn. |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 18  | Stall of         | medium   | study.toml held only the 8-bit chain   | A flip bench holding each state for at |
   |     | study_fa10 not   |          | bench. At slow_1p08V_m40C a 7 ns rise  | least 20 ns runs on both study adders  |
   |     | measured         |          | outlasts the 4 ns addition, a delay    | at slow_1p08V_m40C. The other study    |
   |     |                  |          | measure finds no crossing, and         | rows are stretch rows, measures that   |
   |     |                  |          | sign-off voids the run and fails the   | may not cross are listed in may_fail,  |
   |     |                  |          | row.                                   | and the stalled level is printed.      |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+
   | 19  | Area goal with   | low      | With a site of 1.8144 um2, 45 um2      | The goal is 45.4 um2 (25 sites), one   |
   |     | one site of      |          | allowed 24 sites, while 28 transistors | site fewer than the 26 sites of the    |
   |     | margin           |          | at the kit's densities for             | hand-mapped kit full adder.            |
   |     |                  |          | transmission-gate cells need 23 to 26. |                                        |
   +-----+------------------+----------+----------------------------------------+----------------------------------------+

1.2 Checks in place
~~~~~~~~~~~~~~~~~~~

The checks that now hold a finding are given in table 2, and they are the only ones that the
coverage table cites. The tables name checks and do not record their results.

.. table:: Table 2. Checks that cover findings

   +-------------------------+--------------------------------+----------------------------------------------------------+
   | Check                   | Run or record                  | Holds                                                    |
   +=========================+================================+==========================================================+
   | tests/test_generator.py | python3 -m pytest              | The library GDS contains no 7/0 (nSD) shape.             |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | tests/test_lef.py       | python3 -m pytest              | The LEF writer puts every Metal1 shape of a test cell    |
   |                         |                                | under a PIN or an OBS.                                   |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | lef                     | signoff run signoff/daxel.toml | Sign-off LEF check of lef/daxel.lef, all metal under a   |
   |                         |                                | PIN or an OBS.                                           |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | rebuilt                 | signoff run signoff/daxel.toml | The committed lef/daxel.lef equals build/lef/daxel.lef,  |
   |                         |                                | written again from the layout.                           |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | lvs                     | signoff run signoff/daxel.toml | Layout against cells/daxel_xorxnor2_1.spice and          |
   |                         |                                | cells/daxel_fa_1.spice, with the core nodes named        |
   |                         |                                | core_xor and core_xnor.                                  |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | daxel_fa_1.area_um2     | signoff run signoff/daxel.toml | Sign-off goal of at most 45.4 um2.                       |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | Sizing sweep            | doc/sizing.rst                 | Schematic settling at slow_1p08V_m40C, sf_1p08V_m40C and |
   |                         |                                | fs_1p08V_m40C, with the sum node included for (0, 0, 1)  |
   |                         |                                | and (1, 1, 0).                                           |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | .ci/run                 | CI                             | Prints the time of each step and the core count.         |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | swing, flip benches     | signoff run signoff/daxel.toml | Levels 2 ns after each input change (states of 2.5 ns),  |
   |                         |                                | and the settle time of the core nodes and the sum node   |
   |                         |                                | in a deck of its own (states of 1 ns), after extraction. |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | tests/test_swing_op.py  | python3 -m pytest              | Operating point of every cell and state within 20 mV of  |
   |                         |                                | the swing bench's levels.                                |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | mfn_cut_swing,          | signoff run signoff/daxel.toml | The Mfn cut of tests/faults/mfn_cut.patch is caught by   |
   | mfn_cut_lvs             |                                | the swing row and by LVS.                                |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | rca8_energy bench       | signoff run signoff/daxel.toml | Energy per addition of rca8_fa, rca8_hx and both kit     |
   |                         |                                | adders on extracted cells, ratio to the lower kit adder, |
   |                         |                                | at the four library corners.                             |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | rca8_delay bench        | signoff run signoff/daxel.toml | Rising and falling ripple from CI to S7 and CO, ratio to |
   |                         |                                | the faster kit adder, at the four library corners.       |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | tests/test_spice.py,    | python3 -m pytest              | The kit adders hold sg13g2 cells alone, and the bench's  |
   | tests/test_rca8_delay.py|                                | kit cells equal the extraction of signoff/kitref.toml.   |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | tests/test_rca8_energy  | python3 -m pytest              | Hand sum of rising crossings times net capacitance       |
   | .py                     |                                | against the bench (ratio 0.9 to 1.6), and a kit inverter |
   |                         |                                | charging 10 fF against C x VDD squared (5%).             |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | tests/test_rca8_delay.py| python3 -m pytest              | Ripple against eight carry delays of one daxel_fa_1,     |
   |                         |                                | rise and fall apart, at slow_1p08V_m40C.                 |
   +-------------------------+--------------------------------+----------------------------------------------------------+
   | signoff/pending         | printed by CI                  | A release: row for every cell, bench and fault not built |
   |                         |                                | yet.                                                     |
   +-------------------------+--------------------------------+----------------------------------------------------------+

1.3 Coverage
~~~~~~~~~~~~

Where no check holds a finding yet, the coverage table names the step of the order of work that will
add one and the row that stands for it in signoff/pending. The steps are numbered as follows.

.. table:: Table 3. Order of work

   +------+------------------------------------------------------------------------------------------------------+
   | Step | Content                                                                                              |
   +======+======================================================================================================+
   | 1    | Rule table, generator, daxel_xorxnor2_1 and daxel_fa_1 through layout, LEF, extraction and the drawn |
   |      | checks, with CI                                                                                      |
   +------+------------------------------------------------------------------------------------------------------+
   | 2    | daxel_fa_2, daxel_ha_1 and daxel_maj3_1, the swing and flip benches, and the Mfn faults;             |
   |      | rca8_energy, rca8_delay and the report on abutted extracted cells; daxel_xorxnor2_1 and              |
   |      | daxel_fa_1 redrawn to their wiring goals                                                             |
   +------+------------------------------------------------------------------------------------------------------+
   | 3    | Characterisation and Liberty at the four library corners, Verilog, and the models checks             |
   +------+------------------------------------------------------------------------------------------------------+
   | 4    | Routed block with both adder forms and both kit references, its wiring in the rca8 benches, the      |
   |      | techmap; then daxel_fa_2, daxel_ha_1 and daxel_maj3_1 redrawn, and every cell that still misses the  |
   |      | flip row or its wiring goal redrawn or resized                                                       |
   +------+------------------------------------------------------------------------------------------------------+
   | 5    | Study cells and doc/study.rst                                                                        |
   +------+------------------------------------------------------------------------------------------------------+
   | 6    | Compressors and the rest of the twelve cells                                                         |
   +------+------------------------------------------------------------------------------------------------------+
   | 7    | Booth encoder and selector                                                                           |
   +------+------------------------------------------------------------------------------------------------------+

The coverage of each finding is given in table 4. Finding 7 is held in full by the checks of table
2. Finding 19 is checked by the sign-off goal, which daxel_fa_1 meets (43.5 um2, 24 sites, in run
`signoff run signoff/daxel.toml` on commit ee35ad4, doc/layout.rst section 4). The flip bench measures findings
14 and 16 after extraction. daxel_xorxnor2_1 and daxel_fa_1 now hold the limit, but the three cells in their first
layouts miss it, so both findings stay open. .ci/run covers the budget of
finding 4 only for the steps that exist. The rca8_energy and rca8_delay benches now measure
findings 5, 10, 11 and 13 on abutted extracted cells (doc/energy.rst, doc/ripple.rst). The energy
row missed on the first layouts (1.149 to 1.188) and is met on the compact layouts (0.872 to 0.892 hand-wired),
with the library held to the lower kit adder as finding 5 asks. Until Liberty exists, the second method of finding 13 is eight times the carry delay
of one daxel_fa_1, rise and fall apart, in place of the OpenSTA path of the plan.

.. table:: Table 4. Coverage of the findings

   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | No. | Covered now             | Still to add                               | Step | Pending row                    |
   +=====+=========================+============================================+======+================================+
   | 1   | swing bench             | nothing; xor_swing and out_swing pass at   |      |                                |
   |     |                         | all six corners                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 2   | none yet                | Models checks at the four Liberty corners  | 3    | daxel:liberty                  |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 3   | tests/test_spice.py     | The same test on the routed block's        | 4    | release:block:adders           |
   |     | (bench netlists)        | instances                                  |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 4   | partly, .ci/run         | Step times for characterisation            | 3    | daxel:liberty                  |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 5   | rca8_energy bench       | nothing; the ratio is taken against the    |      |                                |
   |     |                         | lower of both kit adders                   |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 6   | lef, rebuilt,           | Sign-off routed on the block               | 4    | release:block:adders           |
   |     | tests/test_lef.py       |                                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 7   | tests/test_generator.py | nothing                                    |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 8   | none yet                | Sign-off routed on the block               | 4    | release:block:adders           |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 9   | faults mfn_cut_swing,   | nothing; both are caught                   |      |                                |
   |     | mfn_cut_lvs             |                                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 10  | tests/test_rca8_energy  | the routed block's wiring on each net      | 4    | release:block:adders           |
   |     | .py (hand sum)          |                                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 11  | tests/test_rca8_energy  | nothing                                    |      |                                |
   |     | .py (ideal load)        |                                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 12  | tests/test_swing_op.py  | the study_fa10 carry node                  | 5    | release:bench:study            |
   |     | at typ_1p20V_25C        |                                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 13  | tests/test_rca8_delay   | The OpenSTA path of the same edge, once    | 3    | daxel:liberty                  |
   |     | .py (eight carries)     | Liberty exists                             |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 14  | flip bench (not met)    | daxel_fa_2, daxel_ha_1 and daxel_maj3_1    | 4, 5 | daxel:spec:xor_flip,           |
   |     |                         | miss 400 ps in their first layouts (594,   |      | release:cell:study_fa10        |
   |     |                         | 472 and 434 ps); study_fa10 in the study   |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 15  | none yet                | study_fa10b and its flip row in the study  | 5    | release:cell:study_fa10b,      |
   |     |                         |                                            |      | release:bench:study            |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 16  | flip bench (not met)    | the sum node settles late with the rest of | 4    | daxel:spec:xor_flip            |
   |     |                         | the flip in the three first-style cells    |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 17  | lvs, swing bench, fault | nothing                                    |      |                                |
   |     | mfn_cut_swing           |                                            |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 18  | none yet                | signoff run signoff/study.toml with the    | 5    | release:bench:study,           |
   |     |                         | study flip bench                           |      | release:cell:study_fa10        |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+
   | 19  | daxel_fa_1.area_um2     | nothing; 24 sites                          |      |                                |
   +-----+-------------------------+--------------------------------------------+------+--------------------------------+

doc/datasheet.rst (section 2.1) now states the four completing devices of the delivered core and why. The
rest of finding 15, study_fa10b and its flip row, is not built yet.

1.4 Left unchanged
~~~~~~~~~~~~~~~~~~

The review found the area budget sound for 22 to 24 transistors. Finding 14 raised the count to 28,
and finding 19 set the goal at 45.4 um2. The energy target was not shown to fail and is kept. Its
margin depends on the contention energy of the core, which only the extracted rca8_energy run of
step 4 can show.

---------------
2. Issue review
---------------

A later review was raised as an issue against the library. Its cases are numbered apart from the
findings and are summarised in table 5.

.. table:: Table 5. Cases of the issue review

   +------+--------------------------------+----------+-------------+------+----------------------+
   | Case | Title                          | Severity | Covered now | Step | Pending row          |
   +======+================================+==========+=============+======+======================+
   | 1    | Internal energy counted twice  | medium   | none yet    | 3    | review:energy_split  |
   +------+--------------------------------+----------+-------------+------+----------------------+

2.1 Case 1, internal energy counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In daxel_xorxnor2_1 every edge of A toggles both X and XN, and in daxel_fa_1 an input edge that
toggles CO also toggles S. If the internal energy of each arc is taken as the supply energy of the
whole cell, less leakage and the load energy (C x VDD squared), a power tool that adds the internal
energy of every output that toggles will report twice the energy of the event.

The characteriser is not built yet (step 3) and must follow this rule. The energy of one event is
split among the outputs that toggle in it, after the load energy of each of those outputs is
subtracted. A test must show that the Liberty energies summed for one daxel_xorxnor2_1 event and for
one daxel_fa_1 event equal the simulated supply energy of that event. The case stands in
signoff/pending as review:energy_split, and nothing has been simulated for it yet.

------------------------------
3. Review of the wiring change
------------------------------

The first five layouts passed the drawn checks but carried about twice the wiring of comparable kit
cells, so the plan gained wiring goals and the compact layout style. A review of that change found the
faults in table 6 (Daxel design review, section 4). daxel_xorxnor2_1 and daxel_fa_1 are now drawn in the compact style (doc/layout.rst),
wired by hand on rows at the well rules, and the figures quoted below come from run `signoff run signoff/daxel.toml` on
commit ee35ad4.

.. table:: Table 6. Findings of the review of the wiring change

   +-----+--------------------------+----------+-------------------------------------+-------------------------------------+
   | No. | Title                    | Severity | Fix                                 | Covered by                          |
   +=====+==========================+==========+=====================================+=====================================+
   | 20  | Widening the carry gates | high     | The carry transmission gates are    | flip bench; doc/sizing.rst section  |
   |     | for ripple slows the     |          | sized with the core and never       | 7 (the carry gates stay at          |
   |     | core                     |          | widened for the ripple alone.       | 0.30/0.30 um)                       |
   +-----+--------------------------+----------+-------------------------------------+-------------------------------------+
   | 21  | A cell total can hide a  | medium   | daxel_fa_2 is held to 10.0 fF. The  | doc/layout.rst table 3 from the     |
   |     | heavy core node          |          | layout document gives the wiring of | sign-off extraction; flip bench;    |
   |     |                          |          | core_xor, core_xnor, a_n, b_n, s_n, | wiring goals                        |
   |     |                          |          | ci_n and co_n beside each total.    |                                     |
   +-----+--------------------------+----------+-------------------------------------+-------------------------------------+
   | 22  | Sizing the carry for     | medium   | The carry sizing is bounded by the  | rca8_energy and rca8_delay benches; |
   |     | ripple runs into the     |          | energy row at every library corner, | benches/carry_study.py, table 21 of |
   |     | energy row               |          | and the CI inverter is sized with   | doc/sizing.rst (wider CI and CO     |
   |     |                          |          | the carry path.                     | inverters reach 1.000)              |
   +-----+--------------------------+----------+-------------------------------------+-------------------------------------+
   | 23  | Two-finger input         | medium   | Each input inverter is one stripe,  | SITES check of the generator        |
   |     | inverters do not fit 25  |          | and a recipe's width is checked     | (tests/test_generator.py); flip     |
   |     | sites                    |          | against its SITES before drawing.   | study of doc/sizing.rst sections    |
   |     |                          |          |                                     | 7.3 and 7.4                         |
   +-----+--------------------------+----------+-------------------------------------+-------------------------------------+

----------------------------------------------
4. Review of the routed block and work order
----------------------------------------------

The plan's routed block, the SPEF wiring of the benches and the techmap for users were written out in
full, and the order of work was changed so that characterisation and the block come before the redraw of
the three first-style cells (Daxel design review, section 5). The findings of that review are listed in
table 7.

.. table:: Table 7. Findings of the review of the routed block and the order of work

   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+
   | No. | Title                    | Severity | Fix                                  | Covered by                           |
   +=====+==========================+==========+======================================+======================================+
   | 24  | SPEF net named after a   | high     | The SPEF reader keys each bench net  | not built; release:block:adders      |
   |     | port is not the net that |          | by the adder instance pins it        | (plan step 4)                        |
   |     | reaches the adder        |          | connects and fails on a pin in no    |                                      |
   |     |                          |          | net or in two, or on a net that      |                                      |
   |     |                          |          | reaches another adder or more than   |                                      |
   |     |                          |          | one port buffer.                     |                                      |
   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+
   | 25  | daxel_fa_1 still misses  | high     | Every cell that still misses the     | flip bench and rca8_energy in run    |
   |     | the flip row after the   |          | flip row or its wiring goal is       | `signoff run signoff/daxel.toml` on  |
   |     | reordered step 4         |          | redrawn or resized, and each change  | commit ee35ad4; doc/sizing.rst       |
   |     |                          |          | of widths is run on the flip bench   | section 7.4                          |
   |     |                          |          | and on rca8_energy at the four       |                                      |
   |     |                          |          | library corners before it is kept.   |                                      |
   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+
   | 26  | The techmap test passes  | medium   | The map covers $fa alone, and the    | not built;                           |
   |     | when the map maps        |          | test counts eight daxel_fa_1 chained | release:fault:daxel_map_cell_type    |
   |     | nothing                  |          | CO to CI with no XOR or majority     | (plan step 4)                        |
   |     |                          |          | gate left. A planted patch that      |                                      |
   |     |                          |          | misspells the cell type must fail    |                                      |
   |     |                          |          | it.                                  |                                      |
   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+
   | 27  | dont_touch on instances  | medium   | A hook before the floorplan sets     | not built; release:block:adders      |
   |     | does not keep the        |          | dont_touch on every leaf instance    | (plan step 4)                        |
   |     | resizer out of an adder  |          | and internal net of each adder by    |                                      |
   |     |                          |          | flattened name and checks the        |                                      |
   |     |                          |          | counts, and a test compares each     |                                      |
   |     |                          |          | routed adder with its source.        |                                      |
   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+
   | 28  | The CI budget cannot     | medium   | Each bench is timed on two cores     | .ci/run prints each step's time; the |
   |     | hold the study run       |          | before it lands. The levers are the  | study run is not built               |
   |     |                          |          | energy decks' time step, second      | (release:bench:study)                |
   |     |                          |          | methods that reuse the sign-off run  |                                      |
   |     |                          |          | folder, and then the Liberty grid.   |                                      |
   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+
   | 29  | The router cannot reach  | high     | Every pin offers a Via1 landing with | expected failure of the pin-bar test |
   |     | the cells' pins          |          | its enclosure on at least two Metal2 | in tests/test_generator.py; sign-off |
   |     |                          |          | tracks of the platform, and a net's  | routed once the block exists (plan   |
   |     |                          |          | own Metal2 belongs to its pin.       | step 4)                              |
   +-----+--------------------------+----------+--------------------------------------+--------------------------------------+

Finding 25 is met for daxel_fa_1. With its A and B inverters at 0.62/0.90 and 0.72/0.90 um and its wiring at
10.96 fF it settles in 384.4, 306.0 and 337.0 ps (worst of 30 samples at slow_1p08V_m40C, sf_1p08V_m40C and
fs_1p08V_m40C), and the energy ratio of rca8_fa stays at 0.868 to 0.891. Both rows were run together for each
change of widths, as the finding asks. The flip row itself stays open for daxel_fa_2, daxel_ha_1 and daxel_maj3_1.
