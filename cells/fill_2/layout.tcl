# zv7t__fill_2: rails, wells and implant bands only, 2 site(s).
zl::begin zv7t__fill_2 2
zl::finish zv7t__fill_2
