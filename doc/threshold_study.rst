Threshold substitute study
==========================

TRIGON uses high-threshold devices (T1 in the leader latch, T6 in the follower) and low-threshold devices (T4 and T5 in the follower), see TRIGON, sections III.A and III.B. SG13G2 has one threshold for thin-oxide devices, so each of them is replaced by sg13_lv_nmos or sg13_lv_pmos at another gate length or as a stack of minimum-length devices. We chose the substitutes from the on and off current of the kit's models at 0.7 V, because the usual rule (a longer device has a higher threshold) does not hold for the SG13G2 nMOS.

The paper gives the flavour of these four devices but not the type of each. The circuit study of brenka_dfdnu_1 (doc/dfdnu_study.rst) reads T1 as the feedback pMOS of the leader's Schmitt triggers and T6 as an nMOS pass device of the follower, and gives the leader's feedback nMOS, the mirror of T1, the high-threshold nMOS substitute too.

Method
------

Each device is 1 um wide, with its drain current read through a zero-volt source. The on current is taken with the gate and drain at 0.7 V against the source, and the off current with the gate at the source and the drain at 0.7 V. Bulk is tied to the rail at the source end (ground for nMOS, 0.7 V for pMOS). A stack has two or three minimum-length devices in series with their gates joined. The runs use the kit's models at tt 25 C and ss 125 C with the ``[spice]`` options of ``signoff/brenka.toml``, one ngspice run a corner, each in its own folder with one thread.

The table below is the output of ``python3 -m benches.threshold.study`` at commit a337783. ``--width 0.3 --out build/threshold_study/w0p30`` repeats the study at the substitutes' width of 0.30 um.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - In series
     - tt on (uA)
     - tt off (pA)
     - ss on (uA)
     - ss off (pA)
   * - sg13_lv_nmos
     - 0.13
     - 1
     - 46.2
     - 15.6
     - 39.4
     - 132.3
   * - sg13_lv_nmos
     - 0.15
     - 1
     - 53.4
     - 21.8
     - 43.8
     - 237.9
   * - sg13_lv_nmos
     - 0.18
     - 1
     - 61.3
     - 35.8
     - 47.7
     - 464.0
   * - sg13_lv_nmos
     - 0.20
     - 1
     - 64.2
     - 46.6
     - 48.7
     - 639.4
   * - sg13_lv_nmos
     - 0.22
     - 1
     - 65.7
     - 57.8
     - 48.7
     - 821.4
   * - sg13_lv_nmos
     - 0.24
     - 1
     - 66.3
     - 69.1
     - 48.3
     - 1002.5
   * - sg13_lv_nmos
     - 0.26
     - 1
     - 66.3
     - 80.0
     - 47.6
     - 1177.8
   * - sg13_lv_nmos
     - 0.30
     - 1
     - 65.1
     - 100.3
     - 45.6
     - 1498.9
   * - sg13_lv_nmos
     - 0.35
     - 1
     - 62.3
     - 122.0
     - 42.8
     - 1835.8
   * - sg13_lv_nmos
     - 0.45
     - 1
     - 55.8
     - 153.6
     - 37.3
     - 2313.1
   * - sg13_lv_nmos
     - 0.60
     - 1
     - 47.2
     - 179.8
     - 30.8
     - 2694.0
   * - sg13_lv_nmos
     - 0.80
     - 1
     - 38.7
     - 193.4
     - 24.9
     - 2882.4
   * - sg13_lv_nmos
     - 1.00
     - 1
     - 32.7
     - 196.0
     - 20.9
     - 2911.7
   * - sg13_lv_nmos
     - 0.13
     - 2
     - 21.2
     - 4.3
     - 18.1
     - 39.0
   * - sg13_lv_nmos
     - 0.13
     - 3
     - 13.7
     - 2.6
     - 11.7
     - 23.3
   * - sg13_lv_pmos
     - 0.13
     - 1
     - 28.9
     - 26.1
     - 23.4
     - 283.0
   * - sg13_lv_pmos
     - 0.15
     - 1
     - 24.4
     - 17.7
     - 20.5
     - 282.6
   * - sg13_lv_pmos
     - 0.18
     - 1
     - 20.9
     - 12.3
     - 17.9
     - 275.3
   * - sg13_lv_pmos
     - 0.20
     - 1
     - 19.3
     - 10.4
     - 16.6
     - 268.1
   * - sg13_lv_pmos
     - 0.22
     - 1
     - 18.1
     - 9.0
     - 15.5
     - 260.4
   * - sg13_lv_pmos
     - 0.24
     - 1
     - 17.1
     - 8.1
     - 14.5
     - 252.8
   * - sg13_lv_pmos
     - 0.26
     - 1
     - 16.2
     - 7.3
     - 13.7
     - 245.4
   * - sg13_lv_pmos
     - 0.30
     - 1
     - 14.7
     - 6.2
     - 12.3
     - 231.9
   * - sg13_lv_pmos
     - 0.35
     - 1
     - 13.2
     - 5.3
     - 10.9
     - 217.3
   * - sg13_lv_pmos
     - 0.45
     - 1
     - 10.9
     - 4.3
     - 8.9
     - 194.6
   * - sg13_lv_pmos
     - 0.60
     - 1
     - 8.7
     - 3.4
     - 7.0
     - 170.9
   * - sg13_lv_pmos
     - 0.80
     - 1
     - 6.8
     - 2.7
     - 5.4
     - 150.3
   * - sg13_lv_pmos
     - 1.00
     - 1
     - 5.6
     - 2.3
     - 4.4
     - 136.5
   * - sg13_lv_pmos
     - 0.13
     - 2
     - 12.6
     - 9.5
     - 10.4
     - 154.5
   * - sg13_lv_pmos
     - 0.13
     - 3
     - 8.0
     - 5.9
     - 6.6
     - 128.5

