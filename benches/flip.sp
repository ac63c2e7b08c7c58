* flip bench of the Daxel cells
* ------------------------------------------------------------------------------
* flip.sp : settle time of the core, on the swing stimulus
* ------------------------------------------------------------------------------

* The flip bench runs the swing deck unchanged, so both see the same cells,
* loads and transitions. benches/flip.py reads the waves.
.include swing.sp

.end
