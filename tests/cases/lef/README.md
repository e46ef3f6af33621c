# LEF test inputs

Hand-written inputs for tests/test_lef_check.py, which runs layout/lef_check.tcl on each. They
describe a made-up astgate_driver macro of 60 um by 30 um with round coordinates: good.lef passes,
and each other file carries the one fault that its name gives. None of them is the macro's LEF
view, which `make layout` writes under build/ and which is never committed.