Findings
--------

- sg13_lv_nmos shows a strong reverse short-channel effect. Its on current rises from 46.2 uA at L = 0.13 um to 66.3 uA at 0.24 to 0.26 um at tt, and to 48.7 uA at 0.20 to 0.22 um at ss. Its off current rises with L at every length we ran, to 12.6 times the minimum-length value at tt and 22 times at ss. A longer nMOS therefore acts as a low-threshold device, never as a high-threshold one.
- From L = 0.45 um the nMOS conducts less than the minimum-length device at ss (37.3 against 39.4 uA) while it still leaks more, so a low-threshold substitute must stay well below that length.
- A stack of minimum-length nMOS lowers both currents at both corners. Two devices keep 0.46 of the on current and 0.28 (tt) to 0.30 (ss) of the off current, and three keep 0.30 and 0.16 to 0.18.
- sg13_lv_pmos conducts less as L grows at both corners, and at 1 um it also leaks less. No length and no stack gives a pMOS more on current than the minimum-length device.
- At ss the pMOS off current falls only slowly with L (0.87 of the minimum-length value at 0.26 um, against 0.28 at tt).

At 0.30 um width the pMOS leakage at ss behaves differently. It rises above the minimum-length value between L = 0.15 and 0.24 um (up to 1.08 times at 0.18 um), drops below it only from 0.26 um, and is 15% lower at 0.35 um. The nMOS trends are the same at this width. The rows below come from the 0.30 um run of the same commit.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - In series
     - tt on (uA)
     - tt off (pA)
     - ss on (uA)
     - ss off (pA)
     - On against plain, tt / ss
     - Off against plain, tt / ss
   * - sg13_lv_nmos
     - 0.13
     - 1
     - 12.8
     - 3.5
     - 10.1
     - 26.9
     - 1.000 / 1.000
     - 1.000 / 1.000
   * - sg13_lv_nmos
     - 0.20
     - 1
     - 18.6
     - 10.7
     - 13.4
     - 126.9
     - 1.454 / 1.326
     - 3.044 / 4.710
   * - sg13_lv_nmos
     - 0.22
     - 1
     - 19.1
     - 13.5
     - 13.5
     - 164.5
     - 1.495 / 1.339
     - 3.862 / 6.107
   * - sg13_lv_nmos
     - 0.24
     - 1
     - 19.3
     - 16.5
     - 13.5
     - 202.8
     - 1.513 / 1.336
     - 4.712 / 7.526
   * - sg13_lv_nmos
     - 0.13
     - 2
     - 5.6
     - 1.1
     - 4.4
     - 9.0
     - 0.441 / 0.441
     - 0.319 / 0.335
   * - sg13_lv_pmos
     - 0.13
     - 1
     - 7.7
     - 8.7
     - 6.1
     - 72.5
     - 1.000 / 1.000
     - 1.000 / 1.000
   * - sg13_lv_pmos
     - 0.22
     - 1
     - 5.4
     - 3.7
     - 4.6
     - 74.9
     - 0.708 / 0.750
     - 0.431 / 1.034
   * - sg13_lv_pmos
     - 0.26
     - 1
     - 5.0
     - 3.0
     - 4.1
     - 70.4
     - 0.648 / 0.677
     - 0.344 / 0.972
   * - sg13_lv_pmos
     - 0.30
     - 1
     - 4.6
     - 2.5
     - 3.7
     - 66.1
     - 0.599 / 0.616
     - 0.287 / 0.913
   * - sg13_lv_pmos
     - 0.35
     - 1
     - 4.2
     - 2.1
     - 3.4
     - 61.5
     - 0.546 / 0.553
     - 0.239 / 0.848
   * - sg13_lv_pmos
     - 0.45
     - 1
     - 3.6
     - 1.6
     - 2.8
     - 54.3
     - 0.463 / 0.457
     - 0.181 / 0.749
   * - sg13_lv_pmos
     - 0.13
     - 2
     - 3.4
     - 3.3
     - 2.7
     - 41.2
     - 0.448 / 0.452
     - 0.378 / 0.569

