# Range logic faults of the first landing

Four faults in rtl/slitau_ctrl.sv were found by a testbench run outside the project and are
mended in commit 69a3101. Each now has a case in the logic bench (benches/rtl/), and
doc/design_review.rst lists them as cases 19 to 22.

**Dead band of 0.5 on downward moves.** The divider gives the target in eighths, truncated, and
the band test compared that quotient with the code. Upward, truncation only lowers the target,
so the band stayed exact. Downward, a target 0.6 below the code (quotient 4.8 eighths short)
read as 5 eighths short and moved. At code 12 with count 421 (target 11.401) the code went to
11, and on the extracted core a 2 pF sensor at typ stepped from 39 to 38 and missed the stretch
row settle_3. Fix: where the quotient sits exactly five eighths below the code, a non-zero
remainder puts the target inside the band. The lock bench at typ with 2 pF now holds code 39
from conversion 3 on.

**Open sensor read as locked.** With no pulse the code climbs to 63 and stays there, because the
clamp brings every larger target back to 63, and locked only asked whether the code had changed.
Fix: locked needs the unclamped target inside the band, no clip, and a count of at least 300.

**First pulse only.** The counter stopped at the first falling edge in the window, so a glitch of
one sample before the pulse counted 1 and the real pulse, clipped or not, was ignored. Fix: each
channel keeps its current run and the longest run so far, and the run still high at the window's
end is a clip when it is at least as long as every earlier one.

**diff read twice.** The divider's operands took diff when the conversion started and the code
update took it again when the division ended, so a change in between mixed the modes. Fix: a
change of the synchronised diff pulls the release synchroniser low for one cycle, which clears
the controller as en low does. Raising diff together with en costs one such restart in the first
off-phase, a few clock cycles that no conversion sees.
