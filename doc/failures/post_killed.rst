Checkerboard post script killed
===============================

In the first whole sign-off run the checkerboard post script exited with -9 (killed) at tt and
sf_cold with no output, so checkerboard_tt had no value although the simulation itself had finished.
Run by hand on the same folder, the script printed bits_ok = 256.

Cause
-----

We did not find what sent the signal. The likeliest cause is the script's time. The raw reader asked
spicelib for one trace at a time, and spicelib then reads the file once for each trace. The
checkerboard's 32 MB raw file holds 530 traces, which took 24 s by hand and longer with every core
busy.

Fix
---

poisebank.raw asks spicelib for every trace in one pass. The same file now reads in under half a
second, with identical values.
