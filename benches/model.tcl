# ==========================================================================
# model.tcl  Verilog-A model fitted from blocks, against the transistors
# ==========================================================================

set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner  $env(SIGNOFF_CORNER)
set root    [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches command.tcl]

# --------------------------------------------------------------------------
# Tones
# --------------------------------------------------------------------------

set freq          900e6
set rsource       100
set t0            5e-9

# Block 1, small enough for a cubic, 6 periods a step with the last 3
# measured, because the input network settles within three. In low power
# the pair's gm stays flat to about -20 dBm and then rises, so its tone
# starts 8 dB lower and its gm3 can come out of either sign.
set input_periods  6
set input_settle   3
set input_start    -28
set input_start_lp -36
set input_step     4
set input_steps    4

# Block 2, in dB of the tank amplitude that the drive would make on the
# linear tank, from steps of a few hundredths of a dB of compression, for
# the third-order term, through the output's 1 dB point at every corner.
# Six steps pass 1 dB at every corner, ff_cold last at +2.5 dBV. Low power
# compresses about 5 dB earlier, so its tone starts 5 dB lower and takes a
# seventh step for ff_cold. The tank's envelope settles with a time
# constant of about two periods, which read the low steps' compression a
# few hundredths of a dB high after 4 periods, so each step settles for 9
# and is measured over the last one. Windows cut that way from 14-period
# steps at tt moved gt3 by 3 percent. Each tone starts three periods early
# at its first level.
set lead          3
set tank_periods  10
set tank_settle   9
set tank_start    -10
set tank_start_lp -15
set tank_step     2.5
set tank_steps    6
set tank_steps_lp 7

# Short tone on the whole amplifier and on the model, from 2.5 dB below
# the model's estimated 1 dB point to 5 dB past it, against the ac gain.
# Each step settles for 4 periods and is measured over 2. Windows cut that
# way from 8-period steps at ss_cold moved each step's gain by 0.06 dB at
# most.
set short_periods 6
set short_settle  4
set short_below   2.5
set short_step    2.5
set short_steps   4

# Two tones on the model, and at tt on the whole amplifier, each tone about
# 13 dB below the mode's 1 dB point at tt. Every product lies on the 8 MHz
# grid, so the window holds whole periods of each. The tones start from
# the operating point. In high gain the IIP3 read after 25 ns stays within
# 0.03 dB, but in low gain the fit's residual stays five times higher for
# the first 60 ns, so the window opens there.
set tone_low      896e6
set tone_high     904e6
set tone_dbm      -30
set tone_low_dbm  -20
set tone_lead     60e-9
set tone_window   125e-9
set tone_corner   tt

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc fail {message} {
    puts stderr "model bench: $message"
    exit 2
}

# One ngspice run: the corner, the netlist, extra lines, then a deck of
# benches/. ngspice exits 0 after most control errors, so the log is read
# for them too, and every file that the reductions need must be new.
proc simulate {name lines deck outputs} {
    global dir header netlist root
    foreach output $outputs {
        file delete -force [file join $dir $output]
    }
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* model bench, $name"
    puts $fh ".include $header"
    puts $fh ".include $netlist"
    foreach line $lines {
        puts $fh $line
    }
    puts $fh ".include [file join $root benches $deck]"
    close $fh

    lassign [ngspice_run $dir $name] status log
    if {$status} {
        fail "$name.sp failed, see [file join $dir $name.log]"
    }
    if {[regexp -line {^(Error|ERROR).*$} $log line]} {
        fail "$name.sp: $line, see [file join $dir $name.log]"
    }
    foreach output $outputs {
        if {![file exists [file join $dir $output]]} {
            fail "$name.sp wrote no $output, see [file join $dir $name.log]"
        }
    }
    return $log
}

# One reduction by a script of rf/, which must print each of the names.
proc reduce {label names script arguments} {
    global dir root
    cd $dir
    set status [catch {exec python3 [file join $root rf $script] {*}$arguments 2>@1} output]
    set fh [open [file join $dir $label.log] w]
    puts $fh $output
    close $fh
    if {$status} {
        fail "$label: $output"
    }
    return [figures $output $names $label]
}

