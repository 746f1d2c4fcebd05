Cell sizing
===========

The TG8T cell is two halves, each an inverter and a transmission gate from its output to the bitline
(``tg8t_half``). The storage nodes are ``q`` on the bl side and ``qb`` on the blb side. The sizes
below were chosen by Monte Carlo over local mismatch against the plan's targets, which are tighter
than the specification's limits. ``spice/tg8t_cell.spice`` is the only copy of the cell, and every
bench and script here takes it from sign-off.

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

How the sizes were chosen
-------------------------

Leakage decides the cell, not the margins. The starting point from hand analysis (pull-down 0.5/0.13,
both access devices 0.15/0.2, pull-up 0.15/0.3) has read SNM and write margin far above the targets,
but leaks 3.2 nA at ff_hot against a budget of 1.8 nA a cell. Its pull-down alone leaks about 1.7 nA
when off, and its 0.2 um access nMOS another 1.6 nA from the precharged bitline. Narrowing the
pull-down, shortening the access nMOS and lengthening both pMOS brings the cell to 1.41 nA while every
margin keeps a wide lead over its target.

The table below is the record of that choice. It was made by the sizing script that the project had
then (``python3 -m poisebank.sizing FOLDER --samples 40``, 40 samples a figure, on the benches of
that revision, with 1 mV butterfly sweeps and a 40 ns write ramp). That script kept its own copy of
the cell and its own corner headers, and it is replaced by the sizing bench below. Its write margins
came from the 40 ns ramp, which reads 22 to 76 mV low at tt and ss_cold (see the failure note on the
write-margin ramp).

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

Sizing bench
------------

``cell_sizing`` is a command bench (``python3 -m poisebank.sizing``). For each corner and sample that
sign-off gives it, it takes ``tg8t_half`` from ``$SIGNOFF_NETLIST``, writes each candidate's copy
into the run folder with the candidate's widths and lengths (junction areas scaled with the width,
perimeters moved by it), and runs the project's own ``read_snm`` and ``write_margin`` decks on it
under ``$SIGNOFF_HEADER``. It prints ``CANDIDATE_read_snm_mv`` and ``CANDIDATE_wm_mv`` for every
candidate. The candidates of one run share its seed, so they see the same random draw. No row
judges these figures, and the samples are drawn and summed up by sign-off. ``make sizing`` runs

::

   signoff sim signoff/poisebank.toml cell_sizing --corner ss_cold --samples 200 --at temp=-40,85 -j 2 --out build/signoff/sizing

The pd30 figures below are the same as those of ``read_snm`` and ``write_margin`` on the same seeds,
since the candidate equal to the cell's file leaves the netlist unchanged. Sign-off's summary line
gives each figure's range and sigma. The mean minus 3 sigma in the table was computed from the same
figures in the run folder's command logs.

.. list-table:: Candidates at ss_cold, ``make sizing``, 200 samples, mean minus 3 sigma (mV)
   :header-rows: 1

   * - Candidate
     - Read SNM -40 C
     - Read SNM 85 C
     - Write margin -40 C
     - Write margin 85 C
     - Lowest write sample, -40 C
   * - start
     - 196.6
     - 195.6
     - 510.2
     - 483.0
     - 412.6
   * - pd30 (chosen)
     - 180.2
     - 158.5
     - 558.1
     - 464.7
     - 396.4
   * - pd25
     - 175.5
     - 149.5
     - 477.6
     - 436.5
     - 385.7
   * - pd30pu30
     - 169.6
     - 157.2
     - 580.8
     - 438.5
     - 385.6

The order of the candidates is the one that the choice rested on. pd25 loses on every margin, and
pd30pu30 gains write margin at -40 C but loses read SNM at -40 C and write margin at 85 C. Note
that ss at 85 C is not one of the five corners, and the write margin there is about 100 mV below
its value at -40 C for every candidate. The run took 937 CPU seconds (8 minutes on 2 cores).

Margins of the chosen cell
--------------------------

