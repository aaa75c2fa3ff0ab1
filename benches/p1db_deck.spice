* ==========================================================================
* p1db.sp  stepped single tone from the settled bias
* ==========================================================================
* Available power from -30 dBm in 2 dB steps of 20 periods each. The tone
* starts at a zero crossing and every step ends on one, so the amplitude
* steps never jump the source voltage. The sinks' sources sit at vss, so
* the output nodes are their Vds.

.param en_start={vdd} t_en=0 code=2
.param f0=900meg t0=5n n_per=20 n_steps=13
.param p_start=-30 p_step=2
.param t_step={n_per/f0}
.param t_end={t0 + n_steps*t_step}
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

* 100 ohm available power P gives a source amplitude of sqrt(8 R P)
Bsig   sig    0      v = (time >= t0) * sqrt(800*pow(10, (p_start + p_step*floor((time - t0)/t_step))/10 - 3)) * sin(2*pi*f0*(time - t0))
Vcm    cm     0      dc 0

.option method=gear reltol=1e-4
.tran 10p {t_end} 0 20p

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
.end
