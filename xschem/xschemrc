# Project xschem set-up

# Load the kit's set-up
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project's symbols
set project_xschem_dir [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem_dir

# Read the ring sizes, or the candidate named by SUGAR_SIZES while sizing, then the mirror and sweep sizes and the bench loads
if {[info exists env(SUGAR_SIZES)] && $env(SUGAR_SIZES) ne ""} {
    source $env(SUGAR_SIZES)
} else {
    source [file join [file dirname $project_xschem_dir] design sizes.tcl]
}
source [file join [file dirname $project_xschem_dir] design mirror.tcl]
source [file join [file dirname $project_xschem_dir] design sweep.tcl]
source [file join [file dirname $project_xschem_dir] design benches.tcl]
source [file join [file dirname $project_xschem_dir] design sampler.tcl]

# Read the sizes of the digital part
source [file join [file dirname $project_xschem_dir] design digital.tcl]