Read SNM is judged by the locked row at ss_cold only. The access pMOS pull the 0 node up during a
read, and the read SNM falls as the supply and the temperature rise, so the 1.32 V corners at 85 C
are the worst and the slow corner at 1.08 V is the best. The project's own rows ``read_snm_tt``,
``read_snm_sf_cold``, ``read_snm_fs_hot`` and ``read_snm_ff_hot`` hold the other four corners to
the specification's 80 mV at both temperature ends. The figures below are mean minus 3 sigma of ``snm_mv`` over seeds 1 to 200, printed by
``signoff sim signoff/poisebank.toml read_snm --corner CORNER --samples 200 -j 2``.

.. list-table:: Read SNM, mean minus 3 sigma of 200 samples (mV)
   :header-rows: 1

   * - Corner
     - -40 C
     - 85 C
   * - tt
     - 164.8
     - 128.2
   * - ss_cold (locked row)
     - 180.2
     - 158.5
   * - sf_cold
     - 164.0
     - 140.8
   * - fs_hot
     - 157.6
     - 111.0
   * - ff_hot
     - 140.8
     - 89.4

ff_hot at 85 C is the worst case, 9.4 mV over the limit. Its lowest sample is 85.0 mV.

The write margin's locked row runs at all five corners. ss_cold is the worst, and every corner
keeps a wide lead over the specification's 250 mV.

.. list-table:: Write margin, ``signoff sim signoff/poisebank.toml write_margin --corner CORNER --samples 200 -j 2`` (mV)
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Lowest sample
   * - tt
     - 682.3
     - 31.9
     - 586.6
     - 565.9
   * - ss_cold
     - 700.4
     - 47.4
     - 558.1
     - 396.4
   * - sf_cold
     - 681.2
     - 35.9
     - 573.5
     - 434.4
   * - fs_hot
     - 820.6
     - 29.2
     - 732.9
     - 714.2
   * - ff_hot
     - 849.3
     - 30.1
     - 759.0
     - 740.1

Lobes and sides
~~~~~~~~~~~~~~~

``snm_mv`` is the smaller of the two lobes in each sample, which is not a normal variable, so its
mean minus 3 sigma is not that of either lobe. The SNM benches therefore print each lobe as well
(``snm_lobe_high_mv`` for the state q = 1 and ``snm_lobe_low_mv`` for q = 0), and write_margin prints
each side's trip (``wm_bl_mv`` with q = 1 and bl ramped, ``wm_blb_mv`` with q = 0 and blb ramped)
beside ``wm_mv``. The table is computed from the post-script logs in the run folders of
``signoff sim signoff/poisebank.toml read_snm --corner ss_cold --samples 200 -j 2`` and the same
command for ``write_margin`` (seeds 1 to 200).

.. list-table:: Lobes and sides at ss_cold, 200 samples (mV)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Lowest sample
   * - read ``snm_mv``, -40 C
     - 215.2
     - 11.7
     - 180.2
     - 170.8
   * - read ``snm_lobe_high_mv``, -40 C
     - 227.6
     - 15.9
     - 179.9
     - 186.8
   * - read ``snm_lobe_low_mv``, -40 C
     - 227.1
     - 17.4
     - 174.9
     - 170.8
   * - read ``snm_mv``, 85 C
     - 195.1
     - 12.2
     - 158.5
     - 150.4
   * - read ``snm_lobe_high_mv``, 85 C
     - 207.8
     - 16.9
     - 157.0
     - 167.4
   * - read ``snm_lobe_low_mv``, 85 C
     - 206.9
     - 17.8
     - 153.6
     - 150.4
   * - ``wm_mv``
     - 700.4
     - 47.4
     - 558.1
     - 396.4
   * - ``wm_bl_mv``
     - 722.5
     - 38.3
     - 607.7
     - 526.0
   * - ``wm_blb_mv``
     - 721.8
     - 50.3
     - 570.8
     - 396.4

The weaker lobe gives a mean minus 3 sigma about 5 mV below that of ``snm_mv`` (174.9 against
180.2 mV at -40 C, 153.6 against 158.5 mV at 85 C), so the locked figure is that much optimistic. At
ff_hot, 85 C the lobes give 85.9 and 86.0 mV against 89.4 mV.
The write-margin samples have a long low tail. The lowest blb-side sample lies 6.5 sigma below its
mean, far outside what mean minus 3 sigma assumes, so the lowest sample is the figure to watch
there. It is still 146 mV above the specification's 250 mV.

