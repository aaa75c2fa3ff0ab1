* ==========================================================================
* model_whole.sp  whole amplifier on transistors: gain and noise at 900 MHz
* ==========================================================================
* The ac bench's fixture, source, bias window and gain measure. Default
* solver on purpose, because KLU breaks .noise.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0 ac 0
Vlg    lg_s   0      dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias window
op
let idd_op = -i(vdd)
let vcas_op = v(xdut.vcas)
print idd_op vcas_op
set bias_ok = 0
if (idd_op > 6m) & (idd_op < 14m) & (vcas_op > vdd - 0.05) & (vcas_op < vdd + 0.01)
  set bias_ok = 1
end

* differential gain, and the pins' share of the source
ac lin 151 0.5g 2g
.include gain.spice
let vpin = v(inp) - v(inn)
let vsrc = v(sig)
wrdata whole_ac.txt vpin vsrc

* noise against the differential source voltage
noise v(outp,outn) vsig lin 3 899meg 901meg
setplot previous
wrdata whole_noise.txt inoise_spectrum

if $bias_ok = 1
  if ac1.dm_900 < 1e29
    let gain = ac1.dm_900
    echo "gain_db = $&gain"
  else
    echo "gain measurement failed: no figure"
  end
else
  echo "bias outside its window: no figure"
end
.endc
.end
