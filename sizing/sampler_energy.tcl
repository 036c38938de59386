# Sampler energy study

namespace eval energy {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vdd 1.3
    variable temp 125
    variable process ff
    variable period 333.33e-9

    # Input conditions as common level and difference in V, the levels from the ff_hot tap crossings
    variable conditions {rising_crossing {0.4353 0.001} falling_crossing {0.1239 0.001} full_swing {0.24 0.48}}
}
source [file join $energy::root sizing common.tcl]

# Write the deck of one variant and one input condition
# The inputs swap sign at every clock, and the clock sources count as a driver that takes C V from VDD.
proc energy::deck {kit netlist subcircuit level difference} {
    variable vdd
    variable temp
    variable process
    variable period
    set library [file join $kit libs.tech combined sky130.lib.spice]
    set half [expr {$difference / 2}]
    set clock "0 $vdd 100n 0.5n 0.5n 166n $period"
    return [join [list "* Energy of $subcircuit" ".lib $library $process" ".temp $temp" \
        ".include $netlist" ".options reltol=1e-4" \
        "Vdd vdd 0 $vdd" "Vclk clk 0 PULSE($clock)" "Vclkb clkb 0 PULSE($vdd 0 100n 0.5n 0.5n 166n $period)" \
        "Vinp inp 0 PWL(0 [expr {$level - $half}] 200n [expr {$level - $half}] 201n [expr {$level + $half}] 533n [expr {$level + $half}] 534n [expr {$level - $half}])" \
        "Vinn inn 0 PWL(0 [expr {$level + $half}] 200n [expr {$level + $half}] 201n [expr {$level - $half}] 533n [expr {$level - $half}] 534n [expr {$level + $half}])" \
        "X1 vdd 0 clk clkb inp inn q $subcircuit" \
        ".control" "set num_threads=1" "set numdgt=10" "tran 0.05n 1100n" \
        "meas tran supply_charge integ i(vdd) from=433.33n to=1099.99n" \
        "meas tran clock_charge integ i(vclk) from=433n to=460n" \
        "meas tran clockb_charge integ i(vclkb) from=599n to=630n" \
        "meas tran q_high find v(q) at=560n" "meas tran q_low find v(q) at=890n" \
        "print supply_charge clock_charge clockb_charge q_high q_low > results.txt" ".endc" ".end"] \n]\n
}

# Turn the charges of two clocks into the energy of one
proc energy::per_clock {supply clock clockb vdd} {
    foreach value [list $supply $clock $clockb] {
        ringstudy::number charge $value
    }
    if {$supply > 0 || $clock > 0 || $clockb > 0} {
        error "a charge of the wrong sign: supply $supply, CLK $clock, CLKB $clockb C"
    }
    return [expr {(-$supply / 2 - $clock - $clockb) * $vdd}]
}

# Run every variant at every condition
proc energy::main {arguments} {
    variable root
    variable conditions
    variable vdd
    if {[llength $arguments] > 0} {
        error "usage: tclsh sizing/sampler_energy.tcl"
    }
    set kit [ringstudy::kit ngspice]
    set cell [file join $root build xschem sampler.spice]
    ringstudy::check_fresh $cell [list [file join $root design sampler.tcl] [file join $root xschem sampler.sch]] \
        "make build/xschem/sampler.spice"
    set variants [list cell $cell sampler]
    foreach path [lsort [glob [file join $root sizing sampler_variants *.spice]]] {
        set name [file rootname [file tail $path]]
        lappend variants $name $path sampler_$name
    }
    puts [format "sampler_energy: %-14s %-17s %9s %8s" variant condition energy_fj decided]
    foreach {name netlist subcircuit} $variants {
        foreach {condition values} $conditions {
            lassign $values level difference
            set folder [file join $root build sampler_energy $name $condition]
            file delete -force $folder
            file mkdir $folder
            ringstudy::write_text [file join $folder deck.spice] [energy::deck $kit $netlist $subcircuit $level $difference]
            set here [pwd]
            cd $folder
            set failed [catch {exec ngspice -b deck.spice > run.log 2>@1} message]
            cd $here
            if {$failed} {
                error "ngspice failed in $folder: $message"
            }
            ringstudy::check_log [file join $folder run.log]
            set results [ringstudy::read_results [file join $folder results.txt] \
                {supply_charge clock_charge clockb_charge q_high q_low}]
            set joules [energy::per_clock [dict get $results supply_charge] [dict get $results clock_charge] \
                [dict get $results clockb_charge] $vdd]
            set decided [expr {[dict get $results q_high] > $vdd / 2 && [dict get $results q_low] < $vdd / 2 ? "yes" : "no"}]
            puts [format "sampler_energy: %-14s %-17s %9.1f %8s" $name $condition [expr {$joules * 1e15}] $decided]
        }
    }
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {energy::main $::argv} message]} {
        puts stderr "sampler_energy: $message"
        exit 1
    }
}