N-curve
-------

``ncurve`` holds the whole cell with the wordline pair on and both bitlines at VDDA through 200 ohm,
and sweeps q from 0 V to 100 mV above VDDA through 200 ohm, which gives the current into q against
v(q). The curve crosses zero at the read state (q near 0 V, raised by the read
disturb), at the metastable point, and at the stored 1. The static current noise margin (SINM) is
the peak current between the first two crossings, and the write trip current (WTI) the most negative
current between the last two, as ``poisebank.post.ncurve`` finds them. With current counted positive into q, a cell that keeps its 0 in a
read has SINM > 0, and a cell that the bitline can write has WTI < 0. The rows ``ncurve_sinm`` and
``ncurve_wti`` hold exactly those signs at every corner. A curve that does not cross zero three times
is an error, not a figure. The sweep runs past VDDA because the last crossing sits within leakage of
VDDA.

.. list-table:: N-curve of the nominal cell,
   ``signoff sim signoff/poisebank.toml ncurve --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j 2``
   :header-rows: 1

   * - Corner
     - SINM (uA)
     - WTI (uA)
   * - tt
     - 66.6
     - -11.8
   * - ss_cold
     - 44.8
     - -8.4
   * - sf_cold
     - 48.6
     - -10.8
   * - fs_hot
     - 61.8
     - -11.5
   * - ff_hot
     - 57.5
     - -12.8

ss_cold is the worst corner for both. ``make ncurve-plot`` runs the bench at the five corners and
draws ``doc/ncurve.png`` with ``poisebank/ncurve_plot.py``, at tt and at the corners of the smallest
SINM and the smallest WTI magnitude.

.. image:: ncurve.png

Read and write current
----------------------

``node_current`` checks I_READ and I_WRITE from the node-current equations of Islam and Hasan, "A
technique to mitigate impact of process, voltage and temperature variations on design metrics of SRAM
Cell" (Section 2.2, Eqs. 1 and 2), against ngspice's whole cell. Each device of ``tg8t_half`` is swept
on its own at the corner, from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with its out terminal on
the swept node and its other terminals where the equation puts them. ``poisebank.node_current``
then solves the node's KCL with ``scipy.optimize.brentq``.

For I_READ the node L holds 0 with both bitlines at VDDA and the other node at VDDA. The access pair
and the pull-up feed L and the pull-down drains it, and I_READ is the access pair's current at the
solved V_L. For I_WRITE the node H holds 1 with its bitline at 0 V and node L still at 0 V. The
pull-up feeds H and the access pair and the pull-down drain it, and I_WRITE is the access pair's
current at the solved V_H. The whole cell in ngspice sits at the same biases (q = 0 by .nodeset for
the read, qb held at 0 V for the write), and its bitline source currents are the reference.

The two differ only where the equations take V_H as exactly VDDA and where the 2 mV device sweeps are
interpolated, so the rows allow 2%. I_READ must be at least 20 uA at ss_cold, the cell's budget in
the architecture.

.. list-table:: Node currents of the nominal cell,
   ``signoff sim signoff/poisebank.toml node_current --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j 2``
   :header-rows: 1

   * - Corner
     - I_READ (uA)
     - ngspice (uA)
     - Error (%)
     - I_WRITE (uA)
     - ngspice (uA)
     - Error (%)
   * - tt
     - 61.21
     - 61.21
     - 0.002
     - 10.75
     - 10.75
     - 0.000
   * - ss_cold
     - 34.85
     - 34.85
     - 0.002
     - 8.08
     - 8.08
     - 0.000
   * - sf_cold
     - 40.92
     - 40.92
     - 0.002
     - 10.64
     - 10.64
     - 0.000
   * - fs_hot
     - 78.47
     - 78.44
     - 0.045
     - 11.12
     - 11.12
     - 0.000
   * - ff_hot
     - 86.76
     - 86.64
     - 0.141
     - 13.71
     - 13.71
     - 0.000

