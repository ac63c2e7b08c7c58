=========================
rca8_energy testbench
=========================

The rca8_energy testbench measures the energy of one addition in four 8-bit ripple-carry adders of
benches/rca8.inc: rca8_fa (daxel_fa_1 in bits 0 to 6, daxel_fa_2 in bit 7), rca8_hx (daxel_ha_1,
daxel_xorxnor2_1 and daxel_maj3_1), and the two kit references kit_rca8_abc and kit_rca8_mux. All
four adders run in one ngspice transient per corner, on the extracted netlists that sign-off
supplies for every Daxel and kit cell. The cells of each adder abut with no wiring between them.
The deck is benches/rca8_energy.sp and its post script benches/rca8_energy.py.

------------
1. Testbench
------------

Every adder has its own bank of 17 sg13g2_buf_1 drivers, fed from the ideal sources of
benches/rca8_stimulus.inc, and each of its nine outputs drives the input of one sg13g2_inv_1 whose
output is left open. A fifth driver bank drives nothing. It gives the drivers' own charge, which is
the same for all four adders because they share the stimulus. The supplies are listed in table 1.

.. table:: Table 1. Supplies

   +---------------------------------+----------------------------------------+------------+
   | Supply                          | Feeds                                  | Integrated |
   +=================================+========================================+============+
   | add_fa, add_hx, add_abc,        | the adder                              | yes        |
   | add_mux                         |                                        |            |
   +---------------------------------+----------------------------------------+------------+
   | drv_fa, drv_hx, drv_abc,        | the adder's driver bank                | yes        |
   | drv_mux                         |                                        |            |
   +---------------------------------+----------------------------------------+------------+
   | drv_none                        | the driver bank with open outputs      | yes        |
   +---------------------------------+----------------------------------------+------------+
   | load                            | the 36 load inverters                  | no         |
   +---------------------------------+----------------------------------------+------------+

Each integrated supply is fed through a 0 V source, whose current an F element copies into a
1 pF capacitor held at 0 V by .ic for the operating point. The capacitor's voltage in volts is then
the charge drawn in pC. The charge is integrated inside the simulation because `meas integ` over
the saved points misses narrow current peaks.

The inputs change every 4 ns from 4 ns on, through the 40 additions of tests/cases/rca8_vectors.txt
(32 drawn with seed 1 and 8 that ripple a carry through every bit), with edges of 50 ps. Each
charge is read from 3.9 ns to 163.9 ns, which is exactly 40 vector periods. A period begins 0.1 ns
before its vector, so the last addition settles inside the window. The transient runs to 164 ns
with Gear integration and a maximum step of 40 ps (section 4).

----------------------
2. Energy per addition
----------------------

The energy of one addition in an adder is::

   E = (Q_adder + Q_drivers - Q_drv_none) x VDD / 40

where Q_adder is the charge of the adder's supply, Q_drivers that of its driver bank and Q_drv_none
that of the empty bank. The drivers' extra charge is counted because the pass stages of some study
cells draw their current through the inputs. The post script prints the figures of table 2.

.. table:: Table 2. Figures

   +------------------------+---------------------------------------------------------------+
   | Figure                 | Meaning                                                       |
   +========================+===============================================================+
   | energy_fj_rca8_fa      | E of rca8_fa (fJ)                                             |
   +------------------------+---------------------------------------------------------------+
   | energy_fj_rca8_hx      | E of rca8_hx (fJ)                                             |
   +------------------------+---------------------------------------------------------------+
   | energy_fj_kit_rca8_abc | E of kit_rca8_abc (fJ)                                        |
   +------------------------+---------------------------------------------------------------+
   | energy_fj_kit_rca8_mux | E of kit_rca8_mux (fJ)                                        |
   +------------------------+---------------------------------------------------------------+
   | energy_ratio           | rca8_fa over the lower kit figure, judged by the energy row   |
   |                        | (at most 1.0 at the four library corners)                     |
   +------------------------+---------------------------------------------------------------+
   | energy_ratio_hx        | rca8_hx over the lower kit figure                             |
   +------------------------+---------------------------------------------------------------+

