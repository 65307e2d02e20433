# lna_ctrl through the stock OpenROAD flow

These figures come from the flow bench of `signoff run signoff/lna.toml` on the controller with its
reset synchroniser (benches/flow.py running flow/run.sh in the bench's run folder). The
figures that the bench printed are copied below.

```
setup_slack_slow_ns = 19.616
hold_slack_slow_ns = 0.363
recovery_slack_slow_ns = 29.747
removal_slack_slow_ns = 0.615
setup_slack_fast_ns = 20.818
hold_slack_fast_ns = 0.119
recovery_slack_fast_ns = 30.506
removal_slack_fast_ns = 0.209
route_drc = 0
antenna_nets = 0
violations = 0
setup_slack_ns = 19.616
hold_slack_ns = 0.119
recovery_slack_ns = 29.747
removal_slack_ns = 0.209
```

The slow corner is the kit's 1.08 V, 125 C Liberty and the fast one its 1.32 V, -40 C
Liberty, each loaded alone, with a 5% derate on cell and net delays. Synthesis gave 68
cells of 1482 um2, 17 of them sg13g2_dfrbpq_1 flip-flops (synth_stat.txt), for the
controller with its low-power mode (lp, trim_lp, lp_mode and the mode-change count). rst_n reaches
only the synchroniser and is a false path; recovery and removal time the synchronised reset
at the registers that it clears.
