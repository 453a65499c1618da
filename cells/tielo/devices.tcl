cell zv7t__tielo
pins {LO out VPWR inout VGND inout VPB inout VNB inout}
dev MP pfet_01v8_hvt 0.80 0.15 1 x x VPWR VPB
dev MN nfet_01v8 0.51 0.15 1 LO x VGND VNB
