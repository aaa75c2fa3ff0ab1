* ==========================================================================
* sparam_diff.sp  differential four-port for the sparam tests
* ==========================================================================
* Writes sparam_diff.txt with `ngspice -b sparam_diff.sp`. Ports 1 to 4 are inp,
* inn, outp and outn. The differential half-circuit has 100 ohm and 2 pF to
* ground at the input, 100 ohm at the output, 1 kohm from input to output
* and 0.1 S forward transconductance.

* --------------------------------------------------------------------------
* Network
* --------------------------------------------------------------------------
Rin    inp   inn    200
Cin    inp   inn    1p
Rout   outp  outn   200
Rfp    inp   outp   1k
Rfn    inn   outn   1k
Gp     0     outp   inp  inn  0.05
Gn     outn  0      inp  inn  0.05

* --------------------------------------------------------------------------
* Ports
* --------------------------------------------------------------------------
V1     inp   0      dc 0 ac 1 portnum 1 z0 50
V2     inn   0      dc 0 ac 1 portnum 2 z0 50
V3     outp  0      dc 0 ac 1 portnum 3 z0 50
V4     outn  0      dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
sp lin 21 800meg 1000meg
set wr_singlescale
set wr_vecnames
wrdata sparam_diff.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
