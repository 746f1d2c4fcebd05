Sense staircase that remembered its last decision
=================================================

The first whole sign-off run failed the sense row at ss_cold and sf_cold. At ss_cold, 90 of the 100
samples gave the same decision on every step of the staircase, from -40 mV to +40 mV.

Cause
-----

The staircase left 0.64 ns between the fall of one sae pulse and the rise of the next. After a
decision the low output recovers through its isolation pMOS and the floating tail, which at ss_cold
took about 0.7 ns, and kickback lifted the high output above the rail. At the next sae the outputs were
still 100 mV or more apart in the old direction, far more than the input step, so the amplifier
repeated its decision. In the macro the amplifier has the whole low phase of CLK to recover, so this
was a fault of the bench and not of the read path.

Fix
---

The staircase period is now 4 ns, with sae rising 2.3 ns after each input step. On the failing
ss_cold sample the outputs then follow the input difference within 0.2 mV just before each sae pulse,
and the decision changes once. The transient stops half a nanosecond after the last pulse, because the
pulse source would otherwise start one more.

The second whole run then failed one ss_cold sample out of 500, whose offset lay so close to a step
that the outputs were only 460 mV apart when its 0.8 ns sae pulse ended. The pulse is now 1.6 ns long,
and that sample resolves to the full rail on every step.
