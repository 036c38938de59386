# Mirror array tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp]
lappend auto_path [file join $root lib]
package require sugar
magic::snap internal

# Start an empty cell for each case
set cell_count 0
proc fresh {} {
    global cell_count
    incr cell_count
    magic::load mirror_case_$cell_count -silent
    return mirror_case_$cell_count
}

# List what is drawn in the current cell
proc drawn {} {
    magic::box values -1000um -1000um 1000um 1000um
    magic::select clear
    magic::select area
    set found [magic::what -list]
    magic::select clear
    return [concat {*}$found]
}

# Run a call that must be refused, and report its message and whether anything was drawn
proc refused {args} {
    fresh
    if {![catch {{*}$args} message]} {
        return "accepted"
    }
    if {[llength [drawn]] > 0} {
        return "drew before refusing: $message"
    }
    return $message
}

# Count Magic DRC errors of the current cell under the full rules
proc drc_errors {} {
    magic::drc style drc(full)
    magic::select top cell
    magic::drc check
    magic::drc catchup
    return [magic::drc list count total]
}

# Give the centroid of a list of x centres
proc centroid {centres} {
    return [format %.3f [expr {[tcl::mathop::+ {*}$centres] / double([llength $centres])}]]
}

# Draw a mirror in its guard ring, its well tied to the ring for a PMOS
proc ringed {args} {
    set mirror [sugar::mirror {*}$args]
    if {[dict get $mirror well] eq ""} {
        sugar::guardring -box [dict get $mirror bbox] -width 0.6 -type ptap -net VSS
    } else {
        sugar::guardring -box [dict get $mirror bbox] -width 0.6 -type ntap -net [dict get $mirror body]
    }
    return $mirror
}

# Extract the current cell into a folder and read its devices as {name drain gate source body model}
proc extracted {cell folder} {
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {
        magic::select top cell
        magic::extract all
        magic::ext2spice
    } message]
    cd $here
    if {$failed} {
        error "extraction failed: $message"
    }
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {
        error "extraction wrote no netlist $cell.spice"
    }
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "X"} {
            continue
        }
        if {[llength $line] < 6} {
            error "cannot read the device line '$line'"
        }
        lappend devices [lrange $line 0 5]
    }
    if {[llength $devices] == 0} {
        error "netlist $cell.spice holds no device"
    }
    return $devices
}

# Count devices with a drain or source on a net
proc drains_on {devices net} {
    set count 0
    foreach device $devices {
        lassign $device name drain gate source
        if {$drain eq $net || $source eq $net} {
            incr count
        }
    }
    return $count
}

# Walk a series chain from one net to another, counting the devices on the way
proc walk {devices from to} {
    set net $from
    set used {}
    while {$net ne $to} {
        set next {}
        foreach device $devices {
            lassign $device name drain gate source
            if {$name in $used} {
                continue
            }
            if {$drain eq $net} {
                lappend next $name $source
            } elseif {$source eq $net} {
                lappend next $name $drain
            }
        }
        if {[llength $next] != 2} {
            error "net $net meets [expr {[llength $next] / 2}] devices not yet walked"
        }
        lassign $next name net
        lappend used $name
    }
    return [llength $used]
}

# Name each track of a mirror from the devices outward, a shield by its net
proc track_names {mirror} {
    set rows {}
    dict for {net track} [dict get $mirror tracks] {
        lappend rows [list [lindex [dict get $track box] 1] $net]
    }
    dict for {letter boxes} [dict get $mirror links] {
        set link 0
        foreach track $boxes {
            lappend rows [list [lindex [dict get $track box] 1] [list $letter [incr link]]]
        }
    }
    foreach shield [dict get $mirror shields] {
        lappend rows [list [lindex [dict get $shield box] 1] [dict get $shield net]]
    }
    return [lmap row [lsort -real -index 0 $rows] {lindex $row 1}]
}