A last line, `lower kit adder: NAME`, names the kit adder that sets both ratios. The post script
only reports the ratios, and sign-off judges them. It prints no figure, and exits with a message,
when any of the checks below fails:

- run.log is missing, holds an error line, 'timestep too small' or an aborted run, or lacks a
  charge, or a charge is not a finite number.
- A subcircuit in the run's cells.spice is not headed "NAME, extracted by Magic".
- The vector file is missing, garbled or does not hold 40 vectors.
- 0.1 ns before the next vector, an input differs from the vector file, or an output (s0 to s7,
  co) is not within 10% of VDD of the rail that a + b + ci gives (a + b for rca8_hx, whose bit 0
  is a half adder).
- An energy is not positive.

----------
3. Results
----------

The figures of table 3 are those of the first layouts of daxel_fa_1 and daxel_xorxnor2_1 (commit 37712b5).
The redrawn compact layouts give 0.868 to 0.891 for rca8_fa over kit_rca8_abc (doc/datasheet.rst section 4), and the
test of section 5 runs on whatever layouts the preceding sign-off run extracted. The figures of table 3
were made on that change's tree of 2026-12-20 by the command below, with
OMP_NUM_THREADS=1, on a machine shared with other jobs. The run time is the wall time of one
ngspice run, from the run folder's time stamps (the four runs ran one after another)::

   taskset -c 0-5 signoff sim signoff/daxel.toml rca8_energy -j 1 \
       --out build/energy/corners

.. table:: Table 3. Energy per addition (fJ) and ratios against kit_rca8_abc

   +-----------------+---------+---------+--------------+--------------+--------------+-----------------+----------+
   | Corner          | rca8_fa | rca8_hx | kit_rca8_abc | kit_rca8_mux | energy_ratio | energy_ratio_hx | Run (s)  |
   +=================+=========+=========+==============+==============+==============+=================+==========+
   | typ_1p20V_25C   | 273.962 | 462.771 | 234.806      | 255.280      | 1.16676      | 1.97086         | 340      |
   +-----------------+---------+---------+--------------+--------------+--------------+-----------------+----------+
   | slow_1p08V_125C | 220.960 | 372.695 | 187.510      | 203.977      | 1.17839      | 1.98760         | 323      |
   +-----------------+---------+---------+--------------+--------------+--------------+-----------------+----------+
   | slow_1p08V_m40C | 216.638 | 362.616 | 182.398      | 198.488      | 1.18772      | 1.98805         | 369      |
   +-----------------+---------+---------+--------------+--------------+--------------+-----------------+----------+
   | fast_1p32V_m40C | 334.768 | 569.543 | 291.311      | 316.544      | 1.14918      | 1.95510         | 320      |
   +-----------------+---------+---------+--------------+--------------+--------------+-----------------+----------+

kit_rca8_abc is the lower kit adder at every corner. rca8_fa draws 15 to 19% more than it, so the
energy row is missed at all four corners with the present layouts. This agrees with the review of
the first five layouts, which expected about 269 fJ against 231 fJ at the typical corner. Every
sum of every adder was correct in all four runs.

--------------
4. Convergence
--------------

The maximum step was chosen by one run at typ_1p20V_25C with the step at 40 ps and at 20 ps, made
by the command below. Table 4 gives both. Halving the step moves no energy by more than 0.2%,
against a limit of 2%::

   taskset -c 0-5 signoff sim signoff/daxel.toml rca8_energy --corner typ_1p20V_25C \
       --at max_step=40p,20p -j 2 --out build/energy/convergence

.. table:: Table 4. Energy per addition (fJ) at two maximum steps, typ_1p20V_25C

   +--------------+---------+---------+--------+
   | Figure       | 40 ps   | 20 ps   | Change |
   +==============+=========+=========+========+
   | rca8_fa      | 273.962 | 273.908 | -0.02% |
   +--------------+---------+---------+--------+
   | rca8_hx      | 462.771 | 463.023 | +0.05% |
   +--------------+---------+---------+--------+
   | kit_rca8_abc | 234.806 | 235.233 | +0.18% |
   +--------------+---------+---------+--------+
   | kit_rca8_mux | 255.280 | 255.008 | -0.11% |
   +--------------+---------+---------+--------+
   | energy_ratio | 1.16676 | 1.16441 | -0.20% |
   +--------------+---------+---------+--------+

