# lna_ctrl through the stock OpenROAD flow with the reset synchroniser bypassed

Made by `NUM_CORES=1 signoff sim signoff/lna.toml flow -j 1` in a copy of the project with
tests/faults/reset_sync_bypass.patch applied (benches/flow.py running flow/run.sh in the
bench's run folder). The run took 65 s of wall time on one core (54 s user, 8 s system).
The bench printed the lines below.

```
setup_slack_slow_ns = 20.325
hold_slack_slow_ns = 0.398
no recovery path at the slow corner
no removal path at the slow corner
setup_slack_fast_ns = 21.107
hold_slack_fast_ns = 0.134
no recovery path at the fast corner
no removal path at the fast corner
route_drc = 0
antenna_nets = 0
violations = 0
setup_slack_ns = 20.325
hold_slack_ns = 0.134
```

signoff judged the rows as follows.

```
row flow_violations, met: 0 violations (at most 0) at tt
row flow_setup, met: 20.325 ns (at least 0) at tt
row flow_hold, met: 0.134 ns (at least 0) at tt
row flow_recovery, not measured: 1 of 1 runs gave no value: at tt, no line 'recovery_slack_ns = number' was printed
row flow_removal, not measured: 1 of 1 runs gave no value: at tt, no line 'removal_slack_ns = number' was printed
```

Synthesis removed the two synchroniser stages, which drive nothing once reset_n is rst_n,
and gave 47 cells of 1034 um2 with 13 sg13g2_dfrbpq_1 flip-flops (synth_stat.txt). Every
asynchronous reset pin is then reached only from rst_n, which the constraints make a false
path, so the timer found no recovery or removal path at either corner. The timing script
writes "no recovery path" and "no removal path" for such a check, and the bench prints no
slack for it.

In the same patched copy, `NUM_CORES=1 signoff run signoff/lna.toml --only =spec
--items=flow_recovery -j 1` (68 s) gave the row the status fail, not error, which is what
the faults check needs. The same scripts on an unpatched copy (`NUM_CORES=1 signoff sim
signoff/lna.toml flow -j 1`, 69 s) gave the figures of runs/flow_lna_ctrl.md unchanged, with
recovery and removal slack of 29.834 and 0.184 ns.

The logic bench on the patched copy (`signoff sim signoff/lna.toml logic -j 1`) counted
17888 failed checks, because en and code move two edges earlier than the model after a
release. Its count of en high without the stored code stayed at 0.
