model bench: gm_cell DC sweeps and admittances at its operating point
.include header.spice
.include cells.spice
.include operating_point.spice
.include cell_fixture.sp
.control
pre_osdi vireo_gm.osdi
op
let idd = -i(vdd)
let vcm = v(vref)
wrdata cell_op.txt idd vcm

dc vdm -0.3 0.3 2m
let id = i(vop) - i(von)
wrdata cell_vd.txt id

dc vod -0.1 0.1 2m
let id = i(vop) - i(von)
wrdata cell_vod.txt id

dc vom -0.1 0.1 2m
let icm = (i(vop) + i(von)) / 2
wrdata cell_vom.txt icm

dc vim -0.1 0.1 2m
let icm = (i(vop) + i(von)) / 2
wrdata cell_vim.txt icm

* gm and input admittance: differential input, outputs at ac ground
alter vdm acmag=1
ac dec 20 1meg 100meg
let y21 = i(vop) - i(von)
let yin = -i(vmp) / 0.5
wrdata cell_ac_in.txt y21 yin

* output admittance: differential output drive, inputs at ac ground
alter vdm acmag=0
alter vod acmag=1
ac dec 20 1meg 100meg
let yout = -i(vop) / 0.5
wrdata cell_ac_out.txt yout

* VCTL's load on the CMFB amplifier
alter vod acmag=0
alter vctl acmag=1
ac dec 20 1meg 100meg
let yctl = -i(vctl)
wrdata cell_ac_ctl.txt yctl
.endc
.end
