# Ring mismatch figure

namespace eval match {
    variable current_ua 1.2
    variable file_name match_steps.txt
}
source [file join [file dirname [info script]] kcco.tcl]

# Give the frequency of one ring at its single step
proc match::frequency {pairs} {
    variable current_ua
    set currents [lmap {current frequency} $pairs {set current}]
    set frequencies [lmap {current frequency} $pairs {set frequency}]
    set by_step [kcco::by_step current A [list $current_ua] uA 1e-6 $currents $frequencies]
    return [dict get $by_step $current_ua]
}

# Print CCO_P less CCO_N over their mean
proc match::main {arguments} {
    variable file_name
    set path [kcco::steps_path $arguments measure/match.tcl $file_name]
    puts "match: reading $path"
    set frequencies {}
    foreach ring {p n} pairs [kcco::pair [kcco::read_steps $path]] {
        if {[catch {match::frequency $pairs} frequency]} {
            error "ring $ring: $frequency"
        }
        puts [format "match: ring %s, %.10g Hz" $ring $frequency]
        lappend frequencies $frequency
    }
    puts [format "mismatch_pct = %.6g" [kcco::offset {*}$frequencies]]
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {match::main $::argv} message]} {
        puts stderr "match: $message"
        exit 1
    }
}
