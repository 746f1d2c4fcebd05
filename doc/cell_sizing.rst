Cell sizing
===========

The TG8T cell is two halves, each an inverter and a transmission gate from its output to the bitline
(``tg8t_half``). The storage nodes are ``q`` on the bl side and ``qb`` on the blb side. The cell was
sized by Monte Carlo over local mismatch against the plan's targets, which are tighter than the
specification's limits.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - pull-down nMOS
     - 0.30/0.13
     - Twice the access width is enough for read stability, and it is the widest that the leakage
       budget allows.
   * - pull-up pMOS
     - 0.15/0.50
     - Long and weak, so that the bitline wins a write against the fast pMOS of sf_cold.
   * - access nMOS
     - 0.15/0.13
     - Minimum length, because nMOS off current rises with L in this kit (0.53 nA at 0.13 um and
       1.57 nA at 0.2 um, 0.15 um wide, ff_hot).
   * - access pMOS
     - 0.15/0.40
     - Long, to cut its read disturb and its bitline leakage. It still passes the high node down in a
       write.

Leakage decides the cell, not the margins. The starting point from hand analysis (pull-down 0.5/0.13,
both access devices 0.15/0.2, pull-up 0.15/0.3) has read SNM and write margin far above the targets,
but leaks 3.2 nA at ff_hot against a budget of 1.8 nA a cell. Its pull-down alone leaks about 1.7 nA
when off, and its 0.2 um access nMOS another 1.6 nA from the precharged bitline. Narrowing the
pull-down, shortening the access nMOS and lengthening both pMOS brings the cell to 1.41 nA while every
margin keeps a wide lead over its target.

Method
------

``poisebank.sizing`` writes each candidate's cell in place of the cell file into the project's own
benches (``read_snm``, ``hold_snm`` and ``write_margin``), and runs them with the kit's mismatch model
sections and seeds 1 to N, one ngspice run a sample. The same seeds under ``signoff sim`` give the
same values. Read current and leakage come from one nominal transient each: I_READ is the current out
of a bitline held at VDDA into the cell's 0 side with the pair on at ss_cold, and leakage is all the
current from the supply, both bitlines at VDDA and the wordline pair held off at ff_hot.

The figures below come from ``python3 -m poisebank.sizing FOLDER --samples 40``, 40 samples a figure,
on the schematic.

.. list-table:: Candidates, mean minus 3 sigma of 40 samples (mV), nominal I_READ and leakage
   :header-rows: 1

   * - Candidate: pull-down, pull-up, access nMOS, access pMOS (name)
     - Read SNM ss_cold -40 C
     - Read SNM ss_cold 85 C
     - Write margin, worst corner
     - Hold SNM 0.8 V
     - I_READ (uA)
     - Leakage (nA)
   * - 0.5/0.13, 0.15/0.3, 0.15/0.2, 0.15/0.2 (start)
     - 198.2
     - 198.6
     - 443.4 (ss_cold)
     - 346.5
     - 44.0
     - 3.23
   * - 0.3/0.13, 0.15/0.5, 0.15/0.13, 0.15/0.4 (pd30, chosen)
     - 184.1
     - 163.6
     - 480.0 (ss_cold)
     - 345.2
     - 34.9
     - 1.41
   * - 0.25/0.13, 0.15/0.5, 0.15/0.13, 0.15/0.5 (pd25)
     - 179.8
     - 154.9
     - 374.7 (ss_cold)
     - 341.8
     - 31.4
     - 1.29
   * - 0.3/0.13, 0.15/0.3, 0.15/0.13, 0.15/0.3 (pd30pu30)
     - 172.2
     - 162.5
     - 521.3 (ss_cold)
     - 342.7
     - 36.2
     - 1.59

The 0.25 um pull-down saves little leakage and loses read SNM and write margin. The shorter pMOS of
the last candidate help the write but leave less leakage headroom, which matters because mismatch
raises an array's mean leakage above the nominal cell's (by about 15% at ff_hot, estimated from the
threshold sigma of the pull-down and the access nMOS). Hold SNM at 0.8 V is near half the supply for
every candidate.

Chosen cell under mismatch
--------------------------

.. list-table:: Chosen cell, 40 samples (mV)
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Target
   * - read SNM
     - ss_cold, -40 C
     - 214.2
     - 10.0
     - 184.1
     - 80 (aim 110)
   * - read SNM
     - ss_cold, 85 C
     - 195.3
     - 10.6
     - 163.6
     - 80 (aim 110)
   * - write margin
     - tt
     - 645.5
     - 31.7
     - 550.3
     - 250 (aim 350)
   * - write margin
     - ss_cold
     - 654.9
     - 58.3
     - 480.0
     - 250 (aim 350)
   * - write margin
     - sf_cold
     - 647.5
     - 40.7
     - 525.4
     - 250 (aim 350)
   * - write margin
     - fs_hot
     - 784.4
     - 26.4
     - 705.1
     - 250 (aim 350)
   * - write margin
     - ff_hot
     - 814.1
     - 27.0
     - 733.2
     - 250 (aim 350)
   * - hold SNM, 0.8 V
     - ss, -40 C
     - 360.1
     - 5.0
     - 345.2
     - 60 (stretch)

``signoff sim signoff/poisebank.toml read_snm --corner ss_cold --samples 40`` gives 163.6 mV at 85 C,
and ``write_margin`` with ``--samples 40`` gives 525.4 mV at sf_cold and 480.0 mV at ss_cold, the
same as the table. ``hold_snm`` at ss_cold with ``--at vdd=0.8`` gives 345.2 mV. These are 40-sample
runs; the locked rows take 200.

The write margin is large because the access pMOS pulls the high node along with the falling
bitline until the node is near its threshold, against a pull-up that is long and narrow. Its
spread is widest at ss_cold, where the weak pull-up works near threshold.

Benches
-------

``read_snm`` and ``hold_snm`` sweep the input of two ``tg8t_half`` instances in open loop from 0 V to
VDD in 1 mV steps, with the wordline pair on or off and both bitlines at VDD, and
``poisebank.post.snm`` takes the largest square in each lobe of the butterfly (``snm_lobe1_mv`` where
q is high, ``snm_lobe2_mv`` where q is low). A pair whose curves close only one lobe is an error, not
a zero. ``write_margin`` sets the cell by .ic, turns the pair on at 1 ns and ramps the bitline on the
1 side from VDD to 0 V between 2 and 42 ns, once with q = 1 and bl ramped and once, after
``alterparam`` and ``reset`` (which keep the mismatch draw), with q = 0 and blb ramped.
``poisebank.post.write_margin`` checks that the set state still holds at 2 ns and prints the bitline
voltage at which q and qb cross on each side, 0 mV for a side that never flips.

One sample takes about 0.5 s of ngspice for either SNM bench and 0.8 s for write_margin, on one
thread.
