* ==========================================================================
* sparam_deck.spice  four-port S-parameters, 0.1 to 10 GHz
* ==========================================================================
* Ports 1 and 2 at inp and inn give the input its DC path. Ports 3 and 4
* sit behind ideal DC blocks, with the mixer load left on the outputs.
* The deck that includes this file sets the gain and power modes, low and
* lp.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice

V1     inp    0      dc 0 ac 1 portnum 1 z0 50
V2     inn    0      dc 0 ac 1 portnum 2 z0 50
Cblk3  outp   p3     1
Cblk4  outn   p4     1
V3     p3     0      dc 0 ac 1 portnum 3 z0 50
V4     p4     0      dc 0 ac 1 portnum 4 z0 50
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      {vdd*lp}

.control
set num_threads=1

* bias window
op
.include window.spice

sp dec 300 0.1g 10g
set wr_singlescale
set wr_vecnames
if $bias_ok = 1
  wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
else
  echo "bias outside its window: no figure"
end
.endc
