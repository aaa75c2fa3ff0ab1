* ==========================================================================
* model_buffer.sp  block 3: followers into the mixer load
* ==========================================================================
* The deck sets v_drain and v_drain_lp, the drains' operating points from
* block 2 in full and low power, before including this file. Low power
* runs second, through alterparam and reset.

.param code=2 lp=0

* supply, bench current, enable, high gain, power mode and trims
Vdd    vdd    0      {vdd}
Ib     0      ibias  dc 100u
Ren    vdd    en     1k
Rlg    0      low_gain  1k
Vlp    lp_s   0      {vdd*lp}
Rlp    lp_s   low_power 1k
Vtr1   tr1_s  0      {vdd*floor(code/2)}
Rtr1   tr1_s  trim1  1k
Vtr0   tr0_s  0      {vdd*(code-2*floor(code/2))}
Rtr0   tr0_s  trim0  1k

* blocks
Xbuf   dp dn outp outn vbn en vdd 0                  lna_buffer
Xbias  ibias en low_gain low_power trim1 trim0 rg rd vcas steer vbn vdd 0  lna_bias
.include load.spice

* drains driven at their operating point
Vdp    dp     0      dc {v_drain + lp*(v_drain_lp - v_drain)} ac 0.5
Vdn    dn     0      dc {v_drain + lp*(v_drain_lp - v_drain)} ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach run 0 1
  set op_file = buffer_op.txt
  set ac_file = buffer_ac.txt
  if $run = 1
    set op_file = buffer_op_lp.txt
    set ac_file = buffer_ac_lp.txt
    alterparam lp=1
    reset
  end

  * operating point window
  op
  let vout_cm = (v(outp) + v(outn)) / 2
  print vout_cm
  if (vout_cm < 0.3) | (vout_cm > 1.0)
    echo "outputs outside their window: no block result"
    quit
  end
  wrdata $op_file vout_cm

  * follower gain
  ac lin 1 900meg 900meg
  let vdrain = v(dp) - v(dn)
  let vout = v(outp) - v(outn)
  wrdata $ac_file vdrain vout
end
.endc
.end
