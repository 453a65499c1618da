# zv7t__fill_1: rails, wells and implant bands only, 1 site(s).
zl::begin zv7t__fill_1 1
zl::finish zv7t__fill_1