# name = value lines of a log, each name once and a number
proc figures {text names label} {
    set found [single_numbers $text $names missing]
    if {$missing ne ""} {
        fail "$label printed no single number for $missing"
    }
    return $found
}

# the same figures under names with a suffix
proc suffixed {figures suffix} {
    set renamed {}
    dict for {name value} $figures {
        dict set renamed $name$suffix $value
    }
    return $renamed
}

# --------------------------------------------------------------------------
# Block 1: input network, core and bias
# --------------------------------------------------------------------------

simulate input \
    [list ".param f0=$freq t0=$t0 n_per=$input_periods n_steps=$input_steps p_start=$input_start p_start_lp=$input_start_lp p_step=$input_step"] \
    model_input.sp {input_dm.txt input_cm.txt input_tone.txt input_dm_low.txt input_cm_low.txt
                    input_dm_lp.txt input_cm_lp.txt input_tone_lp.txt}
set input_sweep [list --freq $freq --t0 $t0 --periods $input_periods --settle $input_settle \
                     --step-db $input_step --steps $input_steps --rsource $rsource]
set block1 [reduce fit_input {rin gm1 gm3 gmc share share_cm cubic_ip1db_dbm} model_fit.py \
    [concat [list input input_dm.txt input_cm.txt input_tone.txt input_dm_low.txt input_cm_low.txt \
                 --start-dbm $input_start] $input_sweep]]
set block1_lp [suffixed [reduce fit_input_lp {rin gm1 gm3 gmc} model_fit.py \
    [concat [list input input_dm_lp.txt input_cm_lp.txt input_tone_lp.txt --expanding \
                 --start-dbm $input_start_lp] $input_sweep]] _lp]

# --------------------------------------------------------------------------
# Block 2: tank with the followers and the biased core, in three modes
# --------------------------------------------------------------------------

set outputs {}
foreach mode {high low lp} {
    lappend outputs tank_op_$mode tank_dm_$mode tank_cm_$mode tank_tone_$mode
}
simulate tank \
    [list ".param f0=$freq t0=$t0 n_lead=$lead n_per=$tank_periods n_steps=$tank_steps l_start=$tank_start l_step=$tank_step" \
          ".param n_steps_lp=$tank_steps_lp l_start_lp=$tank_start_lp"] \
    model_tank.sp $outputs
foreach mode {high low lp} first [list $tank_start $tank_start $tank_start_lp] \
        steps [list $tank_steps $tank_steps $tank_steps_lp] {
    set block2($mode) [reduce fit_tank_$mode {rt lt ct gt3 gt5 rc lc v_drain} model_fit.py \
        [list tank tank_op_$mode tank_dm_$mode tank_cm_$mode tank_tone_$mode --freq $freq --t0 $t0 \
             --periods $tank_periods --settle $tank_settle --start-db $first \
             --step-db $tank_step --steps $steps]]
}
set block2_low [suffixed $block2(low) _low]
set block2_lp [suffixed $block2(lp) _lp]

# --------------------------------------------------------------------------
# Block 3: followers into the mixer load
# --------------------------------------------------------------------------

simulate buffer \
    [list ".param v_drain=[dict get $block2(high) v_drain] v_drain_lp=[dict get $block2(lp) v_drain]"] \
    model_buffer.sp {buffer_op.txt buffer_ac.txt buffer_op_lp.txt buffer_ac_lp.txt}
set block3 [reduce fit_buffer {af vocm} model_fit.py [list buffer buffer_op.txt buffer_ac.txt --freq $freq]]
set block3_lp [suffixed [reduce fit_buffer_lp {af vocm} model_fit.py \
    [list buffer buffer_op_lp.txt buffer_ac_lp.txt --freq $freq]] _lp]

# --------------------------------------------------------------------------
# Whole amplifier on transistors, small signal
# --------------------------------------------------------------------------

set small_signal {gain_db cmrr_db gain_low_db cmrr_low_db gain_lp_db cmrr_lp_db gain_low_lp_db cmrr_low_lp_db
                  source_gain_db source_gain_low_db source_gain_lp_db}
