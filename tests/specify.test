# ------------------------------------------------------------------------------
# specify.test         Liberty reader and generated Verilog models
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root char verilog.tcl]
set cases   [file join $root tests cases char]
set case    [file join $cases specify.lib]
set mux     [file join $cases specify_mux.lib]
set typical [file join $root lib irv_typ_1p2V_3p3V_25C.lib]

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-specify-[pid]]
file delete -force $scratch
file mkdir $scratch

source -encoding utf-8 [file join $root char liberty.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# A copy of the case with the first match of each pattern replaced
proc variant {args} {
    set text [read_file $::case]
    foreach {pattern replacement} $args {
        if {![regsub -- $pattern $text $replacement text]} {
            error "variant: no match for $pattern"
        }
    }
    set path [file join $::scratch variant-[incr ::variants].lib]
    write_file $path $text
    return $path
}

# Exit status, stderr and the files written
proc generate {liberty} {
    set outdir [file join $::scratch out-[incr ::runs]]
    set errors [file join $::scratch errors-$::runs]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $liberty $outdir 2> $errors} - options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set files [lsort [lmap path [glob -nocomplain -directory $outdir *] {file tail $path}]]
    list $status [string trim [read_file $errors]] $files $outdir
}

# Status, whether the message matches, and the number of files left
proc generate_fault {liberty pattern} {
    lassign [generate $liberty] status message files
    list [expr {$status != 0}] [string match $pattern $message] [llength $files]
}

proc model {liberty cell} {
    lassign [generate $liberty] status message files outdir
    if {$status} {
        error $message
    }
    read_file [file join $outdir $cell.v]
}

# Specify paths as input, output and delays, and a when condition in
# Liberty's spelling for a conditional path
proc paths {text} {
    set found {}
    foreach {- condition from to delays} [regexp -all -inline -line {^\s*(?:if \(([^()]*)\) )?\((\w+) => (\w+)\) = \(([^()]*)\);$} $text] {
        set path [list $from $to [lmap delay [split $delays ,] {string trim $delay}]]
        if {$condition ne ""} {
            lappend path [string map {~ ! " " ""} $condition]
        }
        lappend found $path
    }
    return $found
}

# Arc and table of each delay of a path, in Verilog's order
proc sources {count} {
    switch -- $count {
        2 {
            return {{combinational cell_rise} {combinational cell_fall}}
        }
        6 {
            return {{three_state_enable cell_rise} {three_state_enable cell_fall}
                {three_state_disable cell_rise} {three_state_enable cell_rise}
                {three_state_disable cell_fall} {three_state_enable cell_fall}}
        }
    }
    error "a path with $count delays"
}

