Written by tests/cases/make_cases.py: staircase parameters
.param vdd=1.2 stair_first=-39m stair_step = 2m
.PARAM period=20n width={1.5p} gap='2meg'
+ tiny="100f" count=40 ; trailing comment
* .param ignored=1
.func twice(x) {2*x}
.param vdd=1.08
