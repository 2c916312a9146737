# Drawn blocks' configurations timing out behind the front end's

`make check` ran the three drawn blocks' configurations at nice 10, so that they would fill the
cores that signoff/slitau.toml left idle without delaying it. In the CI run of commit 468646b
(`bash .ci/run` in a fresh clone) the machine was slower than in the runs before.
signoff/slitau.toml took 2263 s against 1145 s in the run of commit 3efc31d, with every row met,
and the nice-10 runs got almost no CPU while it ran. Two sensitivity runs of
signoff/slitau_core.toml at slow had used about 2.6 minutes of CPU each in their first 28
minutes. The run at ΔC = −250 fF there and the linearity runs of signoff/slitau_ladders.toml at
all three corners reached signoff's 30-minute time-out of an ngspice run, and both
configurations ended SIGNOFF FAIL.

The same machine showed the spread after CI, in a copy of one slow 50 pF lock run folder. Alone,
ngspice's analysis time was 70.5 s and, a few minutes later, 109.1 s. A 12 µs cut of the run
took 22.6 s of CPU alone and 30.8 to 33.5 s each as one of eight copies run at once.

A lower priority makes the wall time of a run depend on how long another configuration keeps the
cores busy, and signoff's time-out is wall time. Fix: every configuration runs at one priority, as
in commit 4fad125, so each ngspice run gets its share of the cores. That can cost CI time: commit
4fad125 took 1435 s, and commit 3efc31d, with the drawn blocks at nice 10 and the logic bench's
corners side by side, 1189 s. The CI time stays on the pending list.

The CI run of commit 2cfdd2b, at one priority on the same slow machine, ended SIGNOFF PASS on all
four configurations with every figure as before, in 2453 s. signoff/slitau_core.toml took 766 s
and signoff/slitau_ladders.toml 699 s, and signoff/slitau.toml stayed the tail at 2371 s.
