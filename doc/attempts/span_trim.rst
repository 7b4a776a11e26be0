==========================
Span trim of the dtc
==========================

The logic's span trim sets the dtc's span code in its SPAN state, before the loop closes, so that the dtc's span is
one TDC step within +-5 % at every N and corner. The logic bench on the model (``tests/logic_bench``, seven DCO
fits) checks the span after every lock, and the row ``logic_bench`` allows no failed check. Every figure below is
from that bench or from the model, in runs of 2026-12-21 on copies of the logic; the logic design failures, items
14 and 16, give the analysis behind them.

1. The problem
==============

With the ring enabled after the bias settles, the bench counts failed checks on a few locks whose trim ends on the
span code beyond the nearest one (0.898 to 1.056 steps). The estimate alone is unbiased: the ``span_estimate`` test
reads +0.12 % over seven cases of 48 judgements (RTL, Icarus). A single final count of 768 samples at the span
state's drifts scatters by about 1.3 to 1.6 %, so it picks the second-nearest code now and then, and where the dtc's
codes lie 5 to 7 % apart that code lies beyond 5 %.

2. Attempts
===========

Table 1 gives each attempt and the failed checks of the bench at the generator's first seed.

.. table:: Table 1. Attempts on the span trim

   == ============================================================ ============= ======================================
   #  Change                                                       Failed checks Other figures
   == ============================================================ ============= ======================================
   1  span law taken as 1/(31 - s) in place of 4 % a code          0             kept; the ring was then enabled with the bias, and a pole_27 case read 18.8 % before it
   2  final count of 1,024 samples in place of 768                 2             ss ratio_1.05 at N = 16, 0.943 steps
   3  steered drift 6 to 19 /128 step, 14 and 16 windows           14 and 12
   4  a long count that moves one code checked by another          11, 13, 12    18 windows: cold start 19.5 us
   5  phase walk of 0 or 2 cells a quarter of the cycles           7
   6  phase walk a sixteenth of the cycles                         0             span error 4.77 % and cold start 17.4 us on the trial fits
   7  one-cycle kick of 0 to 7 fine LSBs before each window        1             span error 3.49 %, cold start 16.6 us on the trial fits
   8  a jump of 0 to 16 steps before each window                   1, 3 and 6    at seeds 2545_f491, 1234_5678, 0bad_cafe
   9  attempt 8 with final counts of 896 and 1,024 samples         2 to 3        16 windows: cold start 18.5 us
   == ============================================================ ============= ======================================

The logic as it stands fails 11, 0 and 4 checks at the three seeds on the earlier fits, and 5 on the fits of the
present circuit (``bash tests/logic_bench/bench.sh``). Each attempt moves which locks miss more than it lowers how
many, and none is kept.

3. State
========

The row ``logic_bench`` stays in ``signoff/pending`` with the count of the present fits. A fix must lower the
scatter of the final judgement itself, for example by a finer span trim (codes 3 % apart or less, so that the
second-nearest code still lies within 5 %) or by a judgement over more samples that the cold start can afford, and
it must be judged at several seeds.
