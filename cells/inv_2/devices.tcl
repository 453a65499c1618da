cell zv7t__inv_2
pins {A in Y out VPWR inout VGND inout VPB inout VNB inout}
dev MN nfet_01v8 0.51 0.15 2 Y A VGND VNB
dev MP pfet_01v8_hvt 0.80 0.15 2 Y A VPWR VPB
