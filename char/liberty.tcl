# ------------------------------------------------------------------------------
# liberty.tcl          Liberty reader for the generators and checks
# ------------------------------------------------------------------------------

package require Tcl 8.6

# Comment, string, continuation, space, mark, word with its bus range, or a stray character
namespace eval liberty {
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|\\[ \t]*\r?\n|\s+|[{}();:,]|(?:[^\s{}();:,"\\/\[]|\[[^\]\s]*\])+|.}
}

# ------------------------------------------------------------------------------
# Tokens
# ------------------------------------------------------------------------------

# Each token is a kind (word, string or mark), its text and its line
proc liberty::tokens {text path} {
    variable token_pattern
    set tokens {}
    set line 1
    foreach pair [regexp -all -inline -indices -- $token_pattern $text] {
        lassign $pair first last
        set token [string range $text $first $last]
        set start $line
        set head [string index $token 0]
        if {$head in {"\"" "/" "\\"} || [string is space $head]} {
            incr line [regexp -all {\n} $token]
        }
        if {[string is space $head]} {
            continue
        }
        switch -- $head {
            "/" {
                if {[string length $token] == 1} {
                    error "$path:$start: unterminated comment or stray '/'"
                }
            }
            "\\" {
                if {[string length $token] == 1} {
                    error "$path:$start: backslash not at the end of a line"
                }
            }
            "\"" {
                if {[string length $token] == 1} {
                    error "$path:$start: unterminated string"
                }
                regsub -all {\\[ \t]*\r?\n} [string range $token 1 end-1] " " value
                lappend tokens [list string $value $start]
            }
            "\{" - "\}" - "(" - ")" - ":" - ";" - "," {
                lappend tokens [list mark $token $start]
            }
            default {
                lappend tokens [list word $token $start]
            }
        }
    }
    return $tokens
}

# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

proc liberty::new_group {type arguments path line parent} {
    set label [string trim "$type [join $arguments {, }]"]
    if {$parent eq "" || [dict get $parent type] in {"" library}} {
        set context [list $label]
    } else {
        set context [concat [dict get $parent context] [list $label]]
    }
    dict create type $type args $arguments file $path line $line context $context \
        attributes {} complex {} groups {}
}

# Next token, or an error at the end of the file
proc liberty::take {tokens positionName path what} {
    upvar 1 $positionName position
    if {$position >= [llength $tokens]} {
        set last [lindex $tokens end 2]
        error "$path:[expr {$last eq "" ? 1 : $last}]: file ends where $what was expected"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty::expect {tokens positionName path mark context} {
    upvar 1 $positionName position
    lassign [take $tokens position $path "'$mark'"] kind text line
    if {$kind ne "mark" || $text ne $mark} {
        error "$path:$line: expected '$mark' $context, found '$text'"
    }
}

proc liberty::parse {text path} {
    set tokens [tokens $text $path]
    set position 0
    set stack [list [new_group "" {} $path 1 ""]]

    while {$position < [llength $tokens]} {
        lassign [take $tokens position $path "a statement"] kind name line

        # Group end
        if {$kind eq "mark" && $name eq "\}"} {
            if {[llength $stack] < 2} {
                error "$path:$line: '\}' closes no group"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
            continue
        }
        if {$kind ne "word"} {
            error "$path:$line: expected an attribute or group name, found '$name'"
        }

        lassign [take $tokens position $path "':' or '(' after $name"] kind text
        if {$kind ne "mark" || $text ni {: (}} {
            error "$path:$line: expected ':' or '(' after $name, found '$text'"
        }

        # Simple attribute
        if {$text eq ":"} {
            lassign [take $tokens position $path "the value of $name"] kind value
            if {$kind eq "mark"} {
                error "$path:$line: $name has no value"
            }
            expect $tokens position $path ";" "after the value of $name"
            set group [lindex $stack end]
            if {[dict exists $group attributes $name]} {
                error "$path:$line: $name is given twice in [join [dict get $group context] { }]"
            }
            dict set group attributes $name [list $value $line]
            lset stack end $group
            continue
        }

        # Arguments
        set arguments {}
        set lines {}
        lassign [take $tokens position $path "the arguments of $name"] kind text argument_line
        if {!($kind eq "mark" && $text eq ")")} {
            while 1 {
                if {$kind eq "mark"} {
                    error "$path:$argument_line: expected an argument of $name, found '$text'"
                }
                lappend arguments $text
                lappend lines $argument_line
                lassign [take $tokens position $path "',' or ')' in $name"] kind text argument_line
                if {$kind eq "mark" && $text eq ")"} {
                    break
                }
                if {!($kind eq "mark" && $text eq ",")} {
                    error "$path:$argument_line: expected ',' or ')' in $name, found '$text'"
                }
                lassign [take $tokens position $path "an argument of $name"] kind text argument_line
            }
        }

        # Group or complex attribute
        lassign [take $tokens position $path "'\{' or ';' after $name (...)"] kind text end_line
        if {$kind eq "mark" && $text eq "\{"} {
            lappend stack [new_group $name $arguments $path $line [lindex $stack end]]
        } elseif {$kind eq "mark" && $text eq ";"} {
            set group [lindex $stack end]
            dict lappend group complex [dict create name $name args $arguments lines $lines line $line]
            lset stack end $group
        } else {
            error "$path:$end_line: expected '\{' or ';' after $name (...), found '$text'"
        }
    }

    if {[llength $stack] > 1} {
        set open [lindex $stack end]
        error "$path:[dict get $open line]: group [lindex [dict get $open context] end] is never closed"
    }
    set top [lindex $stack 0]
    if {[dict size [dict get $top attributes]] || [llength [dict get $top complex]]} {
        error "$path: attribute outside the library group"
    }
    set groups [dict get $top groups]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "$path: the file must hold exactly one library group"
    }
    set library [lindex $groups 0]
    return [resolve_tables $library [templates $library]]
}

proc liberty::read {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc liberty::templates {library} {
    set found {}
    foreach group [dict get $library groups] {
        if {[string match *_template [dict get $group type]] && [llength [dict get $group args]] == 1} {
            dict set found [lindex [dict get $group args] 0] $group
        }
    }
    return $found
}

# Numbers of a complex attribute, each argument split at its commas
proc liberty::numbers {group attribute} {
    set rows {}
    foreach argument [dict get $attribute args] line [dict get $attribute lines] {
        set row {}
        foreach entry [split $argument ,] {
            set entry [string trim $entry]
            if {![string is double -strict $entry]} {
                error "[dict get $group file]:$line: [dict get $attribute name] of\
                    [join [dict get $group context] { }] holds '$entry', not a number"
            }
            lappend row $entry
        }
        lappend rows [list $row $line]
    }
    return $rows
}

proc liberty::single_complex {group name} {
    set found {}
    foreach attribute [dict get $group complex] {
        if {[dict get $attribute name] eq $name} {
            lappend found $attribute
        }
    }
    if {[llength $found] > 1} {
        error "[dict get $group file]:[dict get [lindex $found 1] line]: $name is given twice in\
            [join [dict get $group context] { }]"
    }
    return [lindex $found 0]
}

# Every group with values gets a checked table, its indexes taken from its template where it has none
proc liberty::resolve_tables {group templates} {
    set values [single_complex $group values]
    if {$values ne ""} {
        dict set group table [table_data $group $values $templates]
    }
    set children {}
    foreach child [dict get $group groups] {
        lappend children [resolve_tables $child $templates]
    }
    dict set group groups $children
    return $group
}

proc liberty::table_data {group values templates} {
    set path [dict get $group file]
    set where [join [dict get $group context] { }]
    set template [lindex [dict get $group args] 0]
    set data [dict create file $path line [dict get $group line] context [dict get $group context]]

    # Indexes
    foreach axis {index_1 index_2 index_3} {
        set attribute [single_complex $group $axis]
        if {$attribute eq "" && [dict exists $templates $template]} {
            set attribute [single_complex [dict get $templates $template] $axis]
        }
        if {$attribute eq ""} {
            continue
        }
        if {$axis eq "index_3"} {
            error "$path:[dict get $attribute line]: $where has index_3, and tables of three dimensions are not read"
        }
        set points [concat {*}[lmap row [numbers $group $attribute] {lindex $row 0}]]
        if {![llength $points]} {
            error "$path:[dict get $attribute line]: $axis of $where is empty"
        }
        foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
            if {$upper <= $lower} {
                error "$path:[dict get $attribute line]: $axis of $where does not increase ($lower, $upper)"
            }
        }
        dict set data $axis $points
    }
    if {[dict exists $data index_2] && ![dict exists $data index_1]} {
        error "$path:[dict get $group line]: $where has index_2 but no index_1"
    }
    if {![dict exists $data index_1] && $template ne "scalar"} {
        error "$path:[dict get $group line]: $where has no index_1 and no template $template with one"
    }

    # Values
    set rows [numbers $group $values]
    set line [dict get $values line]
    if {[dict exists $data index_2]} {
        set wanted [llength [dict get $data index_1]]
        if {[llength $rows] != $wanted} {
            error "$path:$line: values of $where has [llength $rows] rows, index_1 has $wanted points"
        }
        set width [llength [dict get $data index_2]]
        foreach row $rows {
            lassign $row entries row_line
            if {[llength $entries] != $width} {
                error "$path:$row_line: a row of values of $where has [llength $entries] entries, index_2 has $width points"
            }
        }
        dict set data values [lmap row $rows {lindex $row 0}]
    } else {
        set entries [concat {*}[lmap row $rows {lindex $row 0}]]
        set wanted [expr {[dict exists $data index_1] ? [llength [dict get $data index_1]] : 1}]
        if {[llength $entries] != $wanted} {
            error "$path:$line: values of $where has [llength $entries] entries, its index has $wanted points"
        }
        dict set data values [list $entries]
    }
    return $data
}

# Index_1, index_2 (two-dimensional tables only) and values as rows, of the table group NAME
proc liberty::table {group name} {
    set table [only $group $name]
    if {![dict exists $table table]} {
        fail $table "has no values"
    }
    return [dict get $table table]
}

# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------

proc liberty::fail {group message} {
    error "[dict get $group file]:[dict get $group line]: [join [dict get $group context] { }] $message"
}

proc liberty::name {group} {
    if {[llength [dict get $group args]] != 1} {
        fail $group "has no single name"
    }
    return [lindex [dict get $group args] 0]
}

proc liberty::groups {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }
}

# The one child group of TYPE, with NAME if one is given
proc liberty::only {group type {name ""}} {
    set found {}
    foreach child [groups $group $type] {
        if {$name eq "" || [dict get $child args] eq [list $name]} {
            lappend found $child
        }
    }
    set label [string trim "$type $name"]
    if {![llength $found]} {
        fail $group "has no $label"
    }
    if {[llength $found] > 1} {
        fail $group "has [llength $found] groups $label"
    }
    return [lindex $found 0]
}

proc liberty::has {group name} {
    dict exists $group attributes $name
}

proc liberty::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        fail $group "has no $name"
    }
    lindex [dict get $group attributes $name] 0
}

# Argument lists of every complex attribute NAME, in file order
proc liberty::complex {group name} {
    set found {}
    foreach attribute [dict get $group complex] {
        if {[dict get $attribute name] eq $name} {
            lappend found [dict get $attribute args]
        }
    }
    if {![llength $found]} {
        fail $group "has no $name"
    }
    return $found
}

proc liberty::cells {library} {
    set names [lmap cell [groups $library cell] {name $cell}]
    if {![llength $names]} {
        fail $library "has no cell"
    }
    return $names
}

proc liberty::cell {library name} {
    only $library cell $name
}

# Signal pins in file order; pg_pin groups are apart
proc liberty::pins {cell} {
    groups $cell pin
}

proc liberty::pg_pins {cell} {
    groups $cell pg_pin
}

proc liberty::pin {cell name} {
    only $cell pin $name
}

proc liberty::timings {pin} {
    groups $pin timing
}

# related_pin, timing_type (combinational unless given), and timing_sense and when where given
proc liberty::arc {timing} {
    set arc [dict create related_pin [attribute $timing related_pin] timing_type combinational]
    foreach name {timing_type timing_sense when} {
        if {[has $timing $name]} {
            dict set arc $name [attribute $timing $name]
        }
    }
    return $arc
}