The error grows at the hot 1.32 V corners. There the 0 node rises to 258 mV (ff_hot), the other
half's pull-down starts to conduct, and the 1 node sits 3 mV below VDDA, which the equations ignore. The bench also prints V_L and V_H from both, for example 196.8 mV against
196.8 mV for V_L at tt.

Benches and their cost
----------------------

``read_snm`` and ``hold_snm`` sweep the input of two ``tg8t_half`` instances in open loop from 0 V to
VDD, with the wordline pair on or off and both bitlines at VDD. The read sweep takes 20 mV steps and
the hold sweep 5 mV steps, because at 0.8 V the curves are steep. ``poisebank.post.snm`` redraws both
curves on a 1 mV grid by monotone cubic (PCHIP) interpolation and takes the largest square in each
lobe of the butterfly. A pair whose curves close only one lobe is an error, not a zero.

``write_margin`` is one DC sweep. The cell starts with q = 1 by .nodeset, bl ramps from VDD to 0 V,
returns to VDD, and then blb ramps down, in steps of 0.5% of VDD. Every point starts from the solution
before it, so the cell keeps its state along a ramp until that state no longer exists.
``poisebank.post.write_margin`` checks the state at the start of each ramp and prints the bitline
voltage at which the nodes cross on each side, 0 mV for a side that never flips.

Both changes were checked on seeds 1 to 200 at tt and ss_cold, before and after, with
``signoff sim signoff/poisebank.toml BENCH --corner CORNER --samples 200 -j 2``. CPU is the user and
system time of that command (``/usr/bin/time``), post scripts included, over its runs.

.. list-table:: Before and after, same seeds
   :header-rows: 1

   * - Bench, corner
     - Figure, mean - 3 sigma (mV)
     - Before
     - After
     - CPU a run before (s)
     - After (s)
   * - read_snm, tt
     - ``snm_mv`` -40 C, 85 C
     - 164.8, 128.2
     - 164.8, 128.2
     - 0.63
     - 0.52
   * - read_snm, ss_cold
     - ``snm_mv`` -40 C, 85 C
     - 180.2, 158.5
     - 180.2, 158.5
     - 0.61
     - 0.47
   * - hold_snm, tt, 0.8 V
     - ``snm_mv``
     - 318.7
     - 318.7
     - 0.63
     - 0.49
   * - hold_snm, ss_cold, 0.8 V
     - ``snm_mv``
     - 346.7
     - 346.7
     - 0.62
     - 0.51
   * - write_margin, tt
     - ``wm_mv``
     - 556.2
     - 586.6
     - 0.81
     - 0.49
   * - write_margin, ss_cold
     - ``wm_mv``
     - 498.3
     - 558.1
     - 0.82
     - 0.49

Every SNM sample stayed within 0.24 mV of its 1 mV sweep. The write margin did not stay: every
sample moved up, by 31 mV on average at tt (sigma 2.5 mV) and by 39 mV at ss_cold (sigma 8 mV, at
most 76 mV). That is the lag of the old 40 ns ramp, which the DC sweep does not have. The lag is
larger at the slow corner and on the weaker samples (the shift correlates with the old figure at
-0.94 on the bl side at ss_cold), where the cell turns over slowly, so the sigma of ``wm_mv`` at
ss_cold fell from 53.2 to 47.4 mV. On the ss_cold sample with the lowest blb-side trip (seed 54) the
old transient gave 367.7 mV with the 40 ns ramp, 385.0 mV with 160 ns and 391.5 mV with 640 ns,
closing on the DC sweep's 396.4 mV.

The cell file took its drawn junction areas while these runs were made. The after-runs of
hold_snm, the after-run of write_margin at ss_cold, the runs at the other corners and the sizing run
used the new areas, and the rest the old ones. A DC sweep sees junctions only through their leakage. Seeds 1 to 20 of write_margin at ss_cold, run by
hand with the old areas, gave the same trips to 0.001 mV.

Most of what is left of a run is fixed. ngspice takes about 0.17 s to load the kit's models, and
the post script 0.2 to 0.5 s to start Python and import numpy and spicelib, against a few hundredths
of a second for the SNM sweep and about 0.1 s for the write sweep. ``ncurve`` and ``node_current``
take about 1 s a corner.
