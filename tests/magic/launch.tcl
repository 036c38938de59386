# Magic suite launcher

# Source the suite named in SUITE, since Magic reads only .tcl files as scripts
if {![info exists env(SUITE)] || ![file readable $env(SUITE)]} {
    puts "launch.tcl: SUITE names no readable suite"
    exit 1
}
source $env(SUITE)
