Written by tests/cases/make_cases.py: not a plain number
.param period={2*stair_step}
