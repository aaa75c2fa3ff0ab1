* ==========================================================================
* noise_deck.spice  noise figure at 900 MHz, 100 ohm source at 290 K
* ==========================================================================
* Default solver on purpose, because KLU breaks .noise. The deck that
* includes this file sets the gain mode, low.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0
Vlg    lg_s   0      {vdd*low}

.control
set num_threads=1

* bias window
op
let idd_op = -i(vdd)
let vcas_op = v(xdut.vcas)
print idd_op vcas_op
set bias_ok = 0
if (idd_op > 6m) & (idd_op < 14m) & (vcas_op > vdd - 0.05) & (vcas_op < vdd + 0.01)
  set bias_ok = 1
end

* input-referred noise against the differential source voltage
noise v(outp,outn) vsig lin 3 899meg 901meg
setplot noise1
set wr_singlescale
set wr_vecnames
if $bias_ok = 1
  wrdata noise.txt inoise_spectrum
else
  echo "bias outside its window: no figure"
end
.endc
