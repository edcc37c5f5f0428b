# Test cases

Every file here except this one and `make_cases.py` is written by `python3 tests/cases/make_cases.py`:
synthetic lock-bench waveforms in ngspice's `wrdata` layout, with their known answers worked out
from the construction, and one data file cut off in the middle of a row.
