* ==========================================================================
* bias.sp  trim steps of the bias block alone, both power modes, at DC
* ==========================================================================
* Low power keeps 2 of the 5 drain pairs of the replica mirror, so each
* code's target there is 0.4 of its full-power target.

.param code=0 lp=0

* supply and bench current
Vdd    vdd    0      {vdd}
Ib     0      ibias  dc 100u

* enable high, high gain, power mode and trims through 1 kohm
Ven    en_s   0      {vdd}
Ren    en_s   en     1k
Vlg    lg_s   0      0
Rlg    lg_s   low_gain  1k
Vlp    lp_s   0      {vdd*lp}
Rlp    lp_s   low_power 1k
Vtr1   tr1_s  0      {vdd*floor(code/2)}
Rtr1   tr1_s  trim1  1k
Vtr0   tr0_s  0      {vdd*(code-2*floor(code/2))}
Rtr0   tr0_s  trim0  1k

* the code and the mode as node voltages, to tell each operating point from
* the last
Vcode  code   0      {code}
Vmode  mode   0      {lp}

* device under test, with rd measured on its way to the replica
Xdut   ibias en low_gain low_power trim1 trim0 rg rd vcas steer vbn vdd 0  lna_bias
Vrd    rd     rd_rep 0

* stand-in for the core's replica, input finger and cascode finger
Xrep_in   rep_mid rg     0        0  sg13_lv_nmos w=5u l=0.13u ng=1
Xrep_cas  rd_rep  vcas   rep_mid  0  sg13_lv_nmos w=5u l=0.13u ng=1

.control
set num_threads=1

* A failed operating point would otherwise become a transient one, which
* can settle a bias loop in the wrong state. With the fallback off it
* leaves the vectors of the point before it, which v(code) and v(mode)
* mark as stale.
optran 1 1 1 0 1u 0

let trim_error = 0
set bias_ok = 1

foreach mode 0 1
  alterparam lp = $mode
  let share = 1
  set name = full
  if $mode = 1
    let share = 0.4
    set name = lp
  end
  let mode_error = 0

  foreach step 0 1 2 3
    alterparam code = $step
    reset
    op

    * current into the replica against the mode's share of the bench current
    let i_rd = 1e6*i(vrd)
    let target = 100*share*(0.75 + $step/8)
    let error = 100*abs(i_rd/target - 1)
    set i_rd_{$name}_$step = $&i_rd
    if error > mode_error
      let mode_error = error
    end

    * operating point window, which a code must pass for any figure
    let v_ibias = v(ibias)
    let v_rg = v(rg)
    let v_vcas = v(vcas)
    let v_vbn = v(vbn)
    let v_steer = v(steer)
    set code_ok = 0
    if (abs(v(code) - $step) < 1e-3) & (abs(v(mode) - $mode) < 1e-3) & (i_rd > 0.7*target) & (i_rd < 1.3*target)
      if (v_ibias > 0.3) & (v_ibias < 0.9) & (v_rg > 0.3) & (v_rg < 0.9)
        if (v_vcas > v(vdd) - 0.05) & (v_vbn > 0.2) & (v_vbn < 0.9) & (v_steer < 0.05)
          set code_ok = 1
        end
      end
    end
    if $code_ok = 0
      set bias_ok = 0
    end
    echo "$name code $step: rd $&i_rd uA against $&target uA, ibias $&v_ibias V, rg $&v_rg V, vcas $&v_vcas V, vbn $&v_vbn V"
  end

  set error_$name = $&mode_error
  if mode_error > trim_error
    let trim_error = mode_error
  end
end

if $bias_ok = 1
  echo "i_rd_code0_ua = $i_rd_full_0"
  echo "i_rd_code1_ua = $i_rd_full_1"
  echo "i_rd_code2_ua = $i_rd_full_2"
  echo "i_rd_code3_ua = $i_rd_full_3"
  echo "i_rd_lp_code0_ua = $i_rd_lp_0"
  echo "i_rd_lp_code1_ua = $i_rd_lp_1"
  echo "i_rd_lp_code2_ua = $i_rd_lp_2"
  echo "i_rd_lp_code3_ua = $i_rd_lp_3"
  echo "trim_error_full_pct = $error_full"
  echo "trim_error_lp_pct = $error_lp"
  echo "trim_error_pct = $&trim_error"
else
  echo "operating point outside its window at one code or more: no figure"
end
.endc
.end
