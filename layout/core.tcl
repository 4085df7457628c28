# vireo-ladder core: gm_cell and cmfb_amp drawn from the kit's generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# CELLS="gm_cell" in the environment draws one cell; GDS goes to build/layout/.

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
file mkdir $out
cd $out

set cells {gm_cell cmfb_amp}
if {[info exists ::env(CELLS)] && $::env(CELLS) ne ""} {
    set cells $::env(CELLS)
}

foreach cell $cells {
    source [file join $here $cell.tcl]
    gds write $cell.gds
}
quit -noprompt
