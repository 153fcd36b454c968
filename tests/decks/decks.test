# ------------------------------------------------------------------------------
# decks.test           Check decks and the study sweep on the extracted candidates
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

source -encoding utf-8 [file join $root study check compare.tcl]
source -encoding utf-8 [file join $root study sweep.tcl]

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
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

# The sweep's deck and reading at one point, in a run folder of its own
proc run_sweep {kind cell conditions} {
    set netlist [file join $::extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set folder [file join $::scratch sweep $cell [sweep::case_name $kind $conditions]]
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder dut.spice]
    file copy -force $netlist $copy
    sweep::check_netlist $cell $copy
    write_file [file join $folder .spiceinit] [sweep::spiceinit]
    write_file [file join $folder run.sp] [sweep::deck $kind $cell $copy $conditions]
    exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"
    set figures [sweep::figures $kind [file join $folder run.log]]
    puts "sweep $kind [sweep::case_name $kind $conditions] on $cell: [dict remove $figures curve_up curve_down]"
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

# converts.sp at one VDDL, with the point written beside it
proc converts_at {vddl} {
    set netlist [file join $::extracted irv_lsup_dcvs.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set folder [run_folder converts_$vddl]
    file copy -force $netlist [file join $folder dut.spice]
    file copy -force [file join $::root study check converts.sp] $folder
    write_file [file join $folder vddl.spice] ".param vlow=$vddl\n"
    exec sh -c "cd [list $folder] && ngspice -b converts.sp > run.log 2>&1"
    set figures [check::read_log [file join $folder run.log] {converts x_high x_low}]
    puts "converts.sp at $vddl V: $figures"
    return $figures
}

# Lowest converting VDDL of a cell and corner in study/lowest.csv
proc lowest_vddl {path cell corner} {
    if {![file isfile $path]} {
        error "no $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set header {}
    foreach line $lines {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line ,]
        if {![llength $header]} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "unreadable line '$line' in $path"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name $value
        }
        if {[dict get $row cell] eq $cell && [dict get $row corner] eq $corner} {
            lappend found [dict get $row lowest_vddl_v]
        }
    }
    if {[llength $found] != 1} {
        error "$cell at $corner has [llength $found] rows in $path"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$cell at $corner reads '$value' in $path"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Sweep runs at the decks' points
# ------------------------------------------------------------------------------
# The VDDL-off decks lower gmin to 1e-15, and the sweep is given the same. Its
# own 1e-18 gives the same figures at 10 ms on four digits.

proc sweep_slew {} {
    run_sweep transient irv_lsup_conv1 {corner tt temp 125 vddl 1.08 vddh 3.3 load_ff 5}
}

proc sweep_energy {} {
    run_sweep transient irv_lsup_ccdcvs {corner tt temp 25 vddl 1.2 vddh 3.3 load_ff 100}
}

proc sweep_static {} {
    set figures {}
    foreach state {low high} {
        set conditions [dict create corner tt temp 125 vddl 1.2 vddh 3.3 state $state]
        dict for {name value} [run_sweep static irv_lsup_conv2 $conditions] {
            dict set figures ${state}_$name $value
        }
    }
    return $figures
}

proc sweep_threshold {} {
    dict filter [run_sweep transfer irv_lsup_conv2 {corner ss temp 25 vddl 1.0 vddh 3.3}] key threshold_*
}

proc sweep_vddl_off {} {
    set figures {}
    foreach state {low high} {
        set conditions [dict create corner tt temp 25 vddl 1.2 vddh 3.3 state $state gmin 1e-15]
        dict for {name value} [run_sweep vddl_off irv_lsup_dcvs $conditions] {
            dict set figures ${state}_$name $value
        }
    }
    return $figures
}

# Sweep figure and deck figure of each pair. Every name ends in its unit, and
# the units of all pairs agree, so no figure is scaled.
array set pairs {
    slew {
        rise_slew_ps        rise_slew_ps
        fall_slew_ps        fall_slew_ps
    }
    energy {
        e_vddh_rise_fj      vddh_rise_fj
        e_vddh_fall_fj      vddh_fall_fj
        e_vddl_rise_fj      vddl_rise_fj
        e_vddl_fall_fj      vddl_fall_fj
        load_fj             load_fj
    }
    static {
        low_iddh_na         iddh_low_na
        low_iddl_na         iddl_low_na
        high_iddh_na        iddh_high_na
        high_iddl_na        iddl_high_na
    }
    threshold {
        threshold_up_v      threshold_up_v
        threshold_down_v    threshold_down_v
    }
    vddl_off {
        low_iddh_10ms_ua    low_iddh_ua
        low_x_10ms_v        low_x_v
        high_iddh_10ms_ua   high_iddh_ua
        high_x_10ms_v       high_x_v
    }
}

# Arguments of check::disagree for one kind, sweep first, in the order of its pairs
proc paired {kind sweep deck} {
    set from_sweep {}
    set from_deck {}
    foreach {name other} $::pairs($kind) {
        if {[lindex [split $name _] end] ne [lindex [split $other _] end]} {
            error "$name and $other are in different units"
        }
        lappend from_sweep $name [dict get $sweep $name]
        lappend from_deck $other [dict get $deck $other]
    }
    list $from_sweep $from_deck
}

# Figures with the values of each pair of names exchanged
proc swapped {figures names} {
    set result $figures
    foreach {one other} $names {
        dict set result $one [dict get $figures $other]
        dict set result $other [dict get $figures $one]
    }
    return $result
}

proc doubled {figures name} {
    dict set figures $name [expr {2 * [dict get $figures $name]}]
}

# ------------------------------------------------------------------------------
# Each deck at its point
# ------------------------------------------------------------------------------

test decks-1.1 {slew: rise and fall more than 30 percent apart} -body {
    set deck(slew) [slew_figures]
    apart $deck(slew) rise_slew_ps fall_slew_ps
} -result 1

test decks-1.2 {energy: edges and supplies more than 30 percent apart} -body {
    set deck(energy) [energy_figures]
    set figures $deck(energy)
    list [apart $figures vddh_rise_fj vddh_fall_fj] [apart $figures vddl_rise_fj vddl_fall_fj] \
        [apart $figures vddh_rise_fj vddl_rise_fj] [apart $figures vddh_fall_fj vddl_fall_fj]
} -result {1 1 1 1}

test decks-1.3 {static: input states and supplies more than 30 percent apart} -body {
    set deck(static) [static_figures]
    set figures $deck(static)
    list [apart $figures iddl_low_na iddl_high_na] \
        [apart $figures iddh_low_na iddl_low_na] [apart $figures iddh_high_na iddl_high_na]
} -result {1 1 1}

test decks-1.4 {threshold: up and down more than 30 percent apart} -body {
    set deck(threshold) [threshold_figures]
    apart $deck(threshold) threshold_up_v threshold_down_v
} -result 1

test decks-1.5 {VDDL off: input states more than 30 percent apart} -body {
    set deck(vddl_off) [vddl_off_figures]
    set figures $deck(vddl_off)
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
        " .meas tran x_v find v(x) at=10.002m failed!" \
        "iddh_ua             =  5.62092e-07"] \n]\n
    check::read_log [file join $scratch failed.log] {iddh_ua x_v}
} -returnCodes error -match glob -result {x_v is printed 0 times in *failed.log}

test decks-2.6 {missing sweep log fails} -body {
    sweep::figures static [file join $scratch none.log]
} -returnCodes error -match glob -result {no log *none.log}

test decks-2.7 {garbled sweep log fails} -body {
    write_file [file join $scratch garbled.log] [join [list \
        "  Measurements for Transient Analysis" \
        "" \
        "i_vddh              =  -2.069555e-10 from=  9.000000e-05 to=  1.000000e-04" \
        "i_vddl              =  -3.56387x-11 from=  9.000000e-05 to=  1.000000e-04" \
        "x_end               =  2.504670e-07" \
        "vddh_v              =  3.30000e+00" \
        "" \
        "Total analysis time (seconds) = 0.0540894"] \n]\n
    sweep::figures static [file join $scratch garbled.log]
} -returnCodes error -match glob -result {i_vddl reads '-3.56387x-11' in *garbled.log}

test decks-2.8 {pair in different units cannot be compared} -body {
    set pairs(units) {rise_slew_ps rise_slew_ns}
    paired units {rise_slew_ps 147.3} {rise_slew_ns 0.147}
} -cleanup {
    unset pairs(units)
} -returnCodes error -result {rise_slew_ps and rise_slew_ns are in different units}

# ------------------------------------------------------------------------------
# Sweep against deck
# ------------------------------------------------------------------------------

test decks-3.1 {slew: sweep and deck agree within 10 percent} -body {
    set sweep(slew) [sweep_slew]
    check::disagree {*}[paired slew $sweep(slew) $deck(slew)]
} -result {}

test decks-3.2 {slew: the sweep's rise and fall swapped disagree} -body {
    check::disagree {*}[paired slew [swapped $sweep(slew) {rise_slew_ps fall_slew_ps}] $deck(slew)]
} -result {rise_slew_ps fall_slew_ps}

test decks-3.3 {slew: a rise twice too slow disagrees} -body {
    check::disagree {*}[paired slew [doubled $sweep(slew) rise_slew_ps] $deck(slew)]
} -result rise_slew_ps

test decks-4.1 {energy: sweep and deck agree within 10 percent} -body {
    set sweep(energy) [sweep_energy]
    check::disagree {*}[paired energy $sweep(energy) $deck(energy)]
} -result {}

test decks-4.2 {energy: the sweep's VDDH and VDDL swapped disagree} -body {
    set figures [swapped $sweep(energy) {e_vddh_rise_fj e_vddl_rise_fj e_vddh_fall_fj e_vddl_fall_fj}]
    check::disagree {*}[paired energy $figures $deck(energy)]
} -result {e_vddh_rise_fj e_vddh_fall_fj e_vddl_rise_fj e_vddl_fall_fj}

test decks-4.3 {energy: the sweep's rise and fall swapped disagree} -body {
    set figures [swapped $sweep(energy) {e_vddh_rise_fj e_vddh_fall_fj e_vddl_rise_fj e_vddl_fall_fj}]
    check::disagree {*}[paired energy $figures $deck(energy)]
} -result {e_vddh_rise_fj e_vddh_fall_fj e_vddl_rise_fj e_vddl_fall_fj}

test decks-4.4 {energy: a VDDH rise energy twice too large disagrees} -body {
    check::disagree {*}[paired energy [doubled $sweep(energy) e_vddh_rise_fj] $deck(energy)]
} -result e_vddh_rise_fj

test decks-5.1 {static: sweep and deck agree within 10 percent} -body {
    set sweep(static) [sweep_static]
    check::disagree {*}[paired static $sweep(static) $deck(static)]
} -result {}

# The VDDH leakage is nearly the same in both states, so only VDDL tells them apart
test decks-5.2 {static: the sweep's input states swapped disagree on VDDL} -body {
    set figures [swapped $sweep(static) {low_iddh_na high_iddh_na low_iddl_na high_iddl_na}]
    check::disagree {*}[paired static $figures $deck(static)]
} -result {low_iddl_na high_iddl_na}

test decks-5.3 {static: the sweep's VDDH and VDDL swapped disagree} -body {
    set figures [swapped $sweep(static) {low_iddh_na low_iddl_na high_iddh_na high_iddl_na}]
    check::disagree {*}[paired static $figures $deck(static)]
} -result {low_iddh_na low_iddl_na high_iddh_na high_iddl_na}

test decks-5.4 {static: a VDDL current with A high twice too large disagrees} -body {
    check::disagree {*}[paired static [doubled $sweep(static) high_iddl_na] $deck(static)]
} -result high_iddl_na

test decks-6.1 {threshold: sweep and deck agree within 10 percent} -body {
    set sweep(threshold) [sweep_threshold]
    check::disagree {*}[paired threshold $sweep(threshold) $deck(threshold)]
} -result {}

test decks-6.2 {threshold: the sweep's up and down swapped disagree} -body {
    set figures [swapped $sweep(threshold) {threshold_up_v threshold_down_v}]
    check::disagree {*}[paired threshold $figures $deck(threshold)]
} -result {threshold_up_v threshold_down_v}

test decks-6.3 {threshold: an up threshold twice too high disagrees} -body {
    check::disagree {*}[paired threshold [doubled $sweep(threshold) threshold_up_v] $deck(threshold)]
} -result threshold_up_v

test decks-7.1 {VDDL off: sweep and deck agree within 10 percent at 10 ms} -body {
    set sweep(vddl_off) [sweep_vddl_off]
    check::disagree {*}[paired vddl_off $sweep(vddl_off) $deck(vddl_off)]
} -result {}

test decks-7.2 {VDDL off: the sweep's input states swapped disagree} -body {
    set figures [swapped $sweep(vddl_off) {low_iddh_10ms_ua high_iddh_10ms_ua low_x_10ms_v high_x_10ms_v}]
    check::disagree {*}[paired vddl_off $figures $deck(vddl_off)]
} -result {low_iddh_10ms_ua low_x_10ms_v high_iddh_10ms_ua high_x_10ms_v}

# X of the low state is near 0 V, where a factor means nothing
test decks-7.3 {VDDL off: a VDDH current with A high twice too large disagrees} -body {
    check::disagree {*}[paired vddl_off [doubled $sweep(vddl_off) high_iddh_10ms_ua] $deck(vddl_off)]
} -result high_iddh_10ms_ua

# ------------------------------------------------------------------------------
# Lowest converting VDDL against converts.sp
# ------------------------------------------------------------------------------
# The bisection's result must convert and 10 mV below it must not, so a last
# step taken the wrong way or a swapped sense fails here.

set lowest [lowest_vddl [file join $root study lowest.csv] irv_lsup_dcvs tt]

test decks-8.1 {the sweep's lowest VDDL converts in converts.sp} -body {
    expr {[dict get [converts_at $lowest] converts] == 1}
} -result 1

test decks-8.2 {10 mV below the sweep's lowest VDDL does not convert} -body {
    expr {[dict get [converts_at [format %.2f [expr {$lowest - 0.01}]]] converts] == 0}
} -result 1

test decks-8.3 {a missing lowest VDDL table fails} -body {
    lowest_vddl [file join $scratch none.csv] irv_lsup_dcvs tt
} -returnCodes error -match glob -result {no *none.csv}

test decks-8.4 {a lowest VDDL that is no number fails} -body {
    write_file [file join $scratch lowest.csv] "cell,corner,lowest_vddl_v\nirv_lsup_dcvs,tt,no switch\n"
    lowest_vddl [file join $scratch lowest.csv] irv_lsup_dcvs tt
} -returnCodes error -match glob -result {irv_lsup_dcvs at tt reads 'no switch' in *lowest.csv}

test decks-8.5 {a cell with no row fails} -body {
    lowest_vddl [file join $scratch lowest.csv] irv_lsup_dcvs ss
} -returnCodes error -match glob -result {irv_lsup_dcvs at ss has 0 rows in *}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
