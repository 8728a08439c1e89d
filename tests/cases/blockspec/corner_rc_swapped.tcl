# the corner-RC pairs swapped: the tt session got the ss pair (kit slow + our ss Liberty,
# with its RC) and the other way round.  The platform has one RC set, so only the MOS
# half of a pair can differ: the swap must fail on the Liberty.
set expect {FAIL {tt: lib}}
rb_swap tt ss lib(*)
rb_swap tt ss spef
