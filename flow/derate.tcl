# On-chip variation derate

# The flow's write_sdc drops derates, so the run-time platform copy sources
# this file after every read of the constraints, and the timing script does too.

set_timing_derate -early 0.95
set_timing_derate -late 1.05