proc arc_table {library cell output related type name {when ""}} {
    set found {}
    foreach timing [liberty::timings [liberty::pin [liberty::cell $library $cell] $output]] {
        set arc [liberty::arc $timing]
        set condition [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        if {$related in [dict get $arc related_pin] && [dict get $arc timing_type] eq $type && $condition eq $when} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$cell: [llength $found] $type arcs from $related to $output when '$when'"
    }
    liberty::table [lindex $found 0] $name
}

# Faults of each delay against the middle entry and the range of its table
proc delay_faults {library cell text tolerance} {
    set faults {}
    set paths [paths $text]
    if {![llength $paths]} {
        lappend faults "$cell has no specify path"
    }
    foreach path $paths {
        lassign $path from to delays when
        foreach delay $delays source [sources [llength $delays]] {
            lassign $source type name
            set table [arc_table $library $cell $to $from $type $name $when]
            set values [dict get $table values]
            set entries [concat {*}$values]
            set least [tcl::mathfunc::min {*}$entries]
            set greatest [tcl::mathfunc::max {*}$entries]
            set middle [lindex $values 2 2]
            set label "$cell ($from => $to) $type $name"
            if {[llength $values] != 5 || [llength [lindex $values 0]] != 5} {
                lappend faults "$label is not 5 by 5"
                continue
            }
            # Compared in whole micro-units, since binary floating point puts
            # 0.2365 - 0.236 a hair above 0.0005.
            if {abs(round($delay * 1e6) - round($middle * 1e6)) > round($tolerance * 1e6)} {
                lappend faults "$label reads $delay, the middle entry is $middle"
            }
            if {$delay < $least || $delay > $greatest} {
                lappend faults "$label reads $delay, outside $least to $greatest"
            }
        }
    }
    return $faults
}

# Module text with the specify block and the blank line ahead of it taken out
proc module_text {text} {
    regexp {(?s)\nmodule .*?\nendmodule\n} $text module
    regsub {(?s)\n\n    specify\n.*?    endspecify\n} $module "\n" module
    return $module
}

set variants 0
set runs 0

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test specify-1.1 {cells in file order, a tap with pg pins only} -body {
    set library [liberty::read $case]
    set tap [liberty::cell $library irv_tap]
    list [liberty::cells $library] [llength [liberty::pins $tap]] [llength [liberty::pg_pins $tap]]
} -result {{irv_inv_1 irv_lsup_1 irv_ebufn_2 irv_tap} 0 2}

test specify-1.2 {signal pins in file order, pg pins apart} -body {
    set library [liberty::read $case]
    set lsup [liberty::cell $library irv_lsup_1]
    set ebufn [liberty::cell $library irv_ebufn_2]
    list [lmap pin [liberty::pins $lsup] {liberty::name $pin}] \
        [lmap pin [liberty::pg_pins $lsup] {liberty::name $pin}] \
        [lmap pin [liberty::pins $ebufn] {liberty::name $pin}]
} -result {{A X} {VDDH VDDL VSS} {Z A TE_B}}

test specify-1.3 {pin attributes, quoted or not} -body {
    set library [liberty::read $case]
    set input [liberty::pin [liberty::cell $library irv_lsup_1] A]
    set output [liberty::pin [liberty::cell $library irv_ebufn_2] Z]
    list [liberty::attribute $input direction] [liberty::attribute $input input_signal_level] \
        [liberty::attribute $input capacitance] [liberty::attribute $output function] \
        [liberty::attribute $output three_state] [liberty::has $input three_state]
} -result {input VDDL 0.0024 A TE_B 0}

test specify-1.4 {timing groups with related pin, type and sense} -body {
    set library [liberty::read $case]
    set output [liberty::pin [liberty::cell $library irv_ebufn_2] Z]
    lmap timing [liberty::timings $output] {
        set arc [liberty::arc $timing]
        list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense]
    }
} -result {{A combinational positive_unate} {TE_B three_state_disable positive_unate} {TE_B three_state_enable negative_unate}}

test specify-1.5 {a table's indexes and rows, not transposed} -body {
    set library [liberty::read $case]
    set timing [lindex [liberty::timings [liberty::pin [liberty::cell $library irv_inv_1] Y]] 0]
    set table [liberty::table $timing cell_rise]
    set values [dict get $table values]
    list [dict get $table index_1] [dict get $table index_2] [llength $values] \
        [lindex $values 2 3] [lindex $values 3 2] [lindex $values 4 0]
} -result {{0.01 0.05 0.15 0.4 1.0} {0.001 0.004 0.008 0.014 0.02} 5 0.223 0.232 0.240}

test specify-1.6 {a table with no index of its own takes its template's} -body {
    set library [liberty::read $case]
    set power [lindex [liberty::groups [liberty::pin [liberty::cell $library irv_inv_1] A] internal_power] 0]
    set table [liberty::table $power rise_power]
    list [dict get $table index_1] [dict exists $table index_2] [dict get $table values]
} -result {{0.01 0.05 0.15 0.4 1.0} 0 {{0.900 0.901 0.902 0.903 0.904}}}

test specify-1.7 {complex attributes in file order} -body {
    set library [liberty::read $case]
    list [liberty::complex $library voltage_map] [liberty::complex $library capacitive_load_unit]
} -result {{{VDDH 3.3} {VDDL 1.2} {VSS 0.0}} {{1 pf}}}

test specify-1.8 {a missing attribute raises with file and line} -body {
    set library [liberty::read $case]
    liberty::attribute [liberty::pin [liberty::cell $library irv_inv_1] A] max_capacitance
} -returnCodes error -match glob -result {*/specify.lib:43: cell irv_inv_1 pin A has no max_capacitance}

