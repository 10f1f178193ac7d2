# ----------------------------------------------------------------------------
# extract_devices.tcl    Magic device extraction of one flat GDS
# ----------------------------------------------------------------------------
#
# CESTOR_GDS=layout.gds CESTOR_TOP=NAME CESTOR_OUT=folder \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   cestor/tech/extract_devices.tcl
#
# Magic applies the kit's input rules cell by cell, so a kit cell read as a
# cell of its own never sees the nBuLay of its neighbour, and its p+ on a narrow
# band would come back as sg13_lv_pmos where a flat read gives a pnpMPA.  The
# GDS must therefore be flat, and a layout with subcells is refused.

proc fail {message} {
    puts stderr "extract_devices: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc run {} {
    set gds [file normalize [setting CESTOR_GDS]]
    set top [setting CESTOR_TOP]
    set out [file normalize [setting CESTOR_OUT]]
    if {![file isfile $gds]} {
        fail "no GDS file $gds"
    }
    file mkdir $out
    file delete -force $out/$top.ext $out/$top.spice

    # read and check
    crashbackups stop
    drc off
    gds drccheck no
    gds read $gds
    if {[cellname list exists $top] eq "0"} {
        fail "$gds has no cell $top"
    }
    load $top
    set children [cellname list children $top]
    if {[llength $children] > 0} {
        fail "$top is not flat: [join $children {, }]"
    }

    # extract
    cd $out
    extract style ngspice()
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $top.spice
    if {![file isfile $out/$top.spice] || [file size $out/$top.spice] == 0} {
        fail "Magic wrote no netlist $out/$top.spice"
    }
}

if {[catch run problem]} {
    fail $problem
}
quit -noprompt