Substitutes
-----------

The substitutes are one table in ``brenka/catalog.py`` (``THRESHOLD_SUBSTITUTES``). The threshold bench reads it, and the schematic and recipe of brenka_dfdnu_1 will follow it. Every device is 0.30 um wide.

- High-threshold nMOS (T6): two sg13_lv_nmos of L = 0.13 um in series. Only a stack lowers both currents, and two devices already bring the on current to 0.44 and the off current to about a third of the plain device's at both corners. A third device would cost another gate for a further factor of 1.5 to 1.7.
- High-threshold pMOS (T1): one sg13_lv_pmos of L = 0.35 um. At this width L = 0.26 um leaks only 2.8% less than the plain device at ss, just past the lengths that leak more, so we take 0.35 um, which leaks 15% less at ss and 76% less at tt and keeps 55% of the on current. A stack of two pMOS would cut the ss leakage further (0.57) but keeps less on current (0.45) and leaks more at tt (0.38), so it is held in reserve for the case where the circuit study needs T1 to leak less at ss.
- Low-threshold nMOS (T4 and T5): one sg13_lv_nmos of L = 0.22 um. This length gives the largest on-current gain over the plain device at the worse of tt and ss, 1.24 at 1 um and 1.34 at 0.30 um (both at ss), with 0.20 and 0.24 um within 1%. Note that it leaks 3.9 (tt) to 6.1 (ss) times more than the plain device.
- Low-threshold pMOS: no substitute. A longer pMOS conducts less, and SG13G2 offers no thin-oxide pMOS with a lower threshold. In our reading TRIGON has no low-threshold pMOS, so this entry only records the gap.

The threshold bench (``benches/threshold``, spec row threshold_substitutes) checks every substitute against the plain 0.30 by 0.13 um device of its type at tt and ss. The datasheet gives its figures.
