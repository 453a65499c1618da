cell zv7t__tap
pins {VPWR inout VGND inout}

