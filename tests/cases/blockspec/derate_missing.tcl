# the ss session without its late net derate
set expect {FAIL {ss.sdc: derate_net_late missing}}
rb_unset ss.sdc derate_net_late
