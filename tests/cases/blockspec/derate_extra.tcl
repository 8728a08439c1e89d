# a derate the spec does not name (late setup/hold checks) in the SDC the flow wrote
set expect {FAIL {sdc: derate_check_late}}
rb_set sdc derate_check_late 1.05
