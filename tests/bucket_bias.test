# Bucket bias study tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases bucket_bias]
source [file join $root sizing bucket_bias.tcl]
set run_dir [file join $root build tests bucket_bias]
file delete -force $run_dir
file mkdir $run_dir

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Copy a case file into a run folder as its results
proc case_folder {name} {
    set folder [file join $::run_dir $name]
    file mkdir $folder
    file copy -force [file join $::cases $name.txt] [file join $folder results.txt]
    return $folder
}

# Write a variant of a case file
proc variant {name from map} {
    set path [file join $::run_dir $name]
    set text [ringstudy::read_text [file join $::cases $from]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map changed nothing in $from"
    }
    ringstudy::write_text $path $changed
    return $path
}

# Sensitivity

# (0.995 MHz - 1.005 MHz) / 4 mV / 1 MHz = -0.25 % a mV
test bucket-1.1 {sensitivity from three points} -body {
    near [bucket::sensitivity {{0.642 1.005e6} {0.644 1.0e6} {0.646 0.995e6}}] -0.25
} -result 1

test bucket-1.2 {the order of the points does not matter} -body {
    list [near [bucket::sensitivity {{0.646 0.995e6} {0.642 1.005e6} {0.644 1.0e6}}] -0.25] \
        [near [bucket::sensitivity {{0.644 1.0e6} {0.646 0.995e6} {0.642 1.005e6}}] -0.25]
} -result {1 1}

test bucket-1.3 {a rising frequency gives a positive sensitivity} -body {
    near [bucket::sensitivity {{0.642 0.995e6} {0.644 1.0e6} {0.646 1.005e6}}] 0.25
} -result 1

test bucket-1.4 {two points fail} -body {
    bucket::sensitivity {{0.642 1.005e6} {0.646 0.995e6}}
} -returnCodes error -result {2 points, not three}

test bucket-1.5 {two points at one VB fail} -body {
    bucket::sensitivity {{0.642 1.005e6} {0.642 1.0e6} {0.646 0.995e6}}
} -returnCodes error -result {two points share one VB}

test bucket-1.6 {a middle point off centre fails} -body {
    bucket::sensitivity {{0.642 1.005e6} {0.6441 1.0e6} {0.646 0.995e6}}
} -returnCodes error -result {VB 0.6441 V does not lie halfway between 0.642 V and 0.646 V}

test bucket-1.7 {a garbled frequency fails} -body {
    bucket::sensitivity {{0.642 1.005e6} {0.644 1.0MHz} {0.646 0.995e6}}
} -returnCodes error -result {frequency at VB 0.644 V "1.0MHz" is not a number}

test bucket-1.8 {a zero frequency fails} -body {
    bucket::sensitivity {{0.642 1.005e6} {0.644 0} {0.646 0.995e6}}
} -returnCodes error -result {frequency at VB 0.644 V 0 is not positive}

# Spreads and hand figure

test bucket-2.1 {sample standard deviation} -body {
    near [ringstudy::sigma {1 2 3 4}] 1.2909944
} -result 1

test bucket-2.2 {one value gives no spread} -body {
    ringstudy::sigma {1.5}
} -returnCodes error -result {1 values give no spread}

test bucket-2.3 {a garbled value fails} -body {
    ringstudy::sigma {1.5 2.0 x}
} -returnCodes error -result {value "x" is not a number}

test bucket-2.4 {spread of VBP - VBN in mV and of the feeds in %} -body {
    set spread [bucket::vb_spread {{0.641 0.640 1.01e-7 0.99e-7} {0.640 0.641 0.99e-7 1.01e-7} {0.640 0.640 1e-7 1e-7}}]
    list [near [dict get $spread vb_mv] 1.0] [near [dict get $spread feed_pct] 2.0]
} -result {1 1}

# sqrt(2) x 5.456 mV um / sqrt(33.6 um2) = 1.3311277 mV
test bucket-2.5 {hand figure of VBP - VBN} -body {
    near [bucket::hand_mv 5.456e-3 33.6] 1.3311277
} -result 1

test bucket-2.6 {four times the area halves the hand figure} -body {
    near [expr {[bucket::hand_mv 5.456e-3 33.6] / [bucket::hand_mv 5.456e-3 134.4]}] 2.0 1e-12
} -result 1

test bucket-2.7 {garbled area fails} -body {
    bucket::hand_mv 5.456e-3 33.6um2
} -returnCodes error -result {diode gate area "33.6um2" is not a number}

