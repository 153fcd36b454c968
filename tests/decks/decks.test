# ------------------------------------------------------------------------------
# decks.test           Study check decks on the extracted candidates
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root      [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set extracted [file join $root build extracted]
set tmpdir    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $tmpdir irv-decks-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root study check compare.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder with the kit's models on the source path, one thread
proc run_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    write_file [file join $folder .spiceinit] [join [list \
        "set num_threads=1" \
        "setcs sourcepath = ( \$sourcepath $models/models )" \
        "osdi '$models/osdi/psp103.osdi'" \
        "osdi '$models/osdi/psp103_nqs.osdi'"] \n]\n
    return $folder
}

# One deck of study/check on one extracted netlist, its figures by name
proc run_deck {deck cell names} {
    set netlist [file join $::extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set folder [run_folder [file rootname $deck]]
    file copy -force $netlist [file join $folder dut.spice]
    file copy -force [file join $::root study check $deck] $folder
    exec sh -c "cd [list $folder] && ngspice -b [list $deck] > run.log 2>&1"
    set figures [check::read_log [file join $folder run.log] $names]
    puts "$deck on $cell: $figures"
    return $figures
}

# Two figures more than 30 percent apart
proc apart {figures first second} {
    set one [dict get $figures $first]
    set other [dict get $figures $second]
    if {![string is double -strict $one] || ![string is double -strict $other]} {
        error "$first and $second cannot be compared: '$one' against '$other'"
    }
    expr {abs($one - $other) > 0.3 * min(abs($one), abs($other))}
}

# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

proc slew_figures {} {
    run_deck slew.sp irv_lsup_conv1 {rise_slew_ps fall_slew_ps}
}

proc energy_figures {} {
    run_deck energy.sp irv_lsup_ccdcvs {vddh_rise_fj vddh_fall_fj vddl_rise_fj vddl_fall_fj load_fj}
}

proc static_figures {} {
    run_deck static.sp irv_lsup_conv2 {iddh_low_na iddl_low_na iddh_high_na iddl_high_na}
}

proc threshold_figures {} {
    run_deck threshold.sp irv_lsup_conv2 {threshold_up_v threshold_down_v}
}

# Both input states, each figure prefixed by its state
proc vddl_off_figures {} {
    set figures {}
    foreach state {low high} {
        dict for {name value} [run_deck vddl_off_$state.sp irv_lsup_dcvs {iddh_ua x_v}] {
            dict set figures ${state}_$name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Each deck at its point
# ------------------------------------------------------------------------------

test decks-1.1 {slew: rise and fall more than 30 percent apart} -body {
    set figures [slew_figures]
    apart $figures rise_slew_ps fall_slew_ps
} -result 1

test decks-1.2 {energy: edges and supplies more than 30 percent apart} -body {
    set figures [energy_figures]
    list [apart $figures vddh_rise_fj vddh_fall_fj] [apart $figures vddl_rise_fj vddl_fall_fj] \
        [apart $figures vddh_rise_fj vddl_rise_fj] [apart $figures vddh_fall_fj vddl_fall_fj]
} -result {1 1 1 1}

test decks-1.3 {static: input states and supplies more than 30 percent apart} -body {
    set figures [static_figures]
    list [apart $figures iddl_low_na iddl_high_na] \
        [apart $figures iddh_low_na iddl_low_na] [apart $figures iddh_high_na iddl_high_na]
} -result {1 1 1}

test decks-1.4 {threshold: up and down more than 30 percent apart} -body {
    set figures [threshold_figures]
    apart $figures threshold_up_v threshold_down_v
} -result 1

test decks-1.5 {VDDL off: input states more than 30 percent apart} -body {
    set figures [vddl_off_figures]
    list [apart $figures low_iddh_ua high_iddh_ua] [apart $figures low_x_v high_x_v]
} -result {1 1}

# ------------------------------------------------------------------------------
# Limits and inputs that must fail
# ------------------------------------------------------------------------------

test decks-2.1 {31 percent apart in both orders} -body {
    list [apart {a 1.31 b 1.0} a b] [apart {a 1.0 b 1.31} a b]
} -result {1 1}

test decks-2.2 {29 percent apart in both orders is too close} -body {
    list [apart {a 1.29 b 1.0} a b] [apart {a 1.0 b 1.29} a b]
} -result {0 0}

test decks-2.3 {figure that is no number cannot be compared} -body {
    apart {a failed b 1.0} a b
} -returnCodes error -result {a and b cannot be compared: 'failed' against '1.0'}

test decks-2.4 {missing extracted netlist fails} -body {
    run_deck slew.sp irv_lsup_none {rise_slew_ps fall_slew_ps}
} -returnCodes error -match glob -result {no netlist *build/extracted/irv_lsup_none.spice}

test decks-2.5 {failed measure fails} -body {
    write_file [file join $scratch failed.log] [join [list \
        "Error: measure  x_v  find(AT) : out of interval" \
        " .meas tran x_v find v(x) at=1.002m failed!" \
        "iddh_ua             =  5.62092e-07"] \n]\n
    check::read_log [file join $scratch failed.log] {iddh_ua x_v}
} -returnCodes error -match glob -result {x_v is printed 0 times in *failed.log}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
