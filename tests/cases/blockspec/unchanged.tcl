# the read-back as it is: every value equals the spec
set expect PASS
