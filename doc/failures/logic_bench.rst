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
