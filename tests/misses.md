# Listed misses of the project's own tests

Test cases that fail stay in the suite, marked as expected failures so that they do not fail CI,
and are listed here with their reason. `make test` prints this list. A miss that starts to pass is
reported by unittest as an unexpected success, which fails the run until it is taken off this list.

| test | what it asks | result | reason |
|---|---|---|---|
| tests/test_model.py: test_search_within_19khz | the search leaves at most 19 kHz (LEYRA architecture, Calibration and control) at 70 dB gain, T = 2, comparator offsets up to 4% of the kick, untrimmed errors -450 to +450 kHz | 19.57 kHz at +435 kHz with a +4% offset (model run) | the last window (W = 322) detects errors from about 15.7 kHz; a residual just above that is moved one scaled LSB (35 kHz at +6.8% g) to the other side. A last window of 300 to 310 samples gives 17.9 kHz in the model; the window formula is the architecture's and stays until the plan changes. The resonance row (30 kHz) keeps its margin. |
