# Flow slack read in seconds

The first draft of `flow/run.tcl` read the worst slack through `sta::worst_slack_cmd max` and printed it with `%.4f`. Both corners then printed a setup and a hold slack of 0.0000, while `report_worst_slack` in the same OpenROAD run gave 11.99 ns and 0.82 ns at the slow corner. The command returns the slack in seconds, the timer's internal unit, so every slack rounds to zero, and zero passes a bar of `min = 0`.

The script now calls `worst_slack -max` and `worst_slack -min`, which return the slack in the units of the Liberty file (ns). It also stops with status 2 when a slack is not a number or its magnitude is above 1000 ns, because a corner without constrained paths reports a slack of 1e30.
