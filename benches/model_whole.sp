* ==========================================================================
* model_whole.sp  whole amplifier on transistors: gain, rejection, noise
* ==========================================================================
* The ac bench's fixture, source, bias windows, gain measure and rejection,
* in high gain and then in low gain. Default solver on purpose, because
* KLU breaks .noise. Each figure is kept as a string as soon as its meas
* has been checked, because later analyses add plots.

.param en_start={vdd} t_en=0 code=2 low=0
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0 ac 0
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set figures_ok = 1

* high gain, bias window
op
let idd_op = -i(vdd)
let vcas_op = v(xdut.vcas)
print idd_op vcas_op
if (idd_op < 6m) | (idd_op > 14m) | (vcas_op < vdd - 0.05) | (vcas_op > vdd + 0.01)
  set figures_ok = 0
  echo "bias outside its window in high gain"
end

* high gain, differential drive, and the pins' share of the source
ac lin 151 0.5g 2g
.include gain.spice
let vpin = v(inp) - v(inn)
let vsrc = v(sig)
wrdata whole_ac.txt vpin vsrc
let gain_source = db((v(outp) - v(outn)) / v(sig))
let source_900 = 1e30
meas ac source_900 find gain_source at=900meg
if (dm_900 > 1e29) | (source_900 > 1e29)
  set figures_ok = 0
  echo "gain measurement failed in high gain"
end
let gain_high = dm_900
set gain_high = $&gain_high
set source_high = $&source_900

* high gain, common-mode drive
alter vsig ac=0
alter vcm ac=1
ac lin 3 899meg 901meg
let vcm_in = (v(inp) + v(inn)) / 2
let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
let cdm = db((v(outp) - v(outn)) / vcm_in)
let cm_cm = 1e30
let cm_dm = 1e30
meas ac cm_cm find ccm at=900meg
meas ac cm_dm find cdm at=900meg
if (cm_cm > 1e29) | (cm_dm > 1e29)
  set figures_ok = 0
  echo "common-mode measurement failed in high gain"
end
let cmrr_high = $gain_high - max(cm_cm, cm_dm)
set cmrr_high = $&cmrr_high

* noise against the differential source voltage
alter vcm ac=0
alter vsig ac=1
noise v(outp,outn) vsig lin 3 899meg 901meg
setplot previous
wrdata whole_noise.txt inoise_spectrum

* low gain, with its own bias window
alterparam low=1
reset
op
let idd_low = -i(vdd)
let vcas_low = v(xdut.vcas)
let steer_low = v(xdut.steer)
print idd_low vcas_low steer_low
if (idd_low < 6m) | (idd_low > 14m) | (vcas_low < vdd - 0.05) | (vcas_low > vdd + 0.01) | (steer_low < vdd - 0.05)
  set figures_ok = 0
  echo "bias outside its window in low gain"
end

* low gain, differential drive
ac lin 151 0.5g 2g
.include gain.spice
let gain_source = db((v(outp) - v(outn)) / v(sig))
let source_900 = 1e30
meas ac source_900 find gain_source at=900meg
if (dm_900 > 1e29) | (source_900 > 1e29)
  set figures_ok = 0
  echo "gain measurement failed in low gain"
end
let gain_low = dm_900
set gain_low = $&gain_low
set source_low = $&source_900

* low gain, common-mode drive
alter vsig ac=0
alter vcm ac=1
ac lin 3 899meg 901meg
let vcm_in = (v(inp) + v(inn)) / 2
let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
let cdm = db((v(outp) - v(outn)) / vcm_in)
let cm_cm = 1e30
let cm_dm = 1e30
meas ac cm_cm find ccm at=900meg
meas ac cm_dm find cdm at=900meg
if (cm_cm > 1e29) | (cm_dm > 1e29)
  set figures_ok = 0
  echo "common-mode measurement failed in low gain"
end
let cmrr_low = $gain_low - max(cm_cm, cm_dm)
set cmrr_low = $&cmrr_low

if $figures_ok = 1
  echo "gain_db = $gain_high"
  echo "cmrr_db = $cmrr_high"
  echo "gain_low_db = $gain_low"
  echo "cmrr_low_db = $cmrr_low"
  echo "source_gain_db = $source_high"
  echo "source_gain_low_db = $source_low"
else
  echo "no figure"
end
.endc
.end