# Read the node of every named port from the extraction in a folder, an alias taking the node that it joins
proc port_nodes {cell folder} {
    set path [file join $folder $cell.ext]
    if {[catch {open $path} handle]} {
        error "can't read $path: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle
    set nodes [dict create]
    foreach line $lines {
        if {[regexp {^node "([^"]+)"} $line -> name]} {
            dict set nodes $name $name
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> name alias]} {
            dict set nodes $alias [dict get $nodes $name]
        }
    }
    set ports [dict create]
    foreach line $lines {
        if {[regexp {^port "([^"]+)"} $line -> name]} {
            if {![dict exists $nodes $name]} {
                error "$path: port $name lies on no node"
            }
            dict set ports $name [dict get $nodes $name]
        }
    }
    return $ports
}

set bias {-type pfet_01v8_lvt -w 1 -l 1 -series 4 -pattern {D A B B A R A B B A D}
    -nets {R IBIAS A OUTP B OUTN} -gate IBIAS -source VDD -body VDD -x 0 -y 0}
set small {-type nfet_01v8_lvt -w 0.42 -l 0.35 -series 1 -pattern {D A B B A D}
    -nets {A OUT1 B OUT2} -gate G -source VSS -body VSS}
set feeds {-type pfet_01v8_lvt -w 1 -l 1 -series 2 -pattern {D A B F G B A G R F B A F G A B D}
    -nets {R IBIAS A OUTP B OUTN F FEEDP G FEEDN} -chains {F 3 G 3} -gate IBIAS -source VDD -body VDD}
set shielded {VDD OUTP IBIAS OUTN VDD {G 1} {G 2} FEEDN VDD FEEDP {F 2} {F 1}}
set chain {-type nfet_01v8_lvt -w 0.42 -l 0.35 -series 1 -pattern {D C C D} -nets {C OUT} -chains {C 2}
    -gate G -source VSS -body VSS}

# Refusals just past each limit

test mirror-1.1 {unknown device type} -body {
    refused sugar::mirror {*}$small -type nokit
} -match glob -result {*type "nokit" is not one of nfet_01v8_lvt pfet_01v8_lvt}

test mirror-1.2 {width just under the smallest model} -body {
    refused sugar::mirror {*}$small -w 0.415
} -match glob -result {*w 0.415 um is under the smallest 0.42 um}

test mirror-1.3 {length just under the smallest model} -body {
    refused sugar::mirror {*}$small -l 0.345
} -match glob -result {*l 0.345 um is under the smallest 0.35 um}

test mirror-1.4 {length just over the largest model} -body {
    refused sugar::mirror {*}$small -l 20.005
} -match glob -result {*l 20.005 um is over the largest 20 um}

test mirror-1.5 {no row} -body {
    refused sugar::mirror {*}$small -series 0
} -match glob -result {*series 0 is fewer than 1}

test mirror-1.6 {a fraction of a row} -body {
    refused sugar::mirror {*}$small -series 1.5
} -match glob -result {*series "1.5" is not a whole number}

test mirror-1.7 {pattern of two letters} -body {
    refused sugar::mirror {*}$small -pattern {D D} -nets {}
} -match glob -result {*pattern "D D" holds fewer than three letters}

test mirror-1.8 {pattern that begins with an active unit} -body {
    refused sugar::mirror {*}$small -pattern {A B B A D}
} -match glob -result {*pattern "A B B A D" does not begin and end with the dummy D}

test mirror-1.9 {pattern that ends with an active unit} -body {
    refused sugar::mirror {*}$small -pattern {D A B B A}
} -match glob -result {*pattern "D A B B A" does not begin and end with the dummy D}

test mirror-1.10 {dummy inside the pattern} -body {
    refused sugar::mirror {*}$small -pattern {D A B D B A D}
} -match glob -result {*pattern "D A B D B A D" holds a dummy D inside}

test mirror-1.11 {letter without a net} -body {
    refused sugar::mirror {*}$small -pattern {D A B C B A D}
} -match glob -result {*nets gives no net to letter C of the pattern}

test mirror-1.12 {net for a letter that the pattern does not use} -body {
    refused sugar::mirror {*}$small -nets {A OUT1 B OUT2 C OUT3}
} -match glob -result {*nets gives net "OUT3" to letter C, which the pattern does not use}