test specify-1.9 {a missing table raises} -body {
    set library [liberty::read $case]
    set timing [lindex [liberty::timings [liberty::pin [liberty::cell $library irv_lsup_1] X]] 0]
    liberty::table $timing rise_transition
} -returnCodes error -match glob -result {*/specify.lib:*: cell irv_lsup_1 pin X timing has no rise_transition}

test specify-1.10 {a missing cell raises} -body {
    liberty::cell [liberty::read $case] irv_fill_1
} -returnCodes error -match glob -result {*/specify.lib:8: library irv_specify has no cell irv_fill_1}

# ------------------------------------------------------------------------------
# Reader faults
# ------------------------------------------------------------------------------

set small {library (small) {
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (t) {
          index_1 ("0.1, 0.2") ;
          index_2 ("1, 2, 3") ;
          values ("1, 2, 3", @
                  "4, 5, 6") ;
        }
      }
    }
  }
}
}

# A backslash would join the lines inside braces
set small [string map {@ \\} $small]

proc parse_small {from to} {
    set text [string map [list $from $to] $::small]
    if {$text eq $::small} {
        error "parse_small: no $from"
    }
    liberty::parse $text small.lib
}

test specify-2.1 {the small case reads} -body {
    set table [liberty::table [lindex [liberty::timings [liberty::pin [liberty::cell \
        [liberty::parse $small small.lib] c] Y]] 0] cell_rise]
    dict get $table values
} -result {{1 2 3} {4 5 6}}

test specify-2.2 {a group never closed fails at its line} -body {
    parse_small "      \}\n    \}\n  \}" "      \}\n    \}"
} -returnCodes error -result {small.lib:1: group library small is never closed}

test specify-2.3 {a brace that closes nothing fails at its line} -body {
    parse_small "  \}\n\}\n" "  \}\n\}\n\}\n"
} -returnCodes error -result "small.lib:15: '\}' closes no group"

test specify-2.4 {a non-numeric entry fails at its line} -body {
    parse_small {"4, 5, 6"} {"4, 5x, 6"}
} -returnCodes error -result {small.lib:9: values of cell c pin Y timing cell_rise t holds '5x', not a number}

test specify-2.5 {a row shorter than index_2 fails at its line} -body {
    parse_small {"4, 5, 6"} {"4, 5"}
} -returnCodes error -result {small.lib:9: a row of values of cell c pin Y timing cell_rise t has 2 entries, index_2 has 3 points}

test specify-2.6 {fewer rows than index_1 fails} -body {
    parse_small {index_1 ("0.1, 0.2")} {index_1 ("0.1, 0.2, 0.3")}
} -returnCodes error -result {small.lib:8: values of cell c pin Y timing cell_rise t has 2 rows, index_1 has 3 points}

test specify-2.7 {a non-numeric index fails} -body {
    parse_small {("1, 2, 3")} {("1, two, 3")}
} -returnCodes error -result {small.lib:7: index_2 of cell c pin Y timing cell_rise t holds 'two', not a number}

test specify-2.8 {an index that does not increase fails} -body {
    parse_small {("0.1, 0.2")} {("0.2, 0.1")}
} -returnCodes error -result {small.lib:6: index_1 of cell c pin Y timing cell_rise t does not increase (0.2, 0.1)}

test specify-2.9 {a missing semicolon fails} -body {
    parse_small {("1, 2, 3") ;} {("1, 2, 3")}
} -returnCodes error -result "small.lib:8: expected '\{' or ';' after index_2 (...), found 'values'"

test specify-2.10 {an unterminated comment fails} -body {
    parse_small "  cell (c) \{" "  /* cell\n  cell (c) \{"
} -returnCodes error -result {small.lib:2: unterminated comment or stray '/'}

