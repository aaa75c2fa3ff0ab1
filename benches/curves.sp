* ==========================================================================
* curves.sp  gain, rejection and noise curves for the datasheet
* ==========================================================================

.param en_start={vdd} t_en=0 code=2 low=0 lp=0
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0 ac 0
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      {vdd*lp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias window
op
.include window.spice
if $bias_ok = 0
  echo "bias outside its window: no figure"
  quit
end

* input-referred noise across and beside the band
noise v(outp,outn) vsig lin 41 860meg 940meg
setplot noise1
wrdata curves_noise.txt inoise_spectrum

* differential drive
save outp outn inp inn
ac lin 301 0.5g 2g
let dm_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata curves_dm.txt dm_gain
let points = length(frequency)
echo "curve_points = $&points"

* common-mode drive through the same resistors
alter vsig ac=0
alter vcm ac=1
ac lin 301 0.5g 2g
let cm_in = (v(inp) + v(inn)) / 2
let cm_cm = ((v(outp) + v(outn)) / 2) / cm_in
let cm_dm = (v(outp) - v(outn)) / cm_in
wrdata curves_cm.txt cm_cm cm_dm

* low gain, differential drive
alterparam low = 1
reset
save outp outn inp inn
ac lin 301 0.5g 2g
let low_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata curves_low.txt low_gain

* low power, high gain, with its own bias window
alterparam low = 0
alterparam lp = 1
reset
op
.include window.spice
if $bias_ok = 0
  echo "low-power bias outside its window: no figure"
  quit
end
* plot names depend on the runs before, so step back from the totals
noise v(outp,outn) vsig lin 41 860meg 940meg
setplot previous
wrdata curves_lp_noise.txt inoise_spectrum
save outp outn inp inn
ac lin 301 0.5g 2g
let lp_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata curves_lp.txt lp_gain
.endc
.end
