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

# stepped tones of 20 periods, the last 12 measured
set t0            5e-9
set periods       20
set settle        8

# block 1, small enough for a cubic
set input_start   -32
set input_step    4
set input_steps   6

# model, from 14 dB below the cubic's own 1 dB point
set model_below   14
set model_step    2
set model_steps   12

# two tones on the model, the last microsecond of the run
set tone_low      899e6
set tone_high     901e6
set tone_dbm      -40
set tone_window   1e-6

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

# --------------------------------------------------------------------------
# Block 1: input network, core and bias
# --------------------------------------------------------------------------

simulate input \
    [list ".param f0=$freq t0=$t0 n_per=$periods n_steps=$input_steps p_start=$input_start p_step=$input_step"] \
    model_input.sp {input_dm.txt input_cm.txt input_tone.txt}
set block1 [reduce fit_input {rin gm1 gm3 gmc cubic_ip1db_dbm} model_fit.py \
    [list input input_dm.txt input_cm.txt input_tone.txt --freq $freq --t0 $t0 --periods $periods \
         --settle $settle --start-dbm $input_start --step-db $input_step --steps $input_steps \
         --rsource $rsource]]

# --------------------------------------------------------------------------
# Block 2: tank with the followers and the idle core
# --------------------------------------------------------------------------

simulate tank {} model_tank.sp {tank_op.txt tank_dm.txt tank_cm.txt}
set block2 [reduce fit_tank {rt lt ct rc lc v_drain} model_fit.py \
    [list tank tank_op.txt tank_dm.txt tank_cm.txt --freq $freq]]

# --------------------------------------------------------------------------
# Block 3: followers into the mixer load
# --------------------------------------------------------------------------

simulate buffer [list ".param v_drain=[dict get $block2 v_drain]"] model_buffer.sp \
    {buffer_op.txt buffer_ac.txt}
set block3 [reduce fit_buffer {af vocm} model_fit.py [list buffer buffer_op.txt buffer_ac.txt --freq $freq]]

# --------------------------------------------------------------------------
# Whole amplifier on transistors
# --------------------------------------------------------------------------

set log [simulate whole {} model_whole.sp {whole_ac.txt whole_noise.txt}]
set whole [figures $log {gain_db} model_whole.sp]
set noise [reduce fit_noise {vn} model_fit.py \
    [list noise whole_noise.txt whole_ac.txt --freq $freq --rsource $rsource]]
set whole_nf [reduce whole_nf {nf_db} noisefig.py [list whole_noise.txt --freq $freq --rsource $rsource]]

# --------------------------------------------------------------------------
# Model with the fitted parameters
# --------------------------------------------------------------------------

set parameters [dict merge $block1 $block2 $block3 $noise]
set card "ribtune_fit ribtune_model"
foreach name {rin vn gm1 gm3 rt lt ct af gmc rc lc vocm} {
    append card " $name=[dict get $parameters $name]"
}
set fh [open [file join $dir model_card.spice] w]
puts $fh "* model card fitted at $corner, written by benches/model.tcl"
puts $fh ".model $card"
puts $fh ".param vocm_fit=[dict get $parameters vocm]"
close $fh

set model_start [expr {2 * floor(([dict get $parameters cubic_ip1db_dbm] - $model_below) / 2)}]
set log [simulate model \
    [list ".include [file join $dir model_card.spice]" \
         ".param f0=$freq t0=$t0 n_per=$periods n_steps=$model_steps p_start=$model_start p_step=$model_step" \
         ".param f_low=$tone_low f_high=$tone_high p_two=$tone_dbm"] \
    model_va.sp {model_noise.txt model_two_tone.txt model_step.txt}]
set model [figures $log {gain_db cmrr_db} model_va.sp]
set model_nf [reduce model_nf {nf_db} noisefig.py [list model_noise.txt --freq $freq --rsource $rsource]]
set iip3 [reduce model_iip3 {iip3_dbm} model_fit.py \
    [list iip3 model_two_tone.txt --tones $tone_low $tone_high --window $tone_window \
         --level-dbm $tone_dbm --rsource $rsource]]
set ip1db [reduce model_ip1db {model_ip1db_dbm} model_fit.py \
    [list compress model_step.txt --freq $freq --t0 $t0 --periods $periods --settle $settle \
         --start-dbm $model_start --step-db $model_step --steps $model_steps --rsource $rsource]]

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

set transistor_gain [dict get $whole gain_db]
set model_gain [dict get $model gain_db]

puts "gain_error_db = [format %.4f [expr {abs($model_gain - $transistor_gain)}]]"
puts "gain_transistor_db = $transistor_gain"
puts "gain_model_db = $model_gain"
puts "model_cmrr_db = [dict get $model cmrr_db]"
puts "iip3_dbm = [dict get $iip3 iip3_dbm]"
puts "model_ip1db_dbm = [dict get $ip1db model_ip1db_dbm]"
puts "model_nf_db = [dict get $model_nf nf_db]"
puts "transistor_nf_db = [dict get $whole_nf nf_db]"

# fitted parameters, in the units of their names
foreach {name key scale} {
    fit_rin_ohm    rin   1
    fit_gm1_ms     gm1   1e3
    fit_gm3_ma_v3  gm3   1e3
    fit_rt_ohm     rt    1
    fit_lt_nh      lt    1e9
    fit_ct_pf      ct    1e12
    fit_af         af    1
    fit_gmc_ms     gmc   1e3
    fit_rc_ohm     rc    1
    fit_lc_nh      lc    1e9
    fit_vn_nv      vn    1e9
    fit_vocm_v     vocm  1
} {
    puts "$name = [format %.5g [expr {[dict get $parameters $key] * $scale}]]"
}
