* ==========================================================================
* bias.sp  trim steps of the bias block alone, at DC
* ==========================================================================

.param code=0

* supply and bench current
Vdd    vdd    0      {vdd}
Ib     0      ibias  dc 100u

* enable high, high gain, trims through 1 kohm
Ven    en_s   0      {vdd}
Ren    en_s   en     1k
Vlg    lg_s   0      0
Rlg    lg_s   low_gain  1k
Vtr1   tr1_s  0      {vdd*floor(code/2)}
Rtr1   tr1_s  trim1  1k
Vtr0   tr0_s  0      {vdd*(code-2*floor(code/2))}
Rtr0   tr0_s  trim0  1k

* the code as a node voltage, to tell each operating point from the last
Vcode  code   0      {code}

* device under test, with rd measured on its way to the replica
Xdut   ibias en low_gain trim1 trim0 rg rd vcas steer vbn vdd 0  lna_bias
Vrd    rd     rd_rep 0

* stand-in for the core's replica, input finger and cascode finger
Xrep_in   rep_mid rg     0        0  sg13_lv_nmos w=5u l=0.13u ng=1
Xrep_cas  rd_rep  vcas   rep_mid  0  sg13_lv_nmos w=5u l=0.13u ng=1

.control
set num_threads=1

* A failed operating point would otherwise become a transient one, which
* can settle a bias loop in the wrong state. With the fallback off it
* leaves the vectors of the code before it, which v(code) marks as stale.
optran 1 1 1 0 1u 0

let trim_error = 0
set bias_ok = 1

foreach step 0 1 2 3
  alterparam code = $step
  reset
  op

  * current into the replica against its share of the bench current
  let i_rd = 1e6*i(vrd)
  let target = 100*(0.75 + $step/8)
  let error = 100*abs(i_rd/target - 1)
  set i_rd_$step = $&i_rd
  if error > trim_error
    let trim_error = error
  end

  * operating point window, which a code must pass for any figure
  let v_ibias = v(ibias)
  let v_rg = v(rg)
  let v_vcas = v(vcas)
  let v_vbn = v(vbn)
  let v_steer = v(steer)
  set code_ok = 0
  if (abs(v(code) - $step) < 1e-3) & (i_rd > 0.7*target) & (i_rd < 1.3*target)
    if (v_ibias > 0.3) & (v_ibias < 0.9) & (v_rg > 0.3) & (v_rg < 0.9)
      if (v_vcas > v(vdd) - 0.05) & (v_vbn > 0.2) & (v_vbn < 0.9) & (v_steer < 0.05)
        set code_ok = 1
      end
    end
  end
  if $code_ok = 0
    set bias_ok = 0
  end
  echo "code $step: rd $&i_rd uA against $&target uA, ibias $&v_ibias V, rg $&v_rg V, vcas $&v_vcas V, vbn $&v_vbn V"
end

if $bias_ok = 1
  echo "i_rd_code0_ua = $i_rd_0"
  echo "i_rd_code1_ua = $i_rd_1"
  echo "i_rd_code2_ua = $i_rd_2"
  echo "i_rd_code3_ua = $i_rd_3"
  echo "trim_error_pct = $&trim_error"
else
  echo "operating point outside its window at one code or more: no figure"
end
.endc
.end
