# the period the tt session holds one write_sdc digit (0.0001 ns) off the spec's
set expect {FAIL {tt.sdc: period}}
rb_set tt.sdc period [expr {[rb_get tt.sdc period] + 0.0001}]