test specify-2.11 {an unterminated string fails} -body {
    parse_small {("1, 2, 3") ;} {("1, 2, 3) ;}
} -returnCodes error -match glob -result {small.lib:*: *}

test specify-2.12 {an attribute given twice fails} -body {
    parse_small "    pin (Y) \{" "    pin (Y) \{\n      direction : output ;\n      direction : input ;"
} -returnCodes error -result {small.lib:5: direction is given twice in cell c pin Y}

test specify-2.13 {a missing file fails} -body {
    liberty::read [file join $scratch none.lib]
} -returnCodes error -match glob -result {no file *none.lib}

test specify-2.14 {text after the library group fails} -body {
    liberty::parse "$small\nlibrary (other) \{\n\}\n" small.lib
} -returnCodes error -result {small.lib: the file must hold exactly one library group}

# ------------------------------------------------------------------------------
# Generated models
# ------------------------------------------------------------------------------

test specify-3.1 {one model for every cell} -body {
    lrange [generate $case] 0 2
} -result {0 {} {irv_ebufn_2.v irv_inv_1.v irv_lsup_1.v irv_tap.v}}

test specify-3.2 {the inverter's model} -body {
    model $case irv_inv_1
} -result [join {
    {// -----------------------------------------------------------------------------}
    {// irv_inv_1.v          Inverter, 1x drive, 3.3 V row}
    {// -----------------------------------------------------------------------------}
    {// Generated by char/verilog.tcl (make lib) from specify.lib; do not edit.}
    {// Each delay is the entry at point 3 of both table axes, in ns.}
    {}
    {`timescale 1ns / 1ps}
    {`celldefine}
    {module irv_inv_1 (A, Y);}
    {    input  A;}
    {    output Y;}
    {}
    {    not (Y, A);}
    {}
    {    specify}
    {        (A => Y) = (0.222, 0.122);}
    {    endspecify}
    {endmodule}
    {`endcelldefine}
    {}} \n]

test specify-3.3 {delays are the middle entries of the right tables} -body {
    lassign [generate $case] status message files outdir
    lmap file $files {paths [read_file [file join $outdir $file]]}
} -result {{{A Z {1.122 1.222}} {TE_B Z {1.522 1.622 1.722 1.522 1.822 1.622}}} {{A Y {0.222 0.122}}} {{A X {0.522 0.622}}} {}}

test specify-3.4 {each delay is its table's [2][2] entry and within its range, read back} -body {
    lassign [generate $case] status message files outdir
    set library [liberty::read $case]
    set faults {}
    foreach cell {irv_inv_1 irv_lsup_1 irv_ebufn_2} {
        lappend faults {*}[delay_faults $library $cell [read_file [file join $outdir $cell.v]] 1e-9]
    }
    set faults
} -result {}

test specify-3.5 {rise and fall kept apart, with rise the slower and the faster} -body {
    lassign [generate $case] status message files outdir
    lassign [lindex [paths [read_file [file join $outdir irv_inv_1.v]]] 0 2] inv_rise inv_fall
    lassign [lindex [paths [read_file [file join $outdir irv_lsup_1.v]]] 0 2] lsup_rise lsup_fall
    list [expr {$inv_rise > $inv_fall}] [expr {$lsup_rise < $lsup_fall}] $inv_rise $lsup_rise
} -result {1 1 0.222 0.522}

test specify-3.6 {enable and disable, 0->Z and 1->Z not swapped} -body {
    lassign [generate $case] status message files outdir
    lassign [lindex [paths [read_file [file join $outdir irv_ebufn_2.v]]] 1 2] t01 t10 t0z tz1 t1z tz0
    list from_z [list $tz1 $tz0] to_z [list $t0z $t1z] driven [list $t01 $t10]
} -result {from_z {1.522 1.622} to_z {1.722 1.822} driven {1.522 1.622}}

test specify-3.7 {a delay off the middle entry is found} -body {
    lassign [generate $case] status message files outdir
    set text [string map {0.222 0.223} [read_file [file join $outdir irv_inv_1.v]]]
    delay_faults [liberty::read $case] irv_inv_1 $text 0.0005
} -result {{irv_inv_1 (A => Y) combinational cell_rise reads 0.223, the middle entry is 0.222}}

test specify-3.7b {a delay 0.5 ps off the middle entry is kept, 0.6 ps off is found} -body {
    lassign [generate $case] status message files outdir
    set text [read_file [file join $outdir irv_inv_1.v]]
    lmap changed {0.2225 0.2226 0.2215 0.2214} {
        llength [delay_faults [liberty::read $case] irv_inv_1 [string map [list 0.222 $changed] $text] 0.0005]
    }
} -result {0 1 0 1}

test specify-3.8 {pg pins are no ports, inputs come ahead of outputs} -body {
    set lsup [model $case irv_lsup_1]
    set ebufn [model $case irv_ebufn_2]
    list [regexp -inline -line {^module.*$} $lsup] [regexp -inline -line {^module.*$} $ebufn] \
        [regexp {VDD|VSS} [module_text $lsup]]
} -result {{{module irv_lsup_1 (A, X);}} {{module irv_ebufn_2 (A, TE_B, Z);}} 0}

test specify-3.9 {gate primitives from function and three_state} -body {
    set found {}
    foreach liberty [list $case \
            [variant {three_state : "TE_B"} {three_state : "!TE_B"}] \
            [variant {function : "A" ;(\s*three_state)} {function : "!A" ;\1}] \
            [variant {function : "A" ;(\s*three_state : )"TE_B"} {function : "A'" ;\1"TE_B'"}]] {
        lappend found [regexp -inline -line {^    \w+ \(Z, .*$} [model $liberty irv_ebufn_2]]
    }
    set found
} -result {{{    bufif0 (Z, A, TE_B);}} {{    bufif1 (Z, A, TE_B);}} {{    notif0 (Z, A, TE_B);}} {{    notif1 (Z, A, TE_B);}}}

test specify-3.10 {ports and bodies of the committed models are kept} -body {
    set differ {}
    foreach cell {irv_inv_1 irv_lsup_1 irv_tap} {
        set committed [module_text [read_file [file join $root verilog $cell.v]]]
        if {[module_text [model $case $cell]] ne $committed} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test specify-3.11 {a cell with no signal pin gets an empty module} -body {
    module_text [model $case irv_tap]
} -result "\nmodule irv_tap ();\nendmodule\n"

# ------------------------------------------------------------------------------
# Generator faults
# ------------------------------------------------------------------------------

test specify-4.1 {a missing Liberty file fails} -body {
    generate_fault [file join $scratch none.lib] {verilog.tcl: no file *none.lib}
} -result {1 1 0}

test specify-4.2 {a group never closed fails} -body {
    generate_fault [variant {(values \([^;]*;\n)\s*\}\n} {\1}] {verilog.tcl: *variant-*.lib:8: group library irv_specify is never closed}
} -result {1 1 0}

test specify-4.3 {a brace that closes nothing fails} -body {
    generate_fault [variant {(\n  cell \(irv_tap\))} "\n\}\\1"] {verilog.tcl: *variant-*.lib:*: '\}' closes no group}
} -result {1 1 0}

test specify-4.4 {a non-numeric entry fails} -body {
    generate_fault [variant {0\.221, 0\.222} {0.221, 0.2x2}] {verilog.tcl: *variant-*.lib:78: values of cell irv_inv_1 pin Y timing cell_rise delay_5x5 holds '0.2x2', not a number}
} -result {1 1 0}

test specify-4.5 {values shorter than the index fail} -body {
    generate_fault [variant {"0.220, 0.221, 0.222, 0.223, 0.224"} {"0.220, 0.221, 0.222, 0.223"}] \
        {verilog.tcl: *variant-*.lib:78: a row of values of cell irv_inv_1 pin Y timing cell_rise delay_5x5 has 4 entries, index_2 has 5 points}
} -result {1 1 0}

test specify-4.6 {a cell missing cell_fall fails} -body {
    generate_fault [variant {\n\s*cell_fall \(delay_5x5\) \{[^{}]*\}} {}] \
        {verilog.tcl: *variant-*.lib:*: cell irv_inv_1 pin Y timing has no cell_fall}
} -result {1 1 0}

test specify-4.7 {an enable arc missing cell_rise fails} -body {
    generate_fault [variant {(three_state_enable[^\}]*\}\n)\s*cell_rise \(delay_5x5\) \{[^{}]*\}} {\1}] \
        {verilog.tcl: *variant-*.lib:*: cell irv_ebufn_2 pin Z timing has no cell_rise}
} -result {1 1 0}

test specify-4.8 {a table of 4 by 5 fails} -body {
    generate_fault [variant \
            {index_1 \("0.01, 0.05, 0.15, 0.4, 1.0"\) ;(\s*index_2 [^\n]*\s*values \("0\.200)} {index_1 ("0.01, 0.05, 0.15, 0.4") ;\1} \
            {, \\\n\s*"0\.240, 0\.241, 0\.242, 0\.243, 0\.244"} {}] \
        {verilog.tcl: *variant-*.lib:*: cell irv_inv_1 pin Y timing cell_rise delay_5x5 is 4 by 5, not 5 by 5}
} -result {1 1 0}

test specify-4.9 {a cell without a description fails} -body {
    generate_fault [variant {cell \(irv_tap\)} {cell (irv_nocell_1)}] {verilog.tcl: irv_nocell_1 has no description in char/verilog.tcl}
} -result {1 1 0}

test specify-4.10 {a three-state output with a function of two inputs fails} -body {
    generate_fault [variant {function : "A" ;(\s*three_state)} {function : "A\&TE_B" ;\1}] {verilog.tcl: *function "A&TE_B", and only a buffer or inverter function is handled here}
} -result {1 1 0}

test specify-4.10b {a function naming a pin that is no input fails} -body {
    generate_fault [variant {function : "A" ;} {function : "A\&TE_B" ;}] {verilog.tcl: *irv_lsup_1 pin X has function "A&TE_B", and TE_B is no input pin of the cell}
} -result {1 1 0}

test specify-4.11 {a disable arc without its enable arc fails} -body {
    generate_fault [variant {three_state_enable} {combinational}] \
        {verilog.tcl: *cell irv_ebufn_2 pin Z has arcs combinational three_state_disable from TE_B*}
} -result {1 1 0}

test specify-4.12 {a time unit other than ns or ps fails} -body {
    generate_fault [variant {"1ns"} {"1us"}] {verilog.tcl: *library irv_specify has time_unit 1us*}
} -result {1 1 0}

test specify-4.13 {a missing argument fails with the usage} -body {
    set status [catch {exec [info nameofexecutable] $script $case 2>@1} output]
    list $status $output
} -result {1 {usage: tclsh char/verilog.tcl LIBERTY OUTDIR
child process exited abnormally}}

# ------------------------------------------------------------------------------
# Committed models
# ------------------------------------------------------------------------------

# Fails while lib/ holds no typical Liberty
# ------------------------------------------------------------------------------
# Functions of several inputs, constants and conditional arcs
# ------------------------------------------------------------------------------

# A copy of the mux case with the first match of each pattern replaced
proc mux_variant {args} {
    set saved $::case
    set ::case $::mux
    try {
        variant {*}$args
    } finally {
        set ::case $saved
    }
}

test specify-6.1 {the multiplexer's model, with a conditional path for each S arc} -body {
    model $mux irv_mux2_1
} -result [join {
    {// -----------------------------------------------------------------------------}
    {// irv_mux2_1.v         Two-input multiplexer, 1x drive, 3.3 V row}
    {// -----------------------------------------------------------------------------}
    {// Generated by char/verilog.tcl (make lib) from specify_mux.lib; do not edit.}
    {// Each delay is the entry at point 3 of both table axes, in ns.}
    {}
    {`timescale 1ns / 1ps}
    {`celldefine}
    {module irv_mux2_1 (A0, A1, S, X);}
    {    input  A0;}
    {    input  A1;}
    {    input  S;}
    {    output X;}
    {}
    {    assign X = (~S & A0) | (S & A1);}
    {}
    {    specify}
    {        (A0 => X) = (2.022, 2.122);}
    {        (A1 => X) = (2.222, 2.322);}
    {        if (~A0 & A1) (S => X) = (2.422, 2.522);}
    {        if (A0 & ~A1) (S => X) = (2.622, 2.722);}
    {    endspecify}
    {endmodule}
    {`endcelldefine}
    {}} \n]

test specify-6.2 {each conditional delay is the middle entry of the table with its when, read back} -body {
    lassign [generate $mux] status message files outdir
    delay_faults [liberty::read $mux] irv_mux2_1 [read_file [file join $outdir irv_mux2_1.v]] 1e-9
} -result {}

test specify-6.3 {the two S arcs listed in the other order keep their own delays} -body {
    set swapped [mux_variant {when : "!A0&A1"} {when : "A0\&!A1x"} {when : "A0&!A1"} {when : "!A0\&A1"} {A0&!A1x} {A0\&!A1}]
    set found [lsearch -all -inline [paths [model $swapped irv_mux2_1]] S*]
    list $found [delay_faults [liberty::read $swapped] irv_mux2_1 [model $swapped irv_mux2_1] 1e-9]
} -result {{{S X {2.422 2.522} A0&!A1} {S X {2.622 2.722} !A0&A1}} {}}

# The S tables lie 0.2 ns apart, so each of the four delays is both off its
# middle entry and outside its table.
test specify-6.4 {delays read against the other S arc are found} -body {
    set text [string map {{if (~A0 & A1)} {if (A0 & ~A1)} {if (A0 & ~A1)} {if (~A0 & A1)}} [model $mux irv_mux2_1]]
    set faults [delay_faults [liberty::read $mux] irv_mux2_1 $text 0.0005]
    list [llength $faults] [lsort -unique [lmap fault $faults {lrange $fault 0 5}]]
} -result {8 {{irv_mux2_1 (S => X) combinational cell_fall} {irv_mux2_1 (S => X) combinational cell_rise}}}

test specify-6.5 {tie cells assign a constant and have no specify block} -body {
    list [module_text [model $mux irv_tiehi]] [module_text [model $mux irv_tielo]]
} -result [list "\nmodule irv_tiehi (L_HI);\n    output L_HI;\n\n    assign L_HI = 1'b1;\nendmodule\n" \
    "\nmodule irv_tielo (L_LO);\n    output L_LO;\n\n    assign L_LO = 1'b0;\nendmodule\n"]

test specify-6.6 {Liberty operators become Verilog ones, with xor ahead of and ahead of or} -body {
    source -encoding utf-8 $script
    lmap function {{A0 + B * C} {!(A0 | B)'} {A0' * B'} {A0 ^ B & C} {A0 & B ^ C + D} {(A0+B)*(C+D)} {1} {!0}} {
        verilog::expression {} function $function {A0 B C D}
    }
} -result {{A0 | B & C} {~~(A0 | B)} {~A0 & ~B} {(A0 ^ B) & C} {A0 & (B ^ C) | D} {(A0 | B) & (C | D)} 1'b1 ~1'b0}

test specify-6.7 {a garbled function fails at its fault and writes no model} -body {
    lmap function {{(!S\&A0} {!S\&\&A0} {(!S\&A0)|(S\&A2)} {S\&A0 S} {S#A0}} {
        generate_fault [mux_variant {function : "[^"]*"} "function : \"$function\""] {verilog.tcl: *cell irv_mux2_1 pin X has function*}
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test specify-6.8 {two S arcs with the same when, or one with and one without, fail} -body {
    list [generate_fault [mux_variant {when : "A0&!A1"} {when : "!A0\&A1"}] {verilog.tcl: *is a second combinational arc from S when !A0&A1}] \
        [generate_fault [mux_variant {\n\s*when : "A0&!A1" ;} {}] {verilog.tcl: *has arcs from S with and without a when condition*}]
} -result {{1 1 0} {1 1 0}}

test specify-6.9 {a when condition on an enable arc fails} -body {
    generate_fault [variant {(timing_type : three_state_enable ;)} {\1 when : "A" ;}] {verilog.tcl: *is a three_state_enable arc with a when condition*}
} -result {1 1 0}

test specify-5.1 {committed specify delays are the typical Liberty's middle entries, to 0.5 ps} -body {
    set library [liberty::read $typical]
    set faults {}
    set timed 0
    foreach path [lsort [glob -nocomplain -directory [file join $root verilog] irv_*.v]] {
        set text [read_file $path]
        if {[string first specify $text] < 0} {
            continue
        }
        incr timed
        lappend faults {*}[delay_faults $library [file rootname [file tail $path]] $text 0.0005]
    }
    foreach cell [liberty::cells $library] {
        set arcs 0
        foreach pin [liberty::pins [liberty::cell $library $cell]] {
            incr arcs [llength [liberty::timings $pin]]
        }
        set path [file join $root verilog $cell.v]
        if {$arcs && (![file exists $path] || [string first specify [read_file $path]] < 0)} {
            lappend faults "$cell has arcs in the typical Liberty, and verilog/$cell.v no specify block"
        }
    }
    list $timed $faults
} -match glob -result {[1-9]* {}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
