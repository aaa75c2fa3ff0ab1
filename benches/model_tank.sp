* ==========================================================================
* model_tank.sp  block 2: tank loaded by the followers and the idle core
* ==========================================================================
* The core is biased as in the amplifier, with its gates at AC ground
* through 1 F, so its drain capacitance and output conductance are part of
* the impedance seen at dp and dn. The input pins rest on the source's 50
* ohm halves.

.param code=2

* supply, bench current, enable, high gain and trims
Vdd    vdd    0      {vdd}
Ib     0      ibias  dc 100u
Ren    vdd    en     1k
Rlg    0      low_gain  1k
Vtr1   tr1_s  0      {vdd*floor(code/2)}
Rtr1   tr1_s  trim1  1k
Vtr0   tr0_s  0      {vdd*(code-2*floor(code/2))}
Rtr0   tr0_s  trim0  1k

* blocks
Xin    inp inn gp gn sp sn rg 0                      lna_input
Xcore  gp gn sp sn dp dn vcas steer rg rd vdd 0     lna_core
Xtank  dp dn vdd 0                                   lna_tank
Xbuf   dp dn outp outn vbn en vdd 0                  lna_buffer
Xbias  ibias en low_gain trim1 trim0 rg rd vcas steer vbn vdd 0  lna_bias
.include load.spice

* gates at AC ground, input pins at rest
Cgp    gp     0      1
Cgn    gn     0      1
Rinp   inp    0      50
Rinn   inn    0      50

* test currents into dp and dn
Idm    dn     dp     dc 0 ac 1
Icp    0      dp     dc 0 ac 0
Icn    0      dn     dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point window, as the ac bench's supply current
op
let idd_op = -i(vdd)
let vdrain = (v(dp) + v(dn)) / 2
print idd_op vdrain
if (idd_op < 6m) | (idd_op > 14m) | (vdrain < vdd - 0.1) | (vdrain > vdd)
  echo "bias outside its window: no block result"
  quit
end
wrdata tank_op.txt vdrain

* differential impedance around the band
ac lin 81 800meg 1g
let zdm = v(dp) - v(dn)
wrdata tank_dm.txt zdm

* common-mode impedance, 1 A into each drain
alter idm ac=0
alter icp ac=1
alter icn ac=1
ac lin 1 900meg 900meg
let zcm = (v(dp) + v(dn)) / 2
wrdata tank_cm.txt zcm
.endc
.end
