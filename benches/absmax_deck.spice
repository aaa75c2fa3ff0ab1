* ==========================================================================
* absmax_deck.spice  every core and buffer net under a stepped tone
* ==========================================================================
* The deck that includes this file sets low, lp, en_start, t_en, p_start and
* n_steps. The nets of ribtune are written under their own names and the
* blocks' inner nets under their full paths, as rf/absmax.py expects.

.param code=2 f0=900meg t0=5n n_lead=0 n_per=20 p_step=2
.include stepped_tone.spice

.control
set num_threads=1

* top nets, then inner nets of lna_core and lna_buffer
save sig vdd en outp outn
save xdut.gp xdut.gn xdut.sp xdut.sn xdut.dp xdut.dn xdut.rg xdut.rd
save xdut.vcas xdut.steer xdut.vbn
save xdut.xcore.x1p xdut.xcore.x1n xdut.xcore.r1 xdut.xbuf.vdf xdut.xbuf.enb
run

let vsrc  = v(sig)
let gp    = v(xdut.gp)
let gn    = v(xdut.gn)
let sp    = v(xdut.sp)
let sn    = v(xdut.sn)
let dp    = v(xdut.dp)
let dn    = v(xdut.dn)
let rg    = v(xdut.rg)
let rd    = v(xdut.rd)
let vcas  = v(xdut.vcas)
let steer = v(xdut.steer)
let vbn   = v(xdut.vbn)

set wr_singlescale
set wr_vecnames
wrdata absmax.txt vsrc vdd en outp outn gp gn sp sn dp dn rg rd vcas steer vbn xdut.xcore.x1p xdut.xcore.x1n xdut.xcore.r1 xdut.xbuf.vdf xdut.xbuf.enb
.endc
