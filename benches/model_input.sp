* ==========================================================================
* model_input.sp  block 1: input network, core and bias, drains at vdd
* ==========================================================================
* Drains are held at vdd by 0 V sources, so their currents are the core's
* short-circuit output. The stepped tone follows p1db.sp, with fewer and
* smaller steps set by the deck (f0, t0, n_per, n_steps, p_start,
* p_start_lp, p_step), and starts from the operating point. It runs in high gain only, because
* the pair is the same in both modes. Low gain then gives the shares of the
* pair's current that reach the drains, through alterparam and reset, and
* low power repeats the high-gain runs from p_start_lp in its own bias.

.param code=2 low=0 lp=0
.param t_step={n_per/f0}
.param t_end={t0 + n_steps*t_step}

* supply, bench current, enable, gain and power modes and trims
Vdd    vdd    0      {vdd}
Ib     0      ibias  dc 100u
Ren    vdd    en     1k
Vlg    lg_s   0      {vdd*low}
Rlg    lg_s   low_gain  1k
Vlp    lp_s   0      {vdd*lp}
Rlp    lp_s   low_power 1k
Vtr1   tr1_s  0      {vdd*floor(code/2)}
Rtr1   tr1_s  trim1  1k
Vtr0   tr0_s  0      {vdd*(code-2*floor(code/2))}
Rtr0   tr0_s  trim0  1k

* blocks
Xin    inp inn gp gn sp sn rg 0                      lna_input
Xcore  gp gn sp sn dp dn vcas steer rg rd vdd 0     lna_core
Xbias  ibias en low_gain low_power trim1 trim0 rg rd vcas steer vbn vdd 0  lna_bias

* drains held at vdd
Vdp    vdd    dp     0
Vdn    vdd    dn     0

.include source.spice
Vsig   sig    tone   dc 0 ac 1
Vcm    cm     0      dc 0 ac 0
Btone  tone   0      v = (time >= t0) * sqrt(800*pow(10, (((lp > 0.5) ? p_start_lp : p_start) + p_step*floor((time - t0)/t_step))/10 - 3)) * sin(2*pi*f0*(time - t0))

.option method=gear reltol=1e-4
.tran 10p {t_end} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point window, as the core bench's
op
let idp_ma = 1000*i(vdp)
let idn_ma = 1000*i(vdn)
print idp_ma idn_ma
if (idp_ma < 2) | (idp_ma > 6) | (idn_ma < 2) | (idn_ma > 6)
  echo "drain currents outside their window: no block result"
  quit
end

* differential drive
ac lin 1 900meg 900meg
let vpin = v(inp) - v(inn)
let ipin = ((v(inp_s) - v(inp)) - (v(inn_s) - v(inn))) / 100
let idrain = (i(vdp) - i(vdn)) / 2
wrdata input_dm.txt vpin ipin idrain

* common-mode drive
alter vsig ac=0
alter vcm ac=1
ac lin 1 900meg 900meg
let vpin_cm = (v(inp) + v(inn)) / 2
let idrain_cm = (i(vdp) + i(vdn)) / 2
wrdata input_cm.txt vpin_cm idrain_cm

* stepped tone, the ac drives quiet
alter vcm ac=0
run
let vsrc = v(sig)
let vpin = v(inp) - v(inn)
let idrain = (i(vdp) - i(vdn)) / 2
wrdata input_tone.txt vsrc vpin idrain

* low gain, with steer raised
alterparam low=1
reset
op
let idp_ma = 1000*i(vdp)
let idn_ma = 1000*i(vdn)
let steer_low = v(steer)
print idp_ma idn_ma steer_low
if (idp_ma < 0.2) | (idp_ma > 3) | (idn_ma < 0.2) | (idn_ma > 3) | (steer_low < vdd - 0.05)
  echo "drain currents outside their low-gain window: no block result"
  quit
end

alter vsig ac=1
alter vcm ac=0
ac lin 1 900meg 900meg
let vpin = v(inp) - v(inn)
let idrain = (i(vdp) - i(vdn)) / 2
wrdata input_dm_low.txt vpin idrain

alter vsig ac=0
alter vcm ac=1
ac lin 1 900meg 900meg
let vpin_cm = (v(inp) + v(inn)) / 2
let idrain_cm = (i(vdp) + i(vdn)) / 2
wrdata input_cm_low.txt vpin_cm idrain_cm

* low power, high gain
alterparam low=0
alterparam lp=1
reset
op
let idp_ma = 1000*i(vdp)
let idn_ma = 1000*i(vdn)
let steer_lp = v(steer)
print idp_ma idn_ma steer_lp
if (idp_ma < 0.8) | (idp_ma > 3) | (idn_ma < 0.8) | (idn_ma > 3) | (steer_lp > 0.05)
  echo "drain currents outside their low-power window: no block result"
  quit
end

alter vsig ac=1
alter vcm ac=0
ac lin 1 900meg 900meg
let vpin = v(inp) - v(inn)
let ipin = ((v(inp_s) - v(inp)) - (v(inn_s) - v(inn))) / 100
let idrain = (i(vdp) - i(vdn)) / 2
wrdata input_dm_lp.txt vpin ipin idrain

alter vsig ac=0
alter vcm ac=1
ac lin 1 900meg 900meg
let vpin_cm = (v(inp) + v(inn)) / 2
let idrain_cm = (i(vdp) + i(vdn)) / 2
wrdata input_cm_lp.txt vpin_cm idrain_cm

alter vcm ac=0
run
let vsrc = v(sig)
let vpin = v(inp) - v(inn)
let idrain = (i(vdp) - i(vdn)) / 2
wrdata input_tone_lp.txt vsrc vpin idrain
.endc
.end
