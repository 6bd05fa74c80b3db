Power bench's code bound as a goal
==================================

The check that the synthesised logic, run as kit cells in the power bench, converts correctly was written as a [[goal]] on the bench's printed error_lsb. A goal bounds only the figures of the run's rows, and no row read that figure, so a whole sign-off run on a clean clone ended SIGNOFF FAIL on goals while every row of the specification was met or on the pending list. Runs of the benches alone with ``signoff sim`` did not show it, as they judge no goals.

The bound is now the project's own row power_codes in signoff/adc.toml, at most 2 LSB at tt, the function row's bar. Its first run alone at tt read 0 LSB (703 for the ideal 700).