set log [simulate whole {} model_whole.sp {whole_ac.txt whole_noise.txt whole_ac_lp.txt whole_noise_lp.txt}]
set whole [figures $log $small_signal model_whole.sp]
set noise [reduce fit_noise {vn} model_fit.py \
    [list noise whole_noise.txt whole_ac.txt --freq $freq --rsource $rsource]]
set noise_lp [suffixed [reduce fit_noise_lp {vn} model_fit.py \
    [list noise whole_noise_lp.txt whole_ac_lp.txt --freq $freq --rsource $rsource]] _lp]
foreach suffix {"" _lp} {
    set whole_nf($suffix) [dict get [reduce whole_nf$suffix {nf_db} noisefig.py \
        [list whole_noise$suffix.txt --freq $freq --rsource $rsource]] nf_db]
}

# --------------------------------------------------------------------------
# Model with the fitted parameters
# --------------------------------------------------------------------------

set parameters [dict merge $block1 $block2(high) $block2_low $block3 $noise \
                    $block1_lp $block2_lp $block3_lp $noise_lp]
set card "ribtune_fit ribtune_model"
foreach name {rin vn gm1 gm3 rt lt ct gt3 gt5 af gmc rc lc vocm
              share share_cm rt_low lt_low ct_low gt3_low gt5_low rc_low lc_low} {
    append card " $name=[dict get $parameters $name]"
}
foreach name {rin vn gm1 gm3 rt lt ct gt3 gt5 af gmc rc lc vocm} {
    append card " ${name}_lp=[dict get $parameters ${name}_lp]"
}
set fh [open [file join $dir model_card.spice] w]
puts $fh "* model card fitted at $corner, written by benches/model.tcl"
puts $fh ".model $card"
puts $fh ".param vocm_fit=[dict get $parameters vocm] vocm_fit_lp=[dict get $parameters vocm_lp]"
close $fh

# each mode's short tone, placed around the model's own 1 dB point
set levels {}
foreach mode {high low lp} input {"" "" _lp} tank {"" _low _lp} share [list 1 [dict get $parameters share] 1] {
    set arguments [list estimate --freq $freq --rsource $rsource --share $share]
    # one word each, because gt3 can be negative
    foreach name {rin gm1 gm3} {
        lappend arguments --$name=[dict get $parameters $name$input]
    }
    foreach name {gt3 gt5 rt lt ct} {
        lappend arguments --$name=[dict get $parameters $name$tank]
    }
    set estimate [dict get [reduce estimate_$mode {estimate_ip1db_dbm} model_fit.py $arguments] estimate_ip1db_dbm]
    set start($mode) [expr {round($estimate) - $short_below}]
    append levels " p_start_$mode=$start($mode)"
}
set short [list ".param f0=$freq t0=$t0 n_lead=$lead n_per=$short_periods n_steps=$short_steps p_step=$short_step$levels"]

set tones [list ".param f_low=$tone_low f_high=$tone_high p_two=$tone_dbm p_two_low=$tone_low_dbm t_two=[expr {$tone_lead + $tone_window}]"]
set log [simulate model [concat [list ".include [file join $dir model_card.spice]"] $tones $short] \
    model_va.sp {model_noise.txt model_noise_lp.txt model_two_tone_high model_two_tone_low}]
set model [figures $log $small_signal model_va.sp]
foreach suffix {"" _lp} {
    set model_nf($suffix) [dict get [reduce model_nf$suffix {nf_db} noisefig.py \
        [list model_noise$suffix.txt --freq $freq --rsource $rsource]] nf_db]
}

# each side's IIP3 in each mode
proc intercept {label file level} {
    global tone_low tone_high tone_window rsource
    return [reduce $label {iip3_below_dbm iip3_above_dbm iip3_dbm} intermod.py \
        [list $file --tones $tone_low $tone_high --window $tone_window --level-dbm $level --rsource $rsource]]
}
foreach mode {high low} level [list $tone_dbm $tone_low_dbm] {
    set iip3($mode,model) [intercept model_iip3_$mode model_two_tone_$mode $level]
}

