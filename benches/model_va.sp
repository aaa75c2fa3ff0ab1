* ==========================================================================
* model_va.sp  Verilog-A model through the ac bench's source and load
* ==========================================================================
* The deck defines the model card ribtune_fit and its output common mode
* vocm_fit, the stepped tone (f0, t0, n_per, n_steps, p_start, p_step) and
* the two tones (f_low, f_high, p_two each) before including this file. The
* pins that the model does not use are terminated in 10 kohm. Each tone
* source is enabled by its own 0 V or 1 V control node, so the ac drives,
* the two-tone run and the stepped tone share one netlist.

.param t_step={n_per/f0}
.param a_two={sqrt(800*pow(10, p_two/10 - 3))}

* supply and model
Vdd    vdd    0      {vdd}
Ndut   inp inn outp outn ibias en trim1 trim0 vdd 0  ribtune_fit
Ribias ibias  0      10k
Ren    en     0      10k
Rtrim1 trim1  0      10k
Rtrim0 trim0  0      10k
.include load.spice

* source: ac drive, two tones and the stepped tone in series
.include source.spice
Vsig   sig    two    dc 0 ac 1
Btwo   two    step   v = v(use_two) * a_two * (sin(2*pi*f_low*time) + sin(2*pi*f_high*time))
Bstep  step   0      v = v(use_step) * (time >= t0) * sqrt(800*pow(10, (p_start + p_step*floor((time - t0)/t_step))/10 - 3)) * sin(2*pi*f0*(time - t0))
Vtwo   use_two  0    dc 0
Vstep  use_step 0    dc 0
Vcm    cm     0      dc 0 ac 0

* reference for the operating point window
Vocm   ocm    0      {vocm_fit}

.tran 10p {t0 + n_steps*t_step} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point window
op
let voutp_op = v(outp)
let voutn_op = v(outn)
print voutp_op voutn_op
set op_ok = 0
if (abs(voutp_op - v(ocm)) < 1m) & (abs(voutn_op - v(ocm)) < 1m) & (voutp_op > 0.3) & (voutp_op < 1.0)
  set op_ok = 1
end

* differential gain
ac lin 151 0.5g 2g
.include gain.spice

* common-mode gain, the model being symmetric
alter vsig ac=0
alter vcm ac=1
ac lin 151 0.5g 2g
let vcm_in = (v(inp) + v(inn)) / 2
let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
let cm_cm = 1e30
meas ac cm_cm find ccm at=900meg

* noise against the differential source voltage
alter vcm ac=0
alter vsig ac=1
noise v(outp,outn) vsig lin 3 899meg 901meg
setplot previous
wrdata model_noise.txt inoise_spectrum

* two tones of p_two each, the last microsecond
alter vtwo dc=1
tran 10p 1.03u 0 10p
let vsrc = v(sig)
let vout = v(outp) - v(outn)
wrdata model_two_tone.txt vsrc vout

* stepped tone
alter vtwo dc=0
alter vstep dc=1
run
let vsrc = v(sig)
let vout = v(outp) - v(outn)
wrdata model_step.txt vsrc vout

if $op_ok = 1
  if (ac1.dm_900 < 1e29) & (ac2.cm_cm < 1e29)
    let gain = ac1.dm_900
    let cmrr = ac1.dm_900 - ac2.cm_cm
    echo "gain_db = $&gain"
    echo "cmrr_db = $&cmrr"
  else
    echo "a measurement failed: no figure"
  end
else
  echo "outputs off their common mode: no figure"
end
.endc
.end
