# Supply shift figures

namespace eval supply {
    variable supplies_v {1.1 1.2 1.3}
    variable nominal_v 1.2
    variable file_name supply_steps.txt
}
source [file join [file dirname [info script]] kcco.tcl]

# Compute the frequency shift of one ring over the supply steps
proc supply::shift {supplies frequencies} {
    variable supplies_v
    variable nominal_v
    set by_step [kcco::by_step supply V $supplies_v V 1 $supplies $frequencies]
    set f [lmap step $supplies_v {dict get $by_step $step}]
    set highest [tcl::mathfunc::max {*}$f]
    set lowest [tcl::mathfunc::min {*}$f]
    set nominal [dict get $by_step $nominal_v]
    return [dict create \
        fshift_pct [expr {($highest - $lowest) / $nominal * 100}] \
        frequencies_hz $f \
        nominal_hz $nominal]
}

# Print the shift of both rings
proc supply::main {arguments} {
    variable file_name
    variable supplies_v
    set path [kcco::steps_path $arguments measure/supply.tcl $file_name]
    puts "supply: reading $path"
    foreach ring {p n} pairs [kcco::pair [kcco::read_steps $path supply]] {
        set supplies [lmap {supply frequency} $pairs {set supply}]
        set frequencies [lmap {supply frequency} $pairs {set frequency}]
        if {[catch {supply::shift $supplies $frequencies} figures]} {
            error "ring $ring: $figures"
        }
        puts [format "supply: ring %s, %s Hz at %s V" $ring \
            [join [lmap f [dict get $figures frequencies_hz] {format %.6g $f}] " "] [join $supplies_v " "]]
        puts [format "fshift_pct = %.6g" [dict get $figures fshift_pct]]
    }
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $::argv} message]} {
        puts stderr "supply: $message"
        exit 1
    }
}
