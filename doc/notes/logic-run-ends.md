# A bubble in an end stage counted as a run

With the bubble filter's window filled out by repeating the end stages, the run-length testbench
run_length_tb failed on "bubble at stage 0" and "bubble at stage 47": the filter kept the bubble and
the stages behind it were counted as a whole run of 4 or 6 stages, which would pull the mean run down.

## Cause

A repeated end stage votes for itself twice, so an end stage that differs from its neighbours wins
the majority of five.

## Fix

The word is mirrored at its ends instead (stage 1 and 2 stand for the stages before stage 0). A bubble
in an end stage is then removed, and the one case lost is a real edge between stages 0 and 1, whose run
is then not whole and is dropped, which only costs a run.
