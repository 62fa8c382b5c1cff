# CI without matplotlib

The first `bash .ci/run` in a fresh venv stopped in the unit tests after 23 s. The leakage bar chart's test (tests/test_plot_leakage.py) draws a figure, and scripts/plot_leakage.py imports matplotlib, which CI did not install. The machine used for development had the package installed by hand, so the gap only showed in a new venv.

## Fix

CI installs matplotlib with pytest, numpy and gdstk. The next run in a fresh clone and a fresh venv (commit 84d886c) passed the 150 unit tests and went on to the sign-off.