The runs took 326 s at 40 ps and 541 s at 20 ps, side by side. With the trapezoidal rule, the
20 ps run stopped with 'timestep too small' at 131.975 ns, the start of an input edge. It stopped
there also without the integrators and without the empty driver bank, so the deck uses Gear
integration. The trapezoidal runs at 40 ps gave energies within 0.4% of table 3 at all four
corners.

----------------
5. Second method
----------------

5.1 Net crossings
~~~~~~~~~~~~~~~~~

The energy of rca8_fa at typ_1p20V_25C is checked by a hand sum over the waveforms of the same
deck (design review finding 10). The test takes the typical-corner run folder of the last sign-off
run (make check signs off before pytest), runs its run.sp once more with every net of the adder
saved, checks that the rerun gives the bench's energy again, and counts the rising crossings
of VDD/2 of each net inside the window. Each crossing is charged C x VDD squared, where C is the
net's extracted Cw capacitors in cells.spice plus the capacitance of the device terminals on it.
The outputs carry the Cw and gates of their load inverters. The 17 input nets at the adder's pins
give the drivers' pin charge. The sum over 40 additions must lie between 0.9 and 1.6 times
energy_fj_rca8_fa.

The device capacitance was taken from one ngspice run of a 1 um wide device at L = 0.13 um,
as the charge drawn while its terminal ramps from 0 to 1.2 V, over that swing. A gate was ramped
with its source, drain and bulk on the rail of its type. A drain was ramped with the device off,
at the mean diffusion area (0.39 um2 a um of width) and perimeter (3.33 um for nMOS, 2.67 um for
pMOS, a um of width) of the rca8_fa devices. Table 5 gives the result.

.. table:: Table 5. Device capacitance at typ_1p20V_25C (fF a um of width)

   +--------------+-------+-----------------+
   | Device       | Gate  | Drain or source |
   +==============+=======+=================+
   | sg13_lv_nmos | 1.686 | 0.969           |
   +--------------+-------+-----------------+
   | sg13_lv_pmos | 1.427 | 0.784           |
   +--------------+-------+-----------------+

The hand sum of table 6 covers 89 nets with 602.1 fF in all and 1110 rising crossings. It comes
to 0.912 of the bench's figure, inside the band but near its lower edge. The hand sum leaves out
the short-circuit current of the inverters and the current through the transmission gates and
holders while they switch, which no capacitance carries. That this accounts for the rest was not
measured.

.. table:: Table 6. Hand sum of rca8_fa at typ_1p20V_25C

   +-----------------------------------+-------------+
   | Part                              | Energy (fJ) |
   +===================================+=============+
   | internal nets, carries, outputs   | 218.4       |
   +-----------------------------------+-------------+
   | drivers' pin charge (17 inputs)   | 31.5        |
   +-----------------------------------+-------------+
   | hand sum                          | 249.9       |
   +-----------------------------------+-------------+
   | energy_fj_rca8_fa                 | 274.0       |
   +-----------------------------------+-------------+
   | hand sum over bench               | 0.912       |
   +-----------------------------------+-------------+

5.2 Ideal load
~~~~~~~~~~~~~~

The integrator is checked on a known load (design review finding 11). Two extracted sg13g2_inv_1
on supplies of their own share one falling input edge, with the integrator of the bench on each
supply. One output carries 10 fF and the other is open. The difference of the two charges, times
VDD, was 14.681 fJ against C x VDD squared of 14.400 fJ at typ_1p20V_25C, which is 2.0% high
against a limit of 5%.

Both checks are tests in tests/test_rca8_energy.py, and each fails when signoff or ngspice is
missing. The crossing test also fails when no sign-off run folder is there. It runs the bench deck
once and takes about 6 minutes. The figures of tables 5 and 6 are from its first form, which ran
the bench through `signoff sim` as well, on the same deck and netlists.
