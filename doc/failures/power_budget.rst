Power over the design's 120 uW
==============================

The read that ends at sense enable was planned to bring the average power at tt to about 120 uW (2.4 pJ
a cycle). The replica-timed read of revision 017fb94 instead drew 185.4 uW in its whole run, after
three attempts of 162.6, 175.1 and 184.3 uW. This note first gave the cost of control as the cause. The
power bench now meters each block group's VDDA branch through a 50 mOhm resistor, and at revision
ca4e123 (the same circuit) it gave 5.17 pJ a read and 2.24 pJ a write, of which precharge took
1.59 / 0.61 pJ and dout_latch 1.01 / 0.12 pJ. Most of the read's precharge came after act fell: iso
opened 0.8 ns before sae did, so the 16 latched amplifiers sank the precharged bitlines through the
isolation pMOS. dout_latch lost its energy in its input inverters and sae gates, and the wordline
stayed open up to 0.77 ns after sae.

Attempts
--------

``signoff sim signoff/poisebank.toml power --corner tt`` on the working tree before revision cb272bf
(extracted array, schematic periphery), each row the previous one with the change named.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - average power
     - pJ a read / a write
   * - 1
     - iso held until sae has fallen, the row closed by close_n beside iso, dout_latch set by so and
       sob, 1.5 um tails and a 16 um sae driver, iso held through a write until the bitlines are back
     - 159.6 uW
     - 3.83 / 2.56
   * - 2
     - wlen's pMOS in the final gates halved to 1.2 um, iso's driver 24 um instead of 36 um
     - 153.5 uW
     - 3.70 / 2.44
   * - 3
     - wlen's driver 10 um and 4 um, sae's driver 10 um
     - 152.4 uW
     - 3.67 / 2.43

The read's precharge fell from 1.59 to 0.55 pJ and dout_latch's from 1.01 to 0.40 pJ. The write rose
from 2.24 to 2.56 pJ in attempt 1, by the meters: sae_timer from 0.11 to 0.43 pJ, since iso now closes
and reopens on 32 gates of 2.6 um in every write, and precharge from 0.61 to 0.74 pJ, which restores
the bitlines from the isolation devices' kick as iso reopens, against 0.12 pJ saved in dout_latch. sae's 10 um
driver of attempt 3 gave a 96 ps sae edge at ss_cold in the column read, too near sae_edge's 100 ps,
so sae keeps its 16 um driver and only wlen's driver change stays.

Cause
-----

The write sets a floor. With the meters of attempt 2, a write spends 0.74 pJ in precharge to restore
the 16 bitlines that the write drivers pull to 0 V (16 x 36 fF x 1.2 V x 1.2 V is 0.83 pJ), 0.35 pJ
in sae_timer to close and reopen iso on 32 isolation gates of 2.6 um, 0.63 pJ in access_ctrl, 0.30 pJ
in the row's wordline driver, 0.24 pJ in the decoder and 0.18 pJ in the written cells. A hand run of
the power deck of attempt 1 with a meter on each stage of access_ctrl and sae_timer put 0.24 pJ of
access_ctrl's write in wlen, 0.15 pJ in wen and 0.12 pJ in pre_n, all three needed in a write, and
0.20 pJ of sae_timer's read in close_n, 0.19 pJ in sae, 0.12 pJ in the dummy row select, 0.10 pJ in the
detector and 0.41 pJ in iso and its gate. A read adds the replica path (with the dummy row's driver,
0.30 pJ) to the same wordline and decoder. A read cannot go much below 3.3 pJ nor a write below
2.3 pJ without a self-timed write that stops the bitline short of 0 V, so 120 uW is out of reach for
this architecture.

Status
------

average_power_budget stands in signoff/pending with the figure of the last whole run. The locked
average_power row (at most 200 uW) is met. Since the wordline driver took its input on one inverter
(Wordline pair skewed by the decoder's slow edge, a failure note), each switching wl_driver takes
about 0.41 pJ instead of 0.30 pJ, and the clean-clone run of revision 4c382db gave 158.2 uW.
