* model bench: fixture around one gm_cell, as the filter biases it
* The bias tree is the filter's own, on a supply of its own so that i(vdd) is the cell's alone.
* Inputs and outputs ride on VREF through series sources: vdm and vod are differential, vim and
* vom common-mode offsets; the zero-volt sources vmp vmn vop von read the pins' currents
* (positive out of the pin).
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias dc 10u
xbias ibias vbn vbp vref vddb 0 bias_tree
ecm cm 0 vref 0 1
vctl vctl 0 dc {vctl_op}

vdm dm 0 dc 0
vim im 0 dc 0
eip1 ip1 cm im 0 1
eip ip ip1 dm 0 0.5
ein1 in1 cm im 0 1
ein in in1 dm 0 -0.5
vmp inp ip dc 0
vmn inn in dc 0

vod od 0 dc 0
vom om 0 dc 0
eop1 op1 cm om 0 1
eop op op1 od 0 0.5
eon1 on1 cm om 0 1
eon on on1 od 0 -0.5
vop outp op dc 0
von outn on dc 0

xdut inp inn outp outn vbn vbp vctl vdd 0 gm_cell