# --------------------------------------------------------------------------
# Short tone on both
# --------------------------------------------------------------------------

simulate whole_tone $short model_whole_tone.sp {whole_tone_high whole_tone_low whole_tone_lp}
simulate model_tone [concat [list ".include [file join $dir model_card.spice]"] $tones $short] \
    model_va_tone.sp {model_window_high model_window_low model_window_lp}
foreach mode {high low lp} suffix {"" _low _lp} {
    set sweep [list --freq $freq --t0 $t0 --periods $short_periods --settle $short_settle \
                   --start-dbm $start($mode) --step-db $short_step --steps $short_steps --rsource $rsource]
    set reference [dict get $whole source_gain${suffix}_db]
    set ip1db($mode,transistor) [dict get [reduce whole_ip1db_$mode {ip1db_dbm} model_fit.py \
        [concat [list compress whole_tone_$mode --reference-gain-db $reference] $sweep]] ip1db_dbm]
    set reference [dict get $model source_gain${suffix}_db]
    set ip1db($mode,model) [dict get [reduce model_ip1db_$mode {ip1db_dbm} model_fit.py \
        [concat [list compress model_window_$mode --reference-gain-db $reference] $sweep]] ip1db_dbm]
}

# --------------------------------------------------------------------------
# Two tones on the whole amplifier, at one corner
# --------------------------------------------------------------------------

