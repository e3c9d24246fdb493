#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set work [file join $root build flow]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set results [file join $work results sky130hd tqp_sequencer base]
set logs [file join $work logs sky130hd tqp_sequencer base]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# worst slacks over both corners and the violation count, from the timing session's
# output and the detailed-route log
proc figures {timing route} {
    set number {(-?[0-9]+\.[0-9]+)}
    foreach {name pattern} [list \
            setup "^worst slack max $number\$" \
            hold "^worst slack min $number\$" \
            antenna {ANT-0002\] Found ([0-9]+) net violations}] {
        set found [regexp -all -inline -line $pattern $timing]
        if {[llength $found] != 2} {
            error "expected one $name line from the timing session, found [expr {[llength $found] / 2}]"
        }
        set value($name) [lindex $found 1]
    }

    # the last detailed-route pass, after any antenna repair
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.?$} $route]
    if {[llength $counts] == 0} {
        error "no violation count in the detailed-route log"
    }
    set drc [lindex $counts end]

    return [dict create setup_slack_ns $value(setup) hold_slack_ns $value(hold) \
        drc $drc antenna $value(antenna) route_violations [expr {$drc + $value(antenna)}]]
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc make_flow {args} {
    global flow_home config work
    exec make -C $work -f [file join $flow_home Makefile] DESIGN_CONFIG=$config WORK_HOME=$work \
        FLOW_HOME=$flow_home {*}$args
}

proc main {} {
    global env config sdc work results logs

    # every run starts from the RTL
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # yosys's abc hangs on a long temporary path
    set temporary [exec mktemp -d /tmp/tqpXXXXXX]
    set outer_temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set env(TMPDIR) $temporary
    set flow_log [file join $work flow.log]
    set stopped [catch {make_flow finish >& $flow_log}]
    set env(TMPDIR) $outer_temporary
    file delete -force $temporary
    if {$stopped} {
        fail "the flow stopped, see $flow_log"
    }

    # routed design, both corners, extracted wiring and the derate from the constraints
    foreach corner {slow fast} {
        if {[catch {make_flow print-[string toupper $corner]_LIB_FILES} printed]
                || ![regexp {_LIB_FILES[:=]\s*(\S+)} $printed -> library($corner)]} {
            fail "no $corner Liberty from $config: $printed"
        }
    }
    foreach file {6_final.odb 6_final.spef} {
        if {![file exists [file join $results $file]]} {
            fail "the flow wrote no $file"
        }
    }

    set script [file join $work timing.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "define_corners slow fast" \
        "read_liberty -corner slow $library(slow)" \
        "read_liberty -corner fast $library(fast)" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc $sdc" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "check_antennas" \
        "exit"] "\n"]
    close $handle

    set timing_log [file join $work timing.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $timing_log}]} {
        fail "the timing session stopped, see $timing_log"
    }
    if {[catch {figures [slurp $timing_log] [slurp [file join $logs 5_2_route.log]]} found]} {
        fail $found
    }

    puts "note: [dict get $found drc] detailed-route and [dict get $found antenna] antenna violations,\
        logs in $work"
    foreach name {setup_slack_ns hold_slack_ns route_violations} {
        puts "$name = [dict get $found $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
