Wordline too slow on the drawn row
==================================

Once the array was drawn, wl_skew was given the drawn row's wiring and missed its own row on the
far-end slew: WL rose in 136 ps (10 to 90%) at ss_cold, against 100 ps allowed.

Cause
-----

The driver was sized for the plan's estimate of 13 fF of Metal1 a wordline. The extraction gives
32.8 fF a line, 10 fF of it between WL and WLB, which run side by side on Metal3 and switch in
opposite directions, so the pair coupling counts about twice. The pMOS pull-up of WL was the slowest
edge, since its input wl_in came through the always-on pass gate.

Fix
---

Both output inverters went from 6/3.6 um to 12/5.8 um, and the stages ahead of them were scaled so
that WL and WLB still cross together: the sel inverter to 5.0/3.0 um and the pass gate to 2.4/3.8 um.
Scaling the outputs alone brought the slew to 110 ps and left the pass gate's slow edge in place, and
a larger pass gate alone put WL 54 ps ahead of WLB. At the five corners the pair then crossed within
24 ps and settled within 97 ps (ss_cold) in that bench, which drove sel_n from an ideal ramp. The
decoder's final gates saw the larger input, which added about 90 ps from wlen to sel_n at ss_cold
(227 ps, within its 0.35 ns budget), and the margin between the wordline's fall and precharge shrank
to 75 ps at ss_cold.