test bucket-2.8 {Monte Carlo just past 1.3 times the hand figure fails, in mV} -body {
    mirror::agree x 1.3014 1.0 1.3 " mV"
} -returnCodes error -result {x: Monte Carlo spread 1.301 mV and hand figure 1 mV differ by a factor of 1.301, beyond 1.3}

test bucket-2.9 {Monte Carlo just under the hand figure over 1.3 fails} -body {
    mirror::agree x 1.0 1.3014 1.3 " mV"
} -returnCodes error -result {x: Monte Carlo spread 1 mV and hand figure 1.301 mV differ by a factor of 0.768, beyond 1.3}

test bucket-2.10 {within 1.3 either way passes, and sqrt(2) and 2 fail} -body {
    list [near [mirror::agree x 1.29 1.0 1.3 " mV"] 1.29] [near [mirror::agree x 1.0 1.29 1.3 " mV"] [expr {1 / 1.29}]] \
        {*}[lmap factor [list [expr {sqrt(2)}] [expr {1 / sqrt(2)}] 2 0.5] {catch {mirror::agree x $factor 1.0 1.3 " mV"}}]
} -result {1 1 1 1 1 1}

test bucket-2.11 {kit A_VT of nfet_01v8_lvt} -body {
    near [mirror::kit_avt [ringstudy::kit {}] nfet] 5.456e-3 1e-9
} -result 1

test bucket-2.12 {unknown device type fails} -body {
    mirror::kit_avt [ringstudy::kit {}] nmos
} -returnCodes error -result {device type "nmos" is not pfet or nfet}

# Budget

test bucket-3.1 {root-sum-square} -body {
    near [bucket::rss {0.3 0.4}] 0.5
} -result 1

test bucket-3.2 {no term fails} -body {
    bucket::rss {}
} -returnCodes error -result {no term to sum}

test bucket-3.3 {just under every limit is within} -body {
    set judged [bucket::judge {mirror 0.5499 vb 0.3999 ring 0.2999} $bucket::budget]
    list [dict get $judged over] [near [dict get $judged rss] [expr {sqrt(0.5499 ** 2 + 0.3999 ** 2 + 0.2999 ** 2)}]]
} -result {{} 1}

test bucket-3.4 {at every limit is within} -body {
    dict get [bucket::judge {mirror 0.55 vb 0.4 ring 0.3} $bucket::budget] over
} -result {}

test bucket-3.5 {just over the mirror limit} -body {
    dict get [bucket::judge {mirror 0.5501 vb 0.3999 ring 0.2999} $bucket::budget] over
} -result mirror

test bucket-3.6 {just over the VB limit} -body {
    dict get [bucket::judge {mirror 0.5499 vb 0.4001 ring 0.2999} $bucket::budget] over
} -result vb

test bucket-3.7 {just over the ring limit} -body {
    dict get [bucket::judge {mirror 0.5499 vb 0.3999 ring 0.3001} $bucket::budget] over
} -result ring

test bucket-3.8 {a missing term fails} -body {
    bucket::judge {mirror 0.5 vb 0.3} $bucket::budget
} -returnCodes error -result {no ring term}

