# ------------------------------------------------------------------------------
# stage.tcl            Runs one CI stage and prints its time
# ------------------------------------------------------------------------------

if {$argc < 2} {
    puts stderr "usage: tclsh tests/stage.tcl NAME COMMAND ?ARG ...?"
    exit 2
}
set name    [lindex $argv 0]
set command [lrange $argv 1 end]

puts "==== stage $name: $command"
flush stdout
set start  [clock milliseconds]
set status [catch {exec {*}$command >@stdout 2>@stderr} message options]
set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

if {$status} {
    set code [lindex [dict get $options -errorcode] end]
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        set code 1
        puts stderr "stage $name: $message"
    }
    puts "==== stage $name failed after $seconds s (exit $code)"
    exit $code
}
puts "==== stage $name passed in $seconds s"