# The transistors' run takes about as long as the rest of the bench, so it
# is made at tt only, where its row stands.
if {$corner eq $tone_corner} {
    simulate whole_two_tone $tones model_whole_two_tone.sp {whole_two_tone_high whole_two_tone_low}
    foreach mode {high low} level [list $tone_dbm $tone_low_dbm] {
        set iip3($mode,transistor) [intercept whole_iip3_$mode whole_two_tone_$mode $level]
    }
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc difference {a b} {
    return [expr {abs($a - $b)}]
}

foreach mode {high low lp} suffix {"" _low _lp} {
    set gain_error($mode) [difference [dict get $model gain${suffix}_db] [dict get $whole gain${suffix}_db]]
    set ip1db_error($mode) [difference $ip1db($mode,model) $ip1db($mode,transistor)]
}

puts "gain_error_db = [format %.4f [expr {max($gain_error(high), $gain_error(low), $gain_error(lp))}]]"
foreach mode {high low lp} {
    puts "gain_error_${mode}_db = [format %.4f $gain_error($mode)]"
}
puts "ip1db_error_db = [format %.4f [expr {max($ip1db_error(high), $ip1db_error(low), $ip1db_error(lp))}]]"
foreach mode {high low lp} {
    puts "ip1db_error_${mode}_db = [format %.4f $ip1db_error($mode)]"
}

puts "gain_transistor_db = [dict get $whole gain_db]"
puts "gain_model_db = [dict get $model gain_db]"
puts "gain_low_transistor_db = [dict get $whole gain_low_db]"
puts "gain_low_model_db = [dict get $model gain_low_db]"
puts "gain_lp_transistor_db = [dict get $whole gain_lp_db]"
puts "gain_lp_model_db = [dict get $model gain_lp_db]"
puts "step_transistor_db = [format %.4f [expr {[dict get $whole gain_db] - [dict get $whole gain_low_db]}]]"
puts "step_model_db = [format %.4f [expr {[dict get $model gain_db] - [dict get $model gain_low_db]}]]"
puts "step_lp_transistor_db = [format %.4f [expr {[dict get $whole gain_lp_db] - [dict get $whole gain_low_lp_db]}]]"
puts "step_lp_model_db = [format %.4f [expr {[dict get $model gain_lp_db] - [dict get $model gain_low_lp_db]}]]"
puts "cmrr_transistor_db = [dict get $whole cmrr_db]"
puts "model_cmrr_db = [dict get $model cmrr_db]"
puts "cmrr_low_transistor_db = [dict get $whole cmrr_low_db]"
puts "model_cmrr_low_db = [dict get $model cmrr_low_db]"
puts "cmrr_lp_transistor_db = [dict get $whole cmrr_lp_db]"
puts "model_cmrr_lp_db = [dict get $model cmrr_lp_db]"
puts "cmrr_low_lp_transistor_db = [dict get $whole cmrr_low_lp_db]"
puts "model_cmrr_low_lp_db = [dict get $model cmrr_low_lp_db]"
puts "ip1db_transistor_dbm = $ip1db(high,transistor)"
puts "model_ip1db_dbm = $ip1db(high,model)"
puts "ip1db_low_transistor_dbm = $ip1db(low,transistor)"
puts "model_ip1db_low_dbm = $ip1db(low,model)"
puts "ip1db_lp_transistor_dbm = $ip1db(lp,transistor)"
puts "model_ip1db_lp_dbm = $ip1db(lp,model)"
puts "iip3_dbm = [dict get $iip3(high,model) iip3_dbm]"
puts "iip3_low_dbm = [dict get $iip3(low,model) iip3_dbm]"
if {[info exists iip3(high,transistor)]} {
    set iip3_errors {}
    foreach mode {high low} suffix {"" _low} {
        foreach side {below above} {
            set error [difference [dict get $iip3($mode,model) iip3_${side}_dbm] \
                           [dict get $iip3($mode,transistor) iip3_${side}_dbm]]
            lappend iip3_errors $error
            puts "iip3${suffix}_${side}_error_db = [format %.4f $error]"
        }
        puts "iip3${suffix}_transistor_dbm = [dict get $iip3($mode,transistor) iip3_dbm]"
    }
    puts "iip3_error_db = [format %.4f [tcl::mathfunc::max {*}$iip3_errors]]"
}
puts "model_nf_db = $model_nf()"
puts "transistor_nf_db = $whole_nf()"
puts "model_nf_lp_db = $model_nf(_lp)"
puts "transistor_nf_lp_db = $whole_nf(_lp)"

# fitted parameters, in the units of their names
foreach {name key scale} {
    fit_rin_ohm       rin       1
    fit_gm1_ms        gm1       1e3
    fit_gm3_ma_v3     gm3       1e3
    fit_rt_ohm        rt        1
    fit_lt_nh         lt        1e9
    fit_ct_pf         ct        1e12
    fit_gt3_ma_v3     gt3       1e3
    fit_gt5_ma_v5     gt5       1e3
    fit_af            af        1
    fit_gmc_ms        gmc       1e3
    fit_rc_ohm        rc        1
    fit_lc_nh         lc        1e9
    fit_vn_nv         vn        1e9
    fit_vocm_v        vocm      1
    fit_share         share     1
    fit_share_cm      share_cm  1
    fit_rt_low_ohm    rt_low    1
    fit_lt_low_nh     lt_low    1e9
    fit_ct_low_pf     ct_low    1e12
    fit_gt3_low_ma_v3 gt3_low   1e3
    fit_gt5_low_ma_v5 gt5_low   1e3
    fit_rc_low_ohm    rc_low    1
    fit_lc_low_nh     lc_low    1e9
    fit_rin_lp_ohm    rin_lp    1
    fit_gm1_lp_ms     gm1_lp    1e3
    fit_gm3_lp_ma_v3  gm3_lp    1e3
    fit_rt_lp_ohm     rt_lp     1
    fit_lt_lp_nh      lt_lp     1e9
    fit_ct_lp_pf      ct_lp     1e12
    fit_gt3_lp_ma_v3  gt3_lp    1e3
    fit_gt5_lp_ma_v5  gt5_lp    1e3
    fit_af_lp         af_lp     1
    fit_gmc_lp_ms     gmc_lp    1e3
    fit_rc_lp_ohm     rc_lp     1
    fit_lc_lp_nh      lc_lp     1e9
    fit_vn_lp_nv      vn_lp     1e9
    fit_vocm_lp_v     vocm_lp   1
} {
    puts "$name = [format %.5g [expr {[dict get $parameters $key] * $scale}]]"
}
