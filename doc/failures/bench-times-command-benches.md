# Run-time table stopped at the command benches

The CI run of 1398462 printed no run-time table. `scripts/bench_times.py` read each run's time from its run.sp and run.log, and the command benches (model, controller, reset and flow) leave neither, so the script stopped at the first of them and failed its step of the test run.

The script now takes a command bench's run from command.log.cmd, which signoff writes as the command starts, to command.log, written as it ends. A run folder with neither pair still fails, and the tests cover both kinds of folder.
