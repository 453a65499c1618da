# zv7t__fill_4: rails, wells and implant bands only, 4 site(s).
zl::begin zv7t__fill_4 4
zl::finish zv7t__fill_4
