WL0 judged only after reset was released
========================================

reset_access judged the peak of WL0 from the release of RST_N to the next read of row 0. The
hazard that the bench guards is a pulse on WL0 while reset clears the address, which happens when
RST_N falls 1 ns into the read of row 15, about 44 ns before the release. A WL0 pulse there would have
passed reset_wl0_quiet whatever its height.

Cause
-----

The post script took the window's start from the third point of the reset waveform, the release,
instead of the second, the assertion.

Fix
---

The window now opens when RST_N falls. The tests place WL0 pulses just inside and just outside
the window at both ends, and a mutant that opens it at the release again is caught. At revision
12493ed, ``signoff sim signoff/poisebank.toml reset_access`` at the five corners gave a WL0 peak of
0.0026 of VDDA at worst (ff_hot), against 3e-6 with the old window.
