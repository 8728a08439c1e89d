# the clock period in the SDC the flow wrote 1 % longer than the spec's
set expect {FAIL {sdc: period}}
rb_set sdc period [expr {[rb_get sdc period] * 1.01}]
