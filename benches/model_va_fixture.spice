* ==========================================================================
* model_va_fixture.spice  Verilog-A model between the ac bench's source and load
* ==========================================================================
* The including deck defines the model card ribtune_fit, its output common
* modes vocm_fit and vocm_fit_lp, the two tones' parameters (two_tone.spice, and their run
* time t_two) and the stepped tone's parameters. The pins that the model
* does not use are terminated in 10 kohm. The ac drive, the two tones and
* the stepped tone are in series, each enabled by its own node, so that
* every run shares one netlist.

* supply and model
Vdd    vdd    0      {vdd}
Ndut   inp inn outp outn ibias en low_gain low_power trim1 trim0 vdd 0  ribtune_fit
Ribias ibias  0      10k
Ren    en     0      10k
Rlg    lg_s   low_gain  1k
Rlp    lp_s   low_power 1k
Rtrim1 trim1  0      10k
Rtrim0 trim0  0      10k
.include load.spice

* source: ac drive, two tones and the stepped tone in series
.include source.spice
.include two_tone.spice
.include model_tone.spice
Vsig   sig    two    dc 0 ac 1
Vtwo   use_two  0    dc 0
Vcm    cm     0      dc 0 ac 0

* reference for the operating point window, vocm_fit_lp in low power
Bocm   ocm    0      v = vocm_fit + v(power) * (vocm_fit_lp - vocm_fit)

.tran 10p {t_end} 0 20p
