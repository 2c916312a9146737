# Operating points lost with the SPARSE solver

After the power-down work, the powerdown bench at slow (ss, 1.08 V, −20 C) stopped before its
first time point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed, with every analog node at NaN and no node named. Each of the eight
device changes in the excitation buffer converged when made alone and in several groups, but
not all together, so no one device was at fault. Raising itl1 to 1000 (benches/frontend.inc)
mended that case.

It came back in three other forms: 16 of the 30 mismatch samples of the offset bench at slow
(`make mc`), three of four device orders of the extracted core at slow, and the lock bench at
fast with 50 pF, which stopped at 19.245 µs inside the comparator's transition, where both
branches trip in the same step. With KLU (`[spice] options = "klu"` in both sign-off
configurations) all 30 slow samples ran (`signoff sim` with a configuration that included
signoff/slitau.toml and set KLU: 3σ of −1.15 and +1.15 %), and so did the fast 50 pF run (code 4,
84.9 %). A 10 pF lock run at typ gave the same code and a fill within 0.04 % of the SPARSE run.

We did not find why SPARSE loses these points. ngspice refuses .noise under KLU, so the model's
noise deck (benches/model/noise.sp) selects the sparse solver itself after the header.
