# ------------------------------------------------------------------------------
# pool.tcl             Worker pool for ngspice runs
# ------------------------------------------------------------------------------

namespace eval pool {
    variable queue    {}
    variable running  0
    variable results  {}
    variable failure  ""
    variable finished 0
    variable ngspice  ngspice
    variable workers  1
    variable folders
    variable outputs
    variable readers
}

proc pool::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc pool::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc pool::start_case {} {
    variable queue
    variable ngspice
    variable failure
    variable running
    variable folders
    variable outputs
    variable readers

    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set folder [dict get $job folder]
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {open |[list {*}$ngspice -b run.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        set failure "cannot start $ngspice in $folder: $channel"
        return
    }
    fconfigure $channel -blocking 0
    set folders($channel) $folder
    set outputs($channel) {}
    set readers($channel) [dict get $job reader]
    incr running
    fileevent $channel readable [list pool::collect $channel]
}

proc pool::collect {channel} {
    variable running
    variable results
    variable failure
    variable finished
    variable folders
    variable outputs
    variable readers

    append outputs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set folder $folders($channel)
    set reader $readers($channel)
    set status [catch {close $channel} message options]
    write_text [file join $folder run.log] $outputs($channel)
    unset folders($channel) outputs($channel) readers($channel)
    incr running -1

    if {$status && $failure eq ""} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set failure "ngspice exited with status [lindex $code 2] in $folder"
        } else {
            set failure "ngspice failed in $folder: $message"
        }
    }
    if {!$status && $failure eq ""} {
        if {[catch {{*}$reader [file join $folder run.log]} found]} {
            set failure $found
        } else {
            dict set results $folder $found
        }
    }
    set finished 1
}

# Runs run.sp in the folder of every job, at most COUNT at once, and returns
# a dict from folder to what the job's reader made of its run.log. After an
# error the running cases finish, no new one starts, and the error is raised.
proc pool::run {jobs count command} {
    variable queue    $jobs
    variable running  0
    variable results  {}
    variable failure  ""
    variable workers  $count
    variable ngspice  $command

    while {[llength $queue] || $running} {
        while {$failure eq "" && [llength $queue] && $running < $workers} {
            start_case
        }
        if {$failure ne ""} {
            set queue {}
        }
        if {$running} {
            vwait pool::finished
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}