test mirror-1.13 {net for the dummy} -body {
    refused sugar::mirror {*}$small -nets {A OUT1 B OUT2 D VSS}
} -match glob -result {*nets gives net "VSS" to the dummy D, which is tied to the source}

test mirror-1.14 {missing gate net} -body {
    refused sugar::mirror {*}$small -gate ""
} -match glob -result {*net name gate is missing}

test mirror-1.15 {missing source net} -body {
    refused sugar::mirror {*}$small -source ""
} -match glob -result {*net name source is missing}

test mirror-1.16 {missing body net} -body {
    refused sugar::mirror {*}$small -body ""
} -match glob -result {*net name body is missing}

test mirror-1.17 {missing net of a letter} -body {
    refused sugar::mirror {*}$small -nets {A OUT1 B ""}
} -match glob -result {*net name of letter B in nets is missing}

test mirror-1.18 {x that is not a number} -body {
    refused sugar::mirror {*}$small -x 1,5
} -match glob -result {*x "1,5" is not a number}

test mirror-1.19 {y that is not a number} -body {
    refused sugar::mirror {*}$small -y {}
} -match glob -result {*y "" is not a number}

test mirror-1.20 {garbled pattern} -body {
    refused sugar::mirror {*}$small -pattern "D \{A B D"
} -match glob -result {*pattern "D \{A B D" is not a list of letters}

test mirror-1.21 {pattern element that is not a letter} -body {
    refused sugar::mirror {*}$small -pattern {D A B+ A D}
} -match glob -result {*pattern holds "B+", which is not a letter}

test mirror-1.22 {nets without a pair} -body {
    refused sugar::mirror {*}$small -nets {A OUT1 B}
} -match glob -result {*nets "A OUT1 B" is not a list of letter and net pairs}

test mirror-1.23 {unknown option} -body {
    refused sugar::mirror {*}$small -dummy VSS
} -match glob -result {*unknown option "-dummy"*}

test mirror-1.24 {chain of one unit} -body {
    refused sugar::mirror {*}$small -pattern {D A B A D} -nets {A OUT1 B OUT2} -chains {B 1}
} -match glob -result {*chain of letter B 1 is fewer than 2}

test mirror-1.25 {chain length that is not a number} -body {
    refused sugar::mirror {*}$small -chains {A two}
} -match glob -result {*chain of letter A "two" is not a whole number}

test mirror-1.26 {chain one unit longer than the letter in the pattern} -body {
    refused sugar::mirror {*}$small -chains {A 3}
} -match glob -result {*chain of letter A is 3 units long, but the pattern holds 2 units of A}

test mirror-1.27 {chain one unit shorter than the letter in the pattern} -body {
    refused sugar::mirror {*}$small -pattern {D A B A B A D} -chains {A 2}
} -match glob -result {*chain of letter A is 2 units long, but the pattern holds 3 units of A}

test mirror-1.28 {chain of a letter that the pattern does not use} -body {
    refused sugar::mirror {*}$small -chains {C 2}
} -match glob -result {*chain of letter C is 2 units long, but the pattern holds 0 units of C}

test mirror-1.29 {chain on the dummy} -body {
    refused sugar::mirror {*}$small -chains {D 2}
} -match glob -result {*chains gives a chain to the dummy D, which is tied to the source}

test mirror-1.30 {chains without a length} -body {
    refused sugar::mirror {*}$small -chains {A 2 B}
} -match glob -result {*chains "A 2 B" is not a list of letter and length pairs}

test mirror-1.31 {track order with a link numbered 0} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {F 0} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds link "0" of letter F, whose chain has links 1 to 2}

test mirror-1.32 {track order with a link one past the last of its chain} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {F 1} {F 2} {G 1} {G 3}}
} -match glob -result {*track_order holds link "3" of letter G, whose chain has links 1 to 2}

test mirror-1.33 {track order with a link number that is not a number} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {F one} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds link "one" of letter F, whose chain has links 1 to 2}

