Power figure from a run that did nothing
========================================

The power post script printed avg_uw for any run whose 256 cells were resolved when the first access
started. A sequencer that accepted no access, or a write path that wrote nothing, would still have
met average_power, and with less power than a working macro draws.

Cause
-----

The script read only i(vdda) and the storage nodes at the start of the window, so nothing tied the
charge it integrated to accesses that had done their job.

Fix
---

The script now checks every read's Q word, 0.5 ns before the next rising edge, against the row it
read, which is the preset with the run's earlier writes applied. It also checks every written row's
cells at the end of the window against the last word written to it. A level between 10% and 90% of
VDDA counts as wrong, and any wrong bit fails the run with the words and bits checked. A passing run
prints words_checked and bits_checked, 8 words and 128 bits for the bench's schedule.

The tests run the script on behavioural raw files with every word right, one wrong bit in a read,
one wrong bit in a written row, no write accepted and no access accepted. Only the first passes.
