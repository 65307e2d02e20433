# lna_ctrl through the stock OpenROAD flow

These figures come from `signoff sim signoff/lna.toml flow -j 1` on the controller with its
reset synchroniser (benches/flow.py running flow/run.sh in the bench's run folder). The
figures that the bench printed are copied below.

```
setup_slack_slow_ns = 20.340
hold_slack_slow_ns = 0.373
recovery_slack_slow_ns = 29.834
removal_slack_slow_ns = 0.543
setup_slack_fast_ns = 21.112
hold_slack_fast_ns = 0.124
recovery_slack_fast_ns = 30.542
removal_slack_fast_ns = 0.184
route_drc = 0
antenna_nets = 0
violations = 0
setup_slack_ns = 20.340
hold_slack_ns = 0.124
recovery_slack_ns = 29.834
removal_slack_ns = 0.184
```

The slow corner is the kit's 1.08 V, 125 C Liberty and the fast one its 1.32 V, -40 C
Liberty, each loaded alone, with a 5% derate on cell and net delays. Synthesis gave 50
cells of 1139 um2, 15 of them sg13g2_dfrbpq_1 flip-flops (synth_stat.txt). rst_n reaches
only the synchroniser and is a false path; recovery and removal time the synchronised reset
at the registers that it clears.
