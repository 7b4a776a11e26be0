Logic bench failures
====================

1. Calibration case that calibrated
-----------------------------------

The first run of the case whose calibration cannot succeed reported no calibration-failed flag at N = 12 (model,
logic bench on the made-up test input ``tests/model/fit_made_up.txt``). The bench scaled the ring's fine gain
before the cold start, from K_DCO at the band nearest 3.0 GHz on the law (wide 2), so that G = 8 would give 1.4
times the target. The search chose wide 3, where K_DCO per unit load is about 23 % lower, and G = 8 then counted
1.075 times the target, inside the window. The gain is now scaled as calibration begins, from the band that the
search chose, and the same run flags the failure at G = 8 and G = 31 at both N = 12 and N = 16.

2. Failed checks with a clean exit status
-----------------------------------------

The bench's program ended with status 0 whenever every fit file could be read, however many checks failed, so
only the count that sign-off reads judged the cases and the bench script passed when run on its own. On a made-up
test input (the tt fit with every frequency halved) it printed 12 failed cases and ``failures = 15`` and still
ended with status 0 (model, logic bench, run of 2026-12-21). The program now ends with status 1 whenever a check
fails, and a missing or unreadable fit file counts as a failed check while the other fits still run. The same
input now ends with status 1. Sign-off voids a command bench that ends with a non-zero status, so its row then read
no value at all (signoff sim of the logic bench on a copy with the planted gain-calibration fault, 2026-12-21). The
sign-off script takes status 1 with a printed count of failed checks as a complete run, and the row reads that
count (31 on the same copy, one of them a fit file not yet made).

3. dtc delay counted twice
--------------------------

The bench's first dtc delayed the whole reference edge by the made-up dtc's delay, while the loop model
already delays the TDC's sample by an ideal dtc whenever the fit file has no dtc lines. The span trim then read
about twice the span and drove the code to 0 in all 15 cold starts at tt, ss and ff (model, logic bench, run of
2026-12-21). The bench now writes its made-up dtc into each table's fit as measured dtc lines for all 16 span
codes, which the model uses in place of the ideal one, and the same cold starts lock with the span at 0.975 to
1.028 steps.

4. Relock check that read a wide probe
--------------------------------------

The relock case reported an alive check at held codes at every fit, because its check ran once more on the
cycle after the state had left the alive check, when the first wide probe was already out (model, logic bench,
run of 2026-12-21). The codes are now checked only while the state is the alive check, and every relock counts
the ring at wide 0, mid 0 and narrow 0.
