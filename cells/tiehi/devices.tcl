cell zv7t__tiehi
pins {HI out VPWR inout VGND inout VPB inout VNB inout}
dev MN nfet_01v8 0.51 0.15 1 x x VGND VNB
dev MP pfet_01v8_hvt 0.80 0.15 1 HI x VPWR VPB
