* ==========================================================================
* model_tank.sp  block 2: tank loaded by the followers and the idle core
* ==========================================================================
* The core is biased as in the amplifier, with its gates at AC ground
* through 1 F, so its drain capacitance and output conductance are part of
* the impedance seen at dp and dn. The input pins rest on the source's 50
* ohm halves. High gain, low gain and low power in high gain run in turn,
* the later two through alterparam and reset, each writing its files with
* its own suffix.
*
* The stepped differential current that follows the impedance runs is set
* in dB of the tank amplitude it would make on the linear impedance at f0,
* so that every corner and gain mode steps through the same swing. Its small-
* signal reference is the ac run, so there is no small step, and it starts
* n_lead periods before t0 at the first step's level, so that the first
* step does not start from rest. The deck sets f0, t0, n_lead, n_per,
* n_steps, l_start, l_step and low power's own n_steps_lp and l_start_lp
* before including this file.

.param code=2 low=0 lp=0
.param t_step={n_per/f0}
.param t_end={t0 + n_steps*t_step}
* Each mode's tone runs one time step past its last step, because $&
* passes the end time with six digits, which can fall short of it.
.csparam t_tone={t0 + n_steps*t_step + 20p}
.csparam t_tone_lp={t0 + n_steps_lp*t_step + 20p}
.param t_begin={t0 - n_lead/f0}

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
Xtank  dp dn vdd 0                                   lna_tank
Xbuf   dp dn outp outn vbn en vdd 0                  lna_buffer
Xbias  ibias en low_gain low_power trim1 trim0 rg rd vcas steer vbn vdd 0  lna_bias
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

* Stepped differential current, v(drive) amperes, scaled by v(per_volt)
* (A per volt of linear tank amplitude), which the control block sets from
* the impedance at f0. Zero until then, so the ac runs see no drive.
Vper   per_volt  0   dc 0
Bdrive drive  0      v = v(per_volt) * (time >= t_begin) * pow(10, (((lp > 0.5) ? l_start_lp : l_start) + l_step*max(0, floor((time - t0)/t_step)))/20) * sin(2*pi*f0*(time - t0))
Gdrive dn     dp     drive  0  1

* Trapezoidal integration, because gear's numerical damping at 20 ps steps
* read the low steps' compression 0.04 dB high (0.070 dB at -10 dBV in
* high gain at tt, against 0.027 dB at 10 ps), which is most of what sets
* gt3. Trapezoidal at 20 ps gave 0.023 dB in the time of gear's.
.option method=trap reltol=1e-4
.tran 10p {t_end} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach run 0 1 2
  set mode = high
  set idd_min = 6m
  set idd_max = 14m
  let tone_end = t_tone
  if $run = 1
    set mode = low
    alterparam low=1
    reset
  end
  if $run = 2
    set mode = lp
    set idd_min = 2.5m
    set idd_max = 7m
    let tone_end = t_tone_lp
    alterparam low=0
    alterparam lp=1
    reset
  end

  * operating point window, as the ac bench's supply current
  op
  let idd_op = -i(vdd)
  let vdrain = (v(dp) + v(dn)) / 2
  print idd_op vdrain
  if (idd_op < $idd_min) | (idd_op > $idd_max) | (vdrain < vdd - 0.1) | (vdrain > vdd)
    echo "bias outside its window in mode $mode: no block result"
    quit
  end
  set file = tank_op_$mode
  wrdata $file vdrain

  * differential impedance around the band
  ac lin 81 800meg 1g
  let zdm = v(dp) - v(dn)
  let zdm_mag = mag(zdm)
  let vout = v(outp) - v(outn)
  set file = tank_dm_$mode
  wrdata $file zdm vout
  let z_f0 = 0
  meas ac z_f0 find zdm_mag at=900meg
  if (z_f0 <= 0) | (z_f0 > 1e29)
    echo "no impedance at 900 MHz in mode $mode: no block result"
    quit
  end
  let per_volt = 1 / z_f0
  set per_volt = $&per_volt

  * common-mode impedance, 1 A into each drain
  alter idm ac=0
  alter icp ac=1
  alter icn ac=1
  ac lin 1 900meg 900meg
  let zcm = (v(dp) + v(dn)) / 2
  set file = tank_cm_$mode
  wrdata $file zcm
  alter idm ac=1
  alter icp ac=0
  alter icn ac=0

  * stepped current
  alter vper dc = $per_volt
  save drive dp dn outp outn vdd#branch
  tran 10p $&tone_end 0 20p
  let idrive = v(drive)
  let vtank = v(dp) - v(dn)
  let vout = v(outp) - v(outn)
  set file = tank_tone_$mode
  wrdata $file idrive vtank vout
  alter vper dc = 0
end
.endc
.end
