Model bench stopped on a paused swing detector run
==================================================

Once ``benches/swing_detect.sp`` stopped each bisection run with ``stop when`` as soon as ok set, the model bench failed at tt and ss_hot in its block decks (``signoff sim signoff/pll.toml model --corner tt`` and by hand at ss_hot, commit b00f6c7). ngspice reports the first pause of a transient as "doAnalyses: Too many iterations without convergence" and later ones as "pause requested", and ``wicktail/blocks.py`` took every line starting with "doAnalyses:" as an error. signoff itself had accepted the same lines in the detector's own bench. The log check now passes those two lines and still fails on an aborted analysis, a time step too small or any other doAnalyses line, with unit tests for each (commit db720f0).
