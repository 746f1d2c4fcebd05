Written by tests/cases/make_cases.py: milli against mega
.param a=1M b=1meg
