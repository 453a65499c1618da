cell zv7t__fill_1
pins {VPWR inout VGND inout VPB inout VNB inout}

