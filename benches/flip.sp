* flip bench of the Daxel cells
* ------------------------------------------------------------------------------
* flip.sp : core settle time, every state entered from every other
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
.include cells.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The walk of the swing bench, with states only as long as the core needs to
* settle. benches/flip.py gives a node that is still outside its band at the
* end of a state no settle time, and the row reads it as a miss.
*   0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7
*   3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0
* A state lasts 1 ns and an edge ramps over 50 ps. Each line is one pulse,
* from the start of its first state to the end of its last.
.param state = 1n
.param ramp  = 50p

vdd vdd 0 {vdd}
.save v(a) v(b) v(c)

va a 0 pwl(0 0
+ {7*state-ramp/2}    0     {7*state+ramp/2}    {vdd} {8*state-ramp/2}    {vdd} {8*state+ramp/2}    0
+ {9*state-ramp/2}    0     {9*state+ramp/2}    {vdd} {10*state-ramp/2}   {vdd} {10*state+ramp/2}   0
+ {11*state-ramp/2}   0     {11*state+ramp/2}   {vdd} {12*state-ramp/2}   {vdd} {12*state+ramp/2}   0
+ {13*state-ramp/2}   0     {13*state+ramp/2}   {vdd} {14*state-ramp/2}   {vdd} {14*state+ramp/2}   0
+ {19*state-ramp/2}   0     {19*state+ramp/2}   {vdd} {20*state-ramp/2}   {vdd} {20*state+ramp/2}   0
+ {21*state-ramp/2}   0     {21*state+ramp/2}   {vdd} {22*state-ramp/2}   {vdd} {22*state+ramp/2}   0
+ {23*state-ramp/2}   0     {23*state+ramp/2}   {vdd} {24*state-ramp/2}   {vdd} {24*state+ramp/2}   0
+ {25*state-ramp/2}   0     {25*state+ramp/2}   {vdd} {26*state-ramp/2}   {vdd} {26*state+ramp/2}   0
+ {29*state-ramp/2}   0     {29*state+ramp/2}   {vdd} {30*state-ramp/2}   {vdd} {30*state+ramp/2}   0
+ {31*state-ramp/2}   0     {31*state+ramp/2}   {vdd} {32*state-ramp/2}   {vdd} {32*state+ramp/2}   0
+ {33*state-ramp/2}   0     {33*state+ramp/2}   {vdd} {34*state-ramp/2}   {vdd} {34*state+ramp/2}   0
+ {35*state-ramp/2}   0     {35*state+ramp/2}   {vdd} {36*state-ramp/2}   {vdd} {36*state+ramp/2}   0
+ {37*state-ramp/2}   0     {37*state+ramp/2}   {vdd} {38*state-ramp/2}   {vdd} {38*state+ramp/2}   0
+ {39*state-ramp/2}   0     {39*state+ramp/2}   {vdd} {40*state-ramp/2}   {vdd} {40*state+ramp/2}   0
+ {41*state-ramp/2}   0     {41*state+ramp/2}   {vdd} {42*state-ramp/2}   {vdd} {42*state+ramp/2}   0
+ {43*state-ramp/2}   0     {43*state+ramp/2}   {vdd} {56*state-ramp/2}   {vdd} {56*state+ramp/2}   0
+ )

