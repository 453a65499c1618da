cell zv7t__fill_4
pins {VPWR inout VGND inout VPB inout VNB inout}