test mirror-1.34 {track order with a link of a letter without a chain} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {A 1} {F 1} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds link "1" of letter A, which has no chain}

test mirror-1.35 {track order with a net that the array does not carry} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN OUTX FEEDP FEEDN {F 1} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds net "OUTX", which is neither the source nor a net of the array}

test mirror-1.36 {track order with a net twice} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN OUTP FEEDP FEEDN {F 1} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds "OUTP" twice}

test mirror-1.37 {track order with a link twice} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {F 1} {F 2} {G 1} {G 2} {F 2}}
} -match glob -result {*track_order holds "F 2" twice}

test mirror-1.38 {track order that leaves out a net} -body {
    refused sugar::mirror {*}$feeds -track_order {VDD IBIAS OUTP OUTN FEEDP VDD {F 1} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order leaves out "FEEDN"}

test mirror-1.39 {track order that leaves out a link} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {F 1} {F 2} {G 1}}
} -match glob -result {*track_order leaves out "G 2"}

test mirror-1.40 {track order that leaves out a gate track of its own} -body {
    refused sugar::mirror {*}$small -track_order {OUT1 VSS OUT2}
} -match glob -result {*track_order leaves out "G"}

test mirror-1.41 {track order with an entry of three words} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {F 1 2} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds "F 1 2", which is neither a net nor a letter and a link number}

test mirror-1.42 {track order with an empty entry} -body {
    refused sugar::mirror {*}$feeds -track_order {IBIAS OUTP OUTN FEEDP FEEDN {} {F 1} {F 2} {G 1} {G 2}}
} -match glob -result {*track_order holds "", which is neither a net nor a letter and a link number}

test mirror-1.43 {garbled track order} -body {
    refused sugar::mirror {*}$feeds -track_order "IBIAS \{OUTP"
} -match glob -result {*track_order "IBIAS \{OUTP" is not a list of nets and links}

# Drawings

test mirror-2.1 {bias mirror of four rows in its n-tap ring is clean and reports its terminals} -body {
    fresh
    set mirror [ringed {*}$bias]
    set units [dict get $mirror units]
    list [drc_errors] [dict keys [dict get $mirror tracks]] [dict get $mirror gate net] \
        [expr {[dict get $mirror gate box] eq [dict get $mirror tracks IBIAS box]}] \
        [dict get $mirror tracks OUTP layer] [dict get $mirror source net] \
        [expr {[dict get $mirror well] eq [dict get $mirror bbox]}] \
        [llength [dict get $units A]] [llength [dict get $units B]] [llength [dict get $units D]] \
        [centroid [dict get $units A]] [centroid [dict get $units B]] [centroid [dict get $units R]]
} -result {0 {IBIAS OUTP OUTN} IBIAS 1 m1 VDD 1 4 4 2 10.990 10.990 10.990}

test mirror-2.2 {NMOS of one row in its p-tap ring is clean with a track of its own for the gate} -body {
    fresh
    set mirror [ringed {*}$small -x 2 -y 3]
    lassign [dict get $mirror bbox] x1 y1
    lassign [dict get $mirror tracks G box] a b
    lassign [dict get $mirror tracks OUT1 box] c d
    set units [dict get $mirror units]
    list [drc_errors] [dict keys [dict get $mirror tracks]] [expr {$b < $d}] \
        [expr {[dict get $mirror gate box] eq [dict get $mirror tracks G box]}] \
        [dict get $mirror well] $x1 $y1 [expr {[centroid [dict get $units A]] == [centroid [dict get $units B]]}]
} -result {0 {G OUT1 OUT2} 1 1 {} 2.000 3.000 1}

test mirror-2.3 {NMOS of three rows in an order that is not symmetric is clean and off centre} -body {
    fresh
    set mirror [ringed {*}$small -series 3 -w 1 -pattern {D A B A B D}]
    set units [dict get $mirror units]
    set a [centroid [dict get $units A]]
    set b [centroid [dict get $units B]]
    list [drc_errors] [expr {$a < $b}] [format %.3f [expr {$b - $a}]]
} -result {0 1 1.330}

