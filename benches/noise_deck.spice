* ==========================================================================
* noise_deck.spice  noise figure at 900 MHz, 100 ohm source at 290 K
* ==========================================================================
* Default solver on purpose, because KLU breaks .noise. The deck that
* includes this file sets the gain and power modes, low and lp.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      {vdd*lp}

.control
set num_threads=1

* bias window
op
.include window.spice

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
