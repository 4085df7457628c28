model bench: gm_cell common-mode output current against VCTL
.include header.spice
.include cells.spice
.param vctl_op=0.9
.include cell_fixture.sp
.control
pre_osdi vireo_gm.osdi
dc vctl 0.3 1.4 5m
let icm = (i(vop) + i(von)) / 2
wrdata cell_vctl.txt icm
.endc
.end
