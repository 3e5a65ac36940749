# Slack rows hold at the slow and fast corners with a 5% derate. The flow's write_sdc drops derates, so every
# step that repairs timing, and the slack report, sources this file.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