test bucket-3.9 {an unknown term fails} -body {
    bucket::judge {mirror 0.5 vb 0.3 ring 0.2 feed 0.1} $bucket::budget
} -returnCodes error -result {terms mirror vb ring feed do not match the budget's mirror vb ring}

test bucket-3.10 {a garbled or negative term fails} -body {
    list [catch {bucket::judge {mirror 0.5% vb 0.3 ring 0.2} $bucket::budget} message] $message \
        [catch {bucket::judge {mirror 0.5 vb -0.3 ring 0.2} $bucket::budget} message] $message
} -result {1 {mirror term "0.5%" is not a number} 1 {vb term -0.3 is negative}}

test bucket-3.11 {worst corner of each term in both orders} -body {
    set first [dict create tt {mirror 0.426 vb 0.31 ring 0.2} ss_cold {mirror 0.534 vb 0.28 ring 0.25}]
    set second [dict create ss_cold {mirror 0.534 vb 0.28 ring 0.25} tt {mirror 0.426 vb 0.31 ring 0.2}]
    list [bucket::worst_terms $first {mirror vb ring}] [bucket::worst_terms $second {mirror vb ring}]
} -result {{mirror {ss_cold 0.534} vb {tt 0.31} ring {ss_cold 0.25}} {mirror {ss_cold 0.534} vb {tt 0.31} ring {ss_cold 0.25}}}

# Results

test bucket-4.1 {timing of two rings} -body {
    set timing [bucket::read_timing [case_folder timing_good] {p n}]
    list [dict get $timing p frequency] [dict get $timing n vb] [dict get $timing n supply]
} -result {1.3635732054e+06 6.4430000000e-01 6.0318200000e-01}

test bucket-4.2 {garbled frequency fails} -body {
    bucket::read_timing [case_folder timing_garbled] {p n}
} -returnCodes error -match glob -result {*timing_garbled/results.txt:4: frequency_n "1.365e+06Hz" is not a number}

test bucket-4.3 {missing VB fails} -body {
    bucket::read_timing [case_folder timing_missing] {p n}
} -returnCodes error -match glob -result {*timing_missing/results.txt: no value of vb_n}

test bucket-4.4 {error line fails} -body {
    bucket::read_timing [case_folder timing_error_line] {p n}
} -returnCodes error -match glob -result {*timing_error_line/results.txt:4: garbled line "Error: measure  t_last_n  (WHEN) : out of interval"}

test bucket-4.5 {negative frequency fails} -body {
    bucket::read_timing [case_folder timing_negative] {p n}
} -returnCodes error -match glob -result {*frequency_n -1.3650675128e+06 is not positive}

test bucket-4.6 {missing results fail} -body {
    bucket::read_timing [file join $run_dir no_such_run] {p n}
} -returnCodes error -match glob -result {can't read *no_such_run/results.txt*}

test bucket-4.7 {VB copies with their feeds} -body {
    bucket::read_vb [case_folder vb_good] 1 2 1
} -result {{6.4161298904e-01 6.4162600325e-01 9.7702100000e-08 9.7601300000e-08} {6.4090179706e-01 6.4310179706e-01 9.7650000000e-08 9.7550000000e-08}}

test bucket-4.8 {values beyond the copies fail} -body {
    bucket::read_vb [case_folder vb_good] 2 1 0
} -returnCodes error -result {build/tests/bucket_bias/vb_good: 8 values, not 2}

test bucket-4.9 {garbled VB fails} -body {
    bucket::read_vb [case_folder vb_garbled] 1 2 1
} -returnCodes error -match glob -result {*vb_garbled/results.txt:6: v(vbn2) "0.643.1" is not a number}

test bucket-4.10 {missing feed current fails} -body {
    bucket::read_vb [case_folder vb_missing] 1 2 1
} -returnCodes error -match glob -result {*vb_missing/results.txt: no value of i(vfn2)}

test bucket-4.11 {error line fails} -body {
    bucket::read_vb [case_folder vb_error_line] 1 2 1
} -returnCodes error -match glob -result {*vb_error_line/results.txt:5: garbled line "Error: no such vector v(vbp2)"}

test bucket-4.12 {a value given twice fails} -body {
    bucket::read_vb [case_folder vb_twice] 1 2 1
} -returnCodes error -match glob -result {*vb_twice/results.txt:9: v(vbp1) given twice}

# Fixed figures

test bucket-5.1 {mirror figures of the guide} -body {
    bucket::mirror_figures [file join $root doc mirror.rst] {tt ss_cold ss_hot ff_cold ff_hot}
} -result {tt 0.426 ss_cold 0.534 ss_hot 0.365 ff_cold 0.475 ff_hot 0.336}

test bucket-5.2 {the Monte Carlo column is found by its header} -body {
    bucket::mirror_figures [file join $cases mirror_good.rst] {ss_cold tt}
} -result {ss_cold 0.534 tt 0.426}

test bucket-5.3 {garbled figure fails} -body {
    bucket::mirror_figures [file join $cases mirror_garbled.rst] {tt ss_cold}
} -returnCodes error -result {mirror spread at ss_cold "0.534 %" is not a number}

test bucket-5.4 {missing corner fails} -body {
    bucket::mirror_figures [file join $cases mirror_missing_corner.rst] {tt ss_cold}
} -returnCodes error -match glob -result {*mirror_missing_corner.rst: no mirror spread at ss_cold in table "The chosen unit at every corner"}

test bucket-5.5 {missing table fails} -body {
    bucket::mirror_figures [file join $cases mirror_no_table.rst] {tt}
} -returnCodes error -match glob -result {*mirror_no_table.rst has no table "The chosen unit at every corner"}

test bucket-5.6 {short row fails} -body {
    bucket::mirror_figures [file join $cases mirror_short_row.rst] {tt ss_cold}
} -returnCodes error -match glob -result {*row "ss_cold, 0.534" of table "The chosen unit at every corner" has 2 cells, not 3}

test bucket-5.7 {limits of the specification} -body {
    set path [file join $root signoff quantizer.limits.toml]
    list [ringstudy::read_limit $path vdd_shift max] [ringstudy::read_limit $path ring_mismatch max]
} -result {3 3}

test bucket-5.8 {limit of the right row} -body {
    ringstudy::read_limit [file join $cases limits_good.toml] ring_mismatch max
} -result 2.5

test bucket-5.9 {garbled limit fails} -body {
    ringstudy::read_limit [file join $cases limits_garbled.toml] vdd_shift max
} -returnCodes error -result {max of row vdd_shift "three" is not a number}

test bucket-5.10 {missing limit fails} -body {
    ringstudy::read_limit [file join $cases limits_no_key.toml] vdd_shift max
} -returnCodes error -match glob -result {*limits_no_key.toml: row vdd_shift has no max}

test bucket-5.11 {a row twice or missing fails} -body {
    list [catch {ringstudy::read_limit [file join $cases limits_twice.toml] vdd_shift max} message] $message \
        [catch {ringstudy::read_limit [file join $cases limits_good.toml] power_max max} message] $message
} -match glob -result {1 {*limits_twice.toml: 2 rows named vdd_shift, not one} 1 {*limits_good.toml: 0 rows named power_max, not one}}

# Netlists

test bucket-6.1 {VB nets of a wired pair} -body {
    bucket::pair_nets [file join $cases pair_wired.spice]
} -result {P vbp N vbn}

test bucket-6.2 {a ring whose VB is open fails} -body {
    bucket::pair_nets [variant pair_open.spice pair_wired.spice {"RST VSS VBP" "RST VSS net3"}]
} -returnCodes error -match glob -result {*pair_open.spice: VB of ring P is on net3 and FEEDP on VBP, so the feed does not drive the ring's VB}

test bucket-6.3 {feeds on the wrong rings fail} -body {
    bucket::pair_nets [variant pair_swapped.spice pair_wired.spice {"IINN VBP VBN" "IINN VBN VBP"}]
} -returnCodes error -match glob -result {*pair_swapped.spice: VB of ring P is on VBP and FEEDP on VBN, so the feed does not drive the ring's VB}

test bucket-6.4 {shared VB fails} -body {
    bucket::pair_nets [variant pair_shared.spice pair_wired.spice {"IINN VBP VBN" "IINN VB VB" "RST VSS VBP" "RST VSS VB" "RST VSS VBN" "RST VSS VB"}]
} -returnCodes error -match glob -result {*pair_shared.spice: both rings share VB net vb}

test bucket-6.5 {a pair without its rings fails} -body {
    bucket::pair_nets [variant pair_no_ring.spice pair_wired.spice {".subckt cco_ring" ".subckt other_ring"}]
} -returnCodes error -match glob -result {*pair_no_ring.spice holds no subcircuit cco_ring}

test bucket-6.6 {VB diode of the ring} -body {
    set diode [bucket::diode [file join $root tests cases sizing netlist_good.txt]]
    list [dict get $diode count] [near [dict get $diode area] 33.6] [lmap line [dict get $diode lines] {lindex $line 0}]
} -result {2 1 {XMD0 XMD1}}

test bucket-6.7 {diode units that do not reach VSS fail} -body {
    set path [file join $run_dir ring_broken.spice]
    ringstudy::write_text $path [string map {"net1 VB VSS VSS" "net1 VB net2 VSS"} \
        [ringstudy::read_text [file join $root tests cases sizing netlist_good.txt]]]
    bucket::diode $path
} -returnCodes error -match glob -result {*ring_broken.spice: the 2 diode units do not run in series from VB to VSS}

test bucket-6.8 {continuation lines join their device} -body {
    bucket::netlist_lines "XM1 a b c d model\n+ W=1 L=2\n* note\nXM2 e f g h model"
} -result {{XM1 a b c d model  W=1 L=2} {* note} {XM2 e f g h model}}

# Decks

test bucket-7.1 {held VB is one source for both rings} -body {
    set deck [bucket::ring_deck t {*models} ring.spice {TAP0 TAP1 RING RST VSS VB} 1.2 {p n} {held 0.644} 3]
    list [regexp -all -line {^VVB vb 0 0.644$} $deck] [regexp -all -line {^IFEED} $deck] \
        [regexp -all -line {^\.options seed=3$} $deck] [regexp -all -line {^x_[pn] .* rst 0 vb cco_ring$} $deck]
} -result {1 0 1 2}

test bucket-7.2 {fed VB is one feed a ring} -body {
    set deck [bucket::ring_deck t {*models} ring.spice {TAP0 TAP1 RING RST VSS VB} 1.2 ring {feed 1e-7}]
    list [regexp -all -line {^IFEED_ring vdd ring_vb 1e-07$} $deck] [regexp -all -line {^VVB} $deck] \
        [regexp -all -line {^\.options seed} $deck]
} -result {1 0 0}

test bucket-7.3 {unknown drive or port fails} -body {
    list [catch {bucket::ring_deck t {} ring.spice {TAP0 RING VB} 1.2 ring {forced 0.6}} message] $message \
        [catch {bucket::ring_deck t {} ring.spice {TAP0 RING VB VDD} 1.2 ring {held 0.6}} message] $message
} -result {1 {VB drive "forced" is not feed or held} 1 {ring port VDD is not known to the study}}

test bucket-7.4 {pair deck averages the pair's VB nets} -body {
    set deck [bucket::pair_deck t {} pair.spice {VDD VSS IBIAS IINP IINN RST TAPP0 TAPP1 TAPN0 TAPN1} 1.1 {P vbp N vbn}]
    list [regexp -all -line {^x1 vdd 0 ibias iinp iinn rst tapp0 tapp1 tapn0 tapn1 cco_pair$} $deck] \
        [regexp -all -line {avg v\(x1\.vb[pn]\)} $deck] [regexp -all -line {^IBIAS ibias 0 3e-07$} $deck]
} -result {1 2 1}

test bucket-7.5 {VB deck feeds each copy from its own mirror} -body {
    set diode [dict create lines {{XMD0 VB VB VSS VSS model W=1 L=2}}]
    set mirror [dict create netlist pair.spice ports {VDD IBIAS VSS OUTP OUTN FEEDP FEEDN}]
    set deck [bucket::vb_deck t {} 1.2 $diode 11 2 2 $mirror]
    list [regexp -all -line {^xm1[12] vdd ibias1[12] 0 0 0 feedp1[12] feedn1[12] bias_mirror$} $deck] \
        [regexp -all -line {^xd[pn]1[12] vb[pn]1[12] 0 vb_diode$} $deck] [regexp -all -line {^print .*results.txt$} $deck]
} -result {2 4 2}

test bucket-7.6 {unknown mirror port fails} -body {
    set mirror [dict create netlist pair.spice ports {VDD IBIAS VSS OUTP OUTN FEEDP FEEDN TRIM}]
    bucket::vb_deck t {} 1.2 [dict create lines {}] 1 1 1 $mirror
} -returnCodes error -result {mirror port TRIM is not known to the study}

# Live deck

test bucket-8.1 {one ring at tt with VB held} -body {
    puts "bucket_bias.test: making build/xschem/cco_ring.spice"
    exec env -u SUGAR_SIZES make -s -C $root build/xschem/cco_ring.spice 2>@1
    set netlist [file join $root build xschem cco_ring.spice]
    set ports [dict get [ringstudy::ring_ports $netlist [ringstudy::read_text $netlist] $sizing::stages] ports]
    set kit [ringstudy::kit ngspice]
    set corner [dict get [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]] tt]
    set folder [file join $run_dir live]
    file mkdir $folder
    ringstudy::write_text [file join $folder deck.spice] [bucket::ring_deck "live ring at tt" \
        [sizing::corner_lines $kit $corner] $netlist $ports 1.2 ring {held 0.644}]
    puts "bucket_bias.test: running the ring at tt with VB held at 0.644 V"
    ringstudy::run_decks [list $folder] bucket_bias ringstudy::check_log
    set run [dict get [bucket::read_timing $folder ring] ring]
    puts [format "bucket_bias.test: %.6g Hz, VB %.6g V, ring supply %.4g V" \
        [dict get $run frequency] [dict get $run vb] [dict get $run supply]]
    list [expr {[dict get $run frequency] > 1.0e6 && [dict get $run frequency] < 1.7e6}] \
        [near [dict get $run vb] 0.644 1e-6] [expr {[dict get $run supply] > 0.4 && [dict get $run supply] < 0.8}]
} -result {1 1 1}

cleanupTests