vb b 0 pwl(0 0
+ {3*state-ramp/2}    0     {3*state+ramp/2}    {vdd} {4*state-ramp/2}    {vdd} {4*state+ramp/2}    0
+ {5*state-ramp/2}    0     {5*state+ramp/2}    {vdd} {6*state-ramp/2}    {vdd} {6*state+ramp/2}    0
+ {11*state-ramp/2}   0     {11*state+ramp/2}   {vdd} {12*state-ramp/2}   {vdd} {12*state+ramp/2}   0
+ {13*state-ramp/2}   0     {13*state+ramp/2}   {vdd} {14*state-ramp/2}   {vdd} {14*state+ramp/2}   0
+ {15*state-ramp/2}   0     {15*state+ramp/2}   {vdd} {16*state-ramp/2}   {vdd} {16*state+ramp/2}   0
+ {17*state-ramp/2}   0     {17*state+ramp/2}   {vdd} {18*state-ramp/2}   {vdd} {18*state+ramp/2}   0
+ {23*state-ramp/2}   0     {23*state+ramp/2}   {vdd} {24*state-ramp/2}   {vdd} {24*state+ramp/2}   0
+ {25*state-ramp/2}   0     {25*state+ramp/2}   {vdd} {29*state-ramp/2}   {vdd} {29*state+ramp/2}   0
+ {30*state-ramp/2}   0     {30*state+ramp/2}   {vdd} {31*state-ramp/2}   {vdd} {31*state+ramp/2}   0
+ {32*state-ramp/2}   0     {32*state+ramp/2}   {vdd} {37*state-ramp/2}   {vdd} {37*state+ramp/2}   0
+ {38*state-ramp/2}   0     {38*state+ramp/2}   {vdd} {39*state-ramp/2}   {vdd} {39*state+ramp/2}   0
+ {40*state-ramp/2}   0     {40*state+ramp/2}   {vdd} {44*state-ramp/2}   {vdd} {44*state+ramp/2}   0
+ {47*state-ramp/2}   0     {47*state+ramp/2}   {vdd} {48*state-ramp/2}   {vdd} {48*state+ramp/2}   0
+ {49*state-ramp/2}   0     {49*state+ramp/2}   {vdd} {50*state-ramp/2}   {vdd} {50*state+ramp/2}   0
+ {51*state-ramp/2}   0     {51*state+ramp/2}   {vdd} {52*state-ramp/2}   {vdd} {52*state+ramp/2}   0
+ {53*state-ramp/2}   0     {53*state+ramp/2}   {vdd} {56*state-ramp/2}   {vdd} {56*state+ramp/2}   0
+ )

vc c 0 pwl(0 0
+ {1*state-ramp/2}    0     {1*state+ramp/2}    {vdd} {2*state-ramp/2}    {vdd} {2*state+ramp/2}    0
+ {5*state-ramp/2}    0     {5*state+ramp/2}    {vdd} {6*state-ramp/2}    {vdd} {6*state+ramp/2}    0
+ {9*state-ramp/2}    0     {9*state+ramp/2}    {vdd} {10*state-ramp/2}   {vdd} {10*state+ramp/2}   0
+ {13*state-ramp/2}   0     {13*state+ramp/2}   {vdd} {15*state-ramp/2}   {vdd} {15*state+ramp/2}   0
+ {16*state-ramp/2}   0     {16*state+ramp/2}   {vdd} {19*state-ramp/2}   {vdd} {19*state+ramp/2}   0
+ {20*state-ramp/2}   0     {20*state+ramp/2}   {vdd} {23*state-ramp/2}   {vdd} {23*state+ramp/2}   0
+ {24*state-ramp/2}   0     {24*state+ramp/2}   {vdd} {26*state-ramp/2}   {vdd} {26*state+ramp/2}   0
+ {27*state-ramp/2}   0     {27*state+ramp/2}   {vdd} {28*state-ramp/2}   {vdd} {28*state+ramp/2}   0
+ {31*state-ramp/2}   0     {31*state+ramp/2}   {vdd} {32*state-ramp/2}   {vdd} {32*state+ramp/2}   0
+ {35*state-ramp/2}   0     {35*state+ramp/2}   {vdd} {37*state-ramp/2}   {vdd} {37*state+ramp/2}   0
+ {38*state-ramp/2}   0     {38*state+ramp/2}   {vdd} {41*state-ramp/2}   {vdd} {41*state+ramp/2}   0
+ {42*state-ramp/2}   0     {42*state+ramp/2}   {vdd} {44*state-ramp/2}   {vdd} {44*state+ramp/2}   0
+ {45*state-ramp/2}   0     {45*state+ramp/2}   {vdd} {46*state-ramp/2}   {vdd} {46*state+ramp/2}   0
+ {49*state-ramp/2}   0     {49*state+ramp/2}   {vdd} {51*state-ramp/2}   {vdd} {51*state+ramp/2}   0
+ {52*state-ramp/2}   0     {52*state+ramp/2}   {vdd} {54*state-ramp/2}   {vdd} {54*state+ramp/2}   0
+ {55*state-ramp/2}   0     {55*state+ramp/2}   {vdd} {56*state-ramp/2}   {vdd} {56*state+ramp/2}   0
+ )

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step is the swing bench's 10 ps. The run ends a whole state after
* the last edge, so the return to state 0 is read too.
.tran 10p 57n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt all
.endc

.end