test mirror-2.4 {order that is not symmetric the other way round puts A to the right} -body {
    fresh
    set mirror [sugar::mirror {*}$small -pattern {D B A B A D}]
    set units [dict get $mirror units]
    expr {[centroid [dict get $units A]] > [centroid [dict get $units B]]}
} -result 1

test mirror-2.5 {smallest pattern of two rows is clean} -body {
    fresh
    set mirror [ringed {*}$small -series 2 -pattern {D A D} -nets {A OUT1}]
    list [drc_errors] [dict keys [dict get $mirror tracks]] [dict get $mirror units]
} -result {0 {G OUT1} {D {0.765 3.425} A 2.095}}

test mirror-2.6 {PMOS whose gate is driven by no letter is clean} -body {
    fresh
    set mirror [ringed {*}$bias -series 3 -nets {R IREF A OUTP B OUTN}]
    list [drc_errors] [dict keys [dict get $mirror tracks]]
} -result {0 {IBIAS IREF OUTP OUTN}}

test mirror-2.7 {bias mirror with two chained feeds is clean, with every output centred} -body {
    fresh
    set mirror [ringed {*}$feeds]
    set units [dict get $mirror units]
    set centres [lsort -unique [lmap letter {R A B F G} {centroid [dict get $units $letter]}]]
    list [drc_errors] [dict keys [dict get $mirror tracks]] [dict get $mirror chains] \
        [dict map {letter boxes} [dict get $mirror links] {llength $boxes}] $centres
} -result {0 {IBIAS OUTP OUTN FEEDP FEEDN} {F {3 9 12} G {4 7 13}} {F 2 G 2} 16.930}

test mirror-2.8 {smallest chain, of two units in one row beside the dummy, is clean} -body {
    fresh
    set mirror [ringed {*}$chain]
    list [drc_errors] [dict keys [dict get $mirror tracks]] [dict get $mirror chains] \
        [llength [dict get $mirror links C]]
} -result {0 {G OUT} {C {1 2}} 1}

test mirror-2.9 {bias mirror in a track order of its own with shields is clean, its tracks in that order} -body {
    fresh
    set mirror [ringed {*}$feeds -track_order $shielded]
    list [drc_errors] [expr {[track_names $mirror] eq $shielded}] [llength [dict get $mirror shields]] \
        [lsort -unique [lmap shield [dict get $mirror shields] {dict get $shield net}]] \
        [dict get $mirror gate net] [expr {[dict get $mirror gate box] eq [dict get $mirror tracks IBIAS box]}]
} -result {0 1 3 VDD IBIAS 1}

test mirror-2.10 {smallest chain with shields around its link is clean} -body {
    fresh
    set mirror [ringed {*}$chain -track_order {VSS {C 1} VSS OUT G}]
    list [drc_errors] [track_names $mirror]
} -result {0 {VSS {C 1} VSS OUT G}}

# Extraction

test mirror-3.1 {extracted bias mirror holds every segment, with each output on four drains} -body {
    set cell [fresh]
    set mirror [ringed {*}$bias]
    dict for {net track} [dict get $mirror tracks] {
        sugar::pin -name $net -layer m1 -box [dict get $track box]
    }
    sugar::pin -name VDD -layer m1 -box [dict get $mirror source box]

    # Join the rail to the ring so that the well is on VDD
    lassign [dict get $mirror source box] a b c d
    sugar::paint m1 $a [lindex [dict get $mirror bbox] 1] [expr {$a + 0.5}] $b

    set devices [extracted $cell [file join [tcltest::temporaryDirectory] mirror_extract]]
    set models [lsort -unique [lmap device $devices {lindex $device 5}]]
    set gated [llength [lsearch -all -index 2 $devices IBIAS]]
    set bodies [lsort -unique [lmap device $devices {lindex $device 4}]]
    set dummies 0
    foreach device $devices {
        if {[lrange $device 1 4] eq {VDD VDD VDD VDD}} {
            incr dummies
        }
    }
    list [llength $devices] $models $gated $dummies $bodies \
        [drains_on $devices OUTP] [drains_on $devices OUTN] [drains_on $devices IBIAS]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] mirror_extract]
} -result {44 sky130_fd_pr__pfet_01v8_lvt 36 8 VDD 4 4 1}

