# Flow: per-corner slack report

The first run of the flow stopped in its final report with `invalid command name "sta::corners"`, in the hook that writes the slack of each corner. The timer in the installed OpenROAD calls its corners scenes, so `flow/corner_slack.tcl` lists them with `sta::scenes` and reads each one's worst slack with `sta::worst_slack_scene`. Its figures matched a separate session on the same `6_final.odb`, SPEF and SDC to the last digit, and the worst of the four corners matched the flow's own `finish__timing__setup__ws` and `finish__timing__hold__ws`.
