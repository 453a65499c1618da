cell zv7t__fill_2
pins {VPWR inout VGND inout VPB inout VNB inout}

