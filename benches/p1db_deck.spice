* ==========================================================================
* p1db_deck.spice  stepped single tone from the settled bias
* ==========================================================================
* The sinks' sources sit at vss, so the output nodes are their Vds. The
* deck that includes this file sets the gain and power modes, low and lp,
* the first step, p_start, and the number of steps, n_steps.

.param en_start={vdd} t_en=0 code=2
.param f0=900meg t0=5n n_lead=3 n_per=12
.param p_step=2
.include stepped_tone.spice

.control
set num_threads=1
save sig inp inn outp outn xdut.dp xdut.dn xdut.xcore.x1p xdut.xcore.x1n vdd#branch
run
let vsrc = v(sig)
let vout = v(outp) - v(outn)
let vpin = v(inp) - v(inn)
let vds3p = v(xdut.dp) - v(xdut.xcore.x1p)
let vds3n = v(xdut.dn) - v(xdut.xcore.x1n)
let vsinkp = v(outp)
let vsinkn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt vsrc vout vpin vds3p vds3n vsinkp vsinkn
.endc