test mirror-3.3 {extracted feeds run from VDD through three units of two segments each} -body {
    set cell [fresh]
    set mirror [ringed {*}$feeds]
    dict for {net track} [dict get $mirror tracks] {
        sugar::pin -name $net -layer m1 -box [dict get $track box]
    }
    sugar::pin -name VDD -layer m1 -box [dict get $mirror source box]
    lassign [dict get $mirror source box] a b c d
    sugar::paint m1 $a [lindex [dict get $mirror bbox] 1] [expr {$a + 0.5}] $b

    set devices [extracted $cell [file join [tcltest::temporaryDirectory] mirror_feeds]]
    list [llength $devices] [walk $devices FEEDP VDD] [walk $devices FEEDN VDD] \
        [drains_on $devices FEEDP] [drains_on $devices FEEDN] [drains_on $devices OUTP] \
        [llength [lsearch -all -index 2 $devices IBIAS]]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] mirror_feeds]
} -result {34 6 6 1 1 4 30}

test mirror-3.4 {extracted smallest chain puts its two units in series from VSS to the output} -body {
    set cell [fresh]
    set mirror [ringed {*}$chain]
    dict for {net track} [dict get $mirror tracks] {
        sugar::pin -name $net -layer m1 -box [dict get $track box]
    }
    sugar::pin -name VSS -layer m1 -box [dict get $mirror source box]
    set devices [extracted $cell [file join [tcltest::temporaryDirectory] mirror_chain]]
    list [llength $devices] [walk $devices OUT VSS] [drains_on $devices OUT]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] mirror_chain]
} -result {4 2 1}

test mirror-3.5 {extracted feeds in a track order with shields tie every shield to VDD and keep the nets apart} -body {
    set cell [fresh]
    set mirror [ringed {*}$feeds -track_order $shielded]
    dict for {net track} [dict get $mirror tracks] {
        sugar::pin -name $net -layer m1 -box [dict get $track box]
    }
    set count 0
    foreach shield [dict get $mirror shields] {
        sugar::pin -name SHIELD[incr count] -layer m1 -box [dict get $shield box]
    }
    sugar::pin -name VDD -layer m1 -box [dict get $mirror source box]
    lassign [dict get $mirror source box] a b c d
    sugar::paint m1 $a [lindex [dict get $mirror bbox] 1] [expr {$a + 0.5}] $b

    set folder [file join [tcltest::temporaryDirectory] mirror_shielded]
    set devices [extracted $cell $folder]
    set ports [port_nodes $cell $folder]
    set supply [dict get $ports VDD]
    set shields [lmap name {SHIELD1 SHIELD2 SHIELD3} {expr {[dict get $ports $name] eq $supply}}]
    set apart [lsort -unique [lmap net {IBIAS OUTP OUTN FEEDP FEEDN} {dict get $ports $net}]]
    list [llength $devices] [walk $devices FEEDP VDD] [walk $devices FEEDN VDD] \
        [drains_on $devices FEEDP] [drains_on $devices FEEDN] [drains_on $devices OUTP] \
        [drains_on $devices OUTN] $shields [llength $apart] [expr {$supply in $apart}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] mirror_shielded]
} -result {34 6 6 1 1 4 4 {1 1 1} 5 0}

test mirror-3.6 {ports read from an extraction that is missing are an error} -body {
    port_nodes mirror_case_none [file join [tcltest::temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {can't read *mirror_case_none.ext*}

test mirror-3.2 {extraction of a cell without devices is an error, not a count of zero} -body {
    set cell [fresh]
    sugar::paint m1 0 0 1 1
    list [catch {extracted $cell [file join [tcltest::temporaryDirectory] mirror_empty]} message] $message
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] mirror_empty]
} -match glob -result {1 {netlist mirror_case_*.spice holds no device}}

cleanupTests
quit -noprompt
