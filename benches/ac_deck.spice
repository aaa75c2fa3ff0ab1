* ==========================================================================
* ac_deck.spice  gain, rejection, balance and supply ripple in both gain modes
* ==========================================================================
* A failed meas leaves its vector as it was, so each result starts at an
* unreachable 1e30 and no figure is printed unless every one was replaced.
* High gain runs first, then alterparam and reset bring up low gain. The
* deck that includes this file sets the power mode, lp.

.param en_start={vdd} t_en=0 code=2 low=0
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0 ac 0
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      {vdd*lp}

.control
set num_threads=1

* bias window
op
.include window.spice

* differential drive
save outp outn inp inn vdd
ac lin 151 0.5g 2g
let vin = v(inp) - v(inn)
let gdb = db((v(outp) - v(outn)) / vin)
let dm_min = 1e30
meas ac dm_min min gdb from=880meg to=920meg
.include gain.spice
let imb = db(v(outp) / v(outn))
let dm_imb = 1e30
meas ac dm_imb find imb at=900meg
let dph = 180/pi*cph(v(outp) / v(outn))
let dm_phase = 1e30
meas ac dm_phase find dph at=900meg

* common-mode drive through the same resistors
alter vsig ac=0
alter vcm ac=1
ac lin 151 0.5g 2g
let vcm_in = (v(inp) + v(inn)) / 2
let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
let cdm = db((v(outp) - v(outn)) / vcm_in)
let cm_cm = 1e30
meas ac cm_cm find ccm at=900meg
let cm_dm = 1e30
meas ac cm_dm find cdm at=900meg

* supply ripple, both inputs quiet
alter vcm ac=0
alter vdd ac=1
ac lin 151 0.5g 2g
let sdm = db((v(outp) - v(outn)) / v(vdd))
let scm = db(((v(outp) + v(outn)) / 2) / v(vdd))
let sup_dm = 1e30
meas ac sup_dm find sdm at=900meg
let sup_cm = 1e30
meas ac sup_cm find scm at=900meg

* low gain, with its own bias window
alterparam low = 1
reset
op
let idd_low = -i(vdd)
let vcas_low = v(xdut.vcas)
let steer_low = v(xdut.steer)
print idd_low vcas_low steer_low
if (idd_low < $idd_min) | (idd_low > $idd_max) | (vcas_low < vdd - 0.05) | (vcas_low > vdd + 0.01) | (steer_low < vdd - 0.05)
  set bias_ok = 0
end

* low gain, differential drive
save outp outn inp inn
ac lin 151 0.5g 2g
let vin = v(inp) - v(inn)
let gdb = db((v(outp) - v(outn)) / vin)
let low_min = 1e30
meas ac low_min min gdb from=880meg to=920meg
.include gain.spice

* low gain, common-mode drive
alter vsig ac=0
alter vcm ac=1
ac lin 151 0.5g 2g
let vcm_in = (v(inp) + v(inn)) / 2
let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
let cdm = db((v(outp) - v(outn)) / vcm_in)
let cm_cm = 1e30
meas ac cm_cm find ccm at=900meg
let cm_dm = 1e30
meas ac cm_dm find cdm at=900meg

set meas_ok = 1
if (ac1.dm_min > 1e29) | (ac1.dm_900 > 1e29) | (ac1.dm_imb > 1e29) | (ac1.dm_phase > 1e29)
  set meas_ok = 0
end
if (ac2.cm_cm > 1e29) | (ac2.cm_dm > 1e29) | (ac3.sup_dm > 1e29) | (ac3.sup_cm > 1e29)
  set meas_ok = 0
end
if (ac4.low_min > 1e29) | (ac4.dm_900 > 1e29) | (ac5.cm_cm > 1e29) | (ac5.cm_dm > 1e29)
  set meas_ok = 0
end

if $bias_ok = 1
  if $meas_ok = 1
    let cm_worst = max(ac2.cm_cm, ac2.cm_dm)
    let cmrr = ac1.dm_900 - cm_worst
    let perr = abs(ac1.dm_phase) - 180
    let dm_min = ac1.dm_min
    let dm_imb = ac1.dm_imb
    let sup_dm = ac3.sup_dm
    let sup_cm = ac3.sup_cm
    let step = ac1.dm_900 - ac4.dm_900
    let cm_worst_low = max(ac5.cm_cm, ac5.cm_dm)
    let cmrr_low = ac4.dm_900 - cm_worst_low
    let low_min = ac4.low_min
    echo "gain_min_db = $&dm_min"
    echo "cmrr_db = $&cmrr"
    echo "gain_imbalance_db = $&dm_imb"
    echo "phase_error_deg = $&perr"
    echo "supply_dm_db = $&sup_dm"
    echo "supply_cm_db = $&sup_cm"
    echo "gain_step_db = $&step"
    echo "cmrr_low_db = $&cmrr_low"
    echo "gain_low_min_db = $&low_min"
  else
    echo "a measurement failed: no figure"
  end
else
  echo "bias outside its window: no figure"
end
.endc
