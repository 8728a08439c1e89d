# the ss session read no SPEF
set expect {FAIL {ss: spef}}
rb_unset ss spef
