Regulator over its gain split k
===============================

The regulator's two input pairs and their tails keep 100 and 50 fins in all, and k is the replica side's share of them, so of the input transconductance. The design uses k = 0.3. For each k the ldo bench runs at every corner with the ring running, and gives the bandwidth from the control input, the peaking and the largest supply rejection from DC to 1 GHz at 0.30, 0.40 and 0.50 V of control.

The poles come from the pole-zero deck of the sweep at the same k, corner and point. It holds the regulator with its bias current as the current reference delivered it in the ldo run, and the control input at the point. The running ring is replaced by a conductance and a current source that together draw the ring's mean supply current at the mean vreg of the ldo run. The conductance is the ring's small-signal conductance, n I / V, where n is the slope of log current over log supply through the three points (4.0 to 7.9 at 0.30 V, 3.5 to 5.4 at 0.40 V, 3.0 to 3.6 at 0.50 V). A plain I / V would load the output n times too lightly. The ring's capacitance on vreg is taken as half of the stage capacitors of band 3 (375 fF times the corner's capacitor scale), beside the 15 pF decap, and the devices' own capacitance is left out.

ngspice's pole-zero analysis (pz) runs on the deck, but on this circuit it stops at its iteration limit and returns only some of the poles (see the summary). The poles in the tables are therefore those of a rational fit (vector fitting) to the deck's own small-signal response from 1 MHz to 1 THz, at 20 points a decade. The fit order rises until the rms relative error is under 1e-05, and poles whose residue moves the DC gain by less than 0.0001 are dropped. The three poles nearest the origin are listed by magnitude, followed by "real" when every imaginary part is under 0.001 of the magnitude, and a complex pair is listed once with its damping. The last column repeats the pole verdict over the three points with both replica load devices (mrl_n, mrl_p) given a threshold offset of +5.55 and then -5.55 mV (delvtrand, 20 mV over the root of their 13 fins), and with nothing else changed.

Every figure comes from make ksweep on 2026-12-21, ldo bench and pole-zero deck (schematic). It ran on the working tree that this document was committed from, so it names no hash. The file is written by ``scripts/ksweep.py``.

tt_0p70v_25c
------------

.. list-table::
   :header-rows: 1

   * - k
     - Bandwidth (MHz), 0.30 / 0.40 / 0.50 V
     - Peaking (dB)
     - Supply rejection (dB)
     - Poles at 0.30 V (MHz)
     - Poles at 0.40 V (MHz)
     - Poles at 0.50 V (MHz)
     - Replica load off by one sigma
   * - 0.1
     - 890 / 980 / 980
     - 0.11 / 0.49 / 0.65
     - -28.7 / -27.8 / -25.3
     - pair at 861, damping 0.69, 3830
     - pair at 1630, damping 0.58, 4170
     - pair at 1990, damping 0.54, 4450
     - +1 sigma: pair, damping 0.55, -1 sigma: pair, damping 0.54
   * - 0.2
     - 404 / 980 / 980
     - 0.00 / 0.00 / 0.04
     - -33.6 / -30.9 / -27.2
     - 425, 1890, 3770 (real)
     - 1180, 2420, 4190 (real)
     - pair at 2050, damping 0.91, 4410
     - +1 sigma: pair, damping 0.92, -1 sigma: pair, damping 0.91
   * - 0.3 (chosen)
     - 265 / 614 / 956
     - 0.00 / 0.00 / 0.00
     - -36.8 / -33.5 / -29.1
     - 257, 3400, 3960 (real)
     - 625, 4040, 5300 (real)
     - 982, 4200, 4900 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.34
     - 229 / 536 / 834
     - 0.00 / 0.00 / 0.00
     - -37.8 / -34.4 / -29.8
     - 224, 3690, 4520 (real)
     - 540, 4080, 6410 (real)
     - 839, 4340, 5780 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.4
     - 193 / 451 / 699
     - 0.00 / 0.00 / 0.00
     - -39.1 / -35.6 / -30.8
     - 188, 3760, 6290 (real)
     - 453, 4110, 8580 (real)
     - 697, 4380, 7390 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.5
     - 149 / 358 / 560
     - 0.00 / 0.00 / 0.00
     - -41.0 / -37.3 / -32.2
     - 149, 3780, pair at 9290, damping 0.88
     - 359, 4120, pair at 14700, damping 0.95
     - 551, 4400, 11200 (real)
     - +1 sigma: pair, damping 0.90, -1 sigma: pair, damping 0.86
   * - 0.6
     - 124 / 296 / 471
     - 0.00 / 0.00 / 0.00
     - -42.6 / -38.8 / -33.5
     - 124, 3790, pair at 9820, damping 0.75
     - 300, 4120, pair at 15800, damping 0.83
     - 459, 4400, pair at 16700, damping 0.94
     - +1 sigma: pair, damping 0.77, -1 sigma: pair, damping 0.73
   * - 0.7
     - 109 / 256 / 405
     - 0.00 / 0.00 / 0.00
     - -44.1 / -40.1 / -34.7
     - 106, 3790, pair at 10200, damping 0.65
     - 258, 4130, pair at 16700, damping 0.74
     - 395, 4410, pair at 17900, damping 0.85
     - +1 sigma: pair, damping 0.67, -1 sigma: pair, damping 0.63
   * - 0.8
     - 100 / 223 / 356
     - 0.00 / 0.00 / 0.00
     - -45.4 / -41.3 / -35.8
     - 92, 3800, pair at 10600, damping 0.57
     - 226, 4130, pair at 17500, damping 0.66
     - 348, 4410, pair at 18800, damping 0.77
     - +1 sigma: pair, damping 0.59, -1 sigma: pair, damping 0.56
   * - 0.9
     - 82 / 200 / 318
     - 0.00 / 0.00 / 0.00
     - -46.5 / -42.4 / -36.8
     - 82, 3800, pair at 10800, damping 0.51
     - 202, 4130, pair at 18100, damping 0.60
     - 311, 4410, pair at 19700, damping 0.71
     - +1 sigma: pair, damping 0.52, -1 sigma: pair, damping 0.49

ss_0p665v_125c
--------------

.. list-table::
   :header-rows: 1

   * - k
     - Bandwidth (MHz), 0.30 / 0.40 / 0.50 V
     - Peaking (dB)
     - Supply rejection (dB)
     - Poles at 0.30 V (MHz)
     - Poles at 0.40 V (MHz)
     - Poles at 0.50 V (MHz)
     - Replica load off by one sigma
   * - 0.1
     - 557 / 980 / 980
     - 0.00 / 0.06 / 0.25
     - -30.6 / -28.1 / -20.5
     - pair at 699, damping 0.86, 3460
     - pair at 1130, damping 0.73, 3640
     - pair at 1290, damping 0.73, 3840
     - +1 sigma: pair, damping 0.73, -1 sigma: pair, damping 0.73
   * - 0.2
     - 273 / 531 / 788
     - 0.00 / 0.00 / 0.20
     - -35.5 / -32.5 / -23.1
     - 271, 1950, 3420 (real)
     - 554, 2470, 3650 (real)
     - 921, 1890, 3880 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.3 (chosen)
     - 182 / 346 / 549
     - 0.00 / 0.00 / 0.07
     - -38.6 / -35.5 / -25.1
     - 178, 3200, 3620 (real)
     - 347, 3550, 4520 (real)
     - 557, 3270, 3840 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.34
     - 156 / 303 / 497
     - 0.00 / 0.00 / 0.01
     - -39.6 / -36.5 / -25.7
     - 157, 3370, 4200 (real)
     - 305, 3570, 5400 (real)
     - 492, 3680, 3970 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.4
     - 132 / 259 / 423
     - 0.00 / 0.00 / 0.00
     - -40.9 / -37.8 / -26.4
     - 134, 3410, 5800 (real)
     - 259, 3590, 7120 (real)
     - 422, 3790, 4700 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.5
     - 110 / 208 / 341
     - 0.00 / 0.00 / 0.00
     - -42.8 / -39.6 / -27.6
     - 108, 3430, pair at 8380, damping 0.89
     - 208, 3600, pair at 12000, damping 0.94
     - 342, 3810, 6290 (real)
     - +1 sigma: pair, damping 0.90, -1 sigma: pair, damping 0.87
   * - 0.6
     - 96 / 178 / 287
     - 0.00 / 0.00 / 0.00
     - -44.5 / -41.2 / -28.8
     - 90, 3430, pair at 8840, damping 0.76
     - 175, 3600, pair at 12800, damping 0.83
     - 289, 3810, 8540 (real)
     - +1 sigma: pair, damping 0.78, -1 sigma: pair, damping 0.75
   * - 0.7
     - 78 / 149 / 250
     - 0.00 / 0.00 / 0.00
     - -44.6 / -42.5 / -29.9
     - 78, 3440, pair at 9180, damping 0.67
     - 151, 3600, pair at 13500, damping 0.73
     - 251, 3820, pair at 13300, damping 0.98
     - +1 sigma: pair, damping 0.68, -1 sigma: pair, damping 0.66
   * - 0.8
     - 70 / 131 / 218
     - 0.00 / 0.00 / 0.00
     - -40.9 / -43.7 / -31.0
     - 68, 3440, pair at 9460, damping 0.59
     - 132, 3600, pair at 14000, damping 0.66
     - 222, 3820, pair at 14000, damping 0.89
     - +1 sigma: pair, damping 0.60, -1 sigma: pair, damping 0.58
   * - 0.9
     - 68 / 118 / 197
     - 0.00 / 0.00 / 0.00
     - -37.1 / -44.7 / -32.3
     - 61, 3440, pair at 9670, damping 0.52
     - 118, 3600, pair at 14500, damping 0.59
     - 198, 3820, pair at 14600, damping 0.82
     - +1 sigma: pair, damping 0.53, -1 sigma: pair, damping 0.52

ff_0p735v_m40c
--------------

.. list-table::
   :header-rows: 1

   * - k
     - Bandwidth (MHz), 0.30 / 0.40 / 0.50 V
     - Peaking (dB)
     - Supply rejection (dB)
     - Poles at 0.30 V (MHz)
     - Poles at 0.40 V (MHz)
     - Poles at 0.50 V (MHz)
     - Replica load off by one sigma
   * - 0.1
     - 980 / 980 / 980
     - 0.37 / 0.73 / 0.55
     - -27.3 / -29.4 / -29.0
     - pair at 1080, damping 0.61, 4160
     - pair at 2380, damping 0.48, 4720
     - pair at 2970, damping 0.44, 5030
     - +1 sigma: pair, damping 0.44, -1 sigma: pair, damping 0.43
   * - 0.2
     - 620 / 980 / 980
     - 0.00 / 0.01 / 0.08
     - -32.1 / -30.7 / -30.0
     - 654, 1950, 4100 (real)
     - pair at 2470, damping 0.87, 4730
     - pair at 3060, damping 0.76, 5230
     - +1 sigma: pair, damping 0.76, -1 sigma: pair, damping 0.75
   * - 0.3 (chosen)
     - 372 / 980 / 980
     - 0.00 / 0.00 / 0.12
     - -35.1 / -32.2 / -30.7
     - 369, 3760, 4360 (real)
     - 1230, 4540, 5750 (real)
     - 2020, 4600, 5510 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.34
     - 331 / 980 / 980
     - 0.00 / 0.00 / 0.17
     - -36.2 / -32.8 / -31.3
     - 320, 4030, 5110 (real)
     - 1040, 4620, 7080 (real)
     - 1620, 4890, 6770 (real)
     - +1 sigma: real, -1 sigma: real
   * - 0.4
     - 279 / 834 / 980
     - 0.00 / 0.00 / 0.00
     - -37.4 / -33.6 / -31.5
     - 267, 4080, 7500 (real)
     - 853, 4650, 9530 (real)
     - 1300, 4960, 9060 (real)
     - +1 sigma: real, -1 sigma: pair, damping 0.99
   * - 0.5
     - 221 / 658 / 980
     - 0.00 / 0.00 / 0.00
     - -39.1 / -35.0 / -32.5
     - 211, 4110, pair at 10400, damping 0.86
     - 668, 4670, pair at 17300, damping 0.96
     - 988, 4980, 15100 (real)
     - +1 sigma: pair, damping 0.89, -1 sigma: pair, damping 0.82
   * - 0.6
     - 185 / 547 / 865
     - 0.00 / 0.00 / 0.00
     - -40.6 / -35.9 / -33.8
     - 175, 4120, pair at 11000, damping 0.73
     - 555, 4670, pair at 18800, damping 0.85
     - 815, 4990, pair at 20100, damping 0.91
     - +1 sigma: pair, damping 0.76, -1 sigma: pair, damping 0.70
   * - 0.7
     - 154 / 469 / 792
     - 0.00 / 0.00 / 0.19
     - -42.0 / -37.3 / -34.4
     - 149, 4120, pair at 11500, damping 0.63
     - 477, 4680, pair at 20000, damping 0.76
     - 693, 4990, pair at 21600, damping 0.82
     - +1 sigma: pair, damping 0.65, -1 sigma: pair, damping 0.60
   * - 0.8
     - 133 / 412 / 638
     - 0.00 / 0.00 / 0.00
     - -43.3 / -38.6 / -35.2
     - 130, 4120, pair at 11900, damping 0.55
     - 420, 4680, pair at 21000, damping 0.68
     - 608, 4990, pair at 22900, damping 0.75
     - +1 sigma: pair, damping 0.57, -1 sigma: pair, damping 0.52
   * - 0.9
     - 120 / 365 / 615
     - 0.00 / 0.00 / 0.24
     - -44.5 / -39.1 / -36.1
     - 115, 4120, pair at 12200, damping 0.48
     - 375, 4680, pair at 21900, damping 0.62
     - 538, 5000, pair at 24000, damping 0.69
     - +1 sigma: pair, damping 0.50, -1 sigma: pair, damping 0.46

Summary
-------

The table gives, for each k, whether the three poles nearest the origin are real at every corner and point (nominal, and with the replica load off by one sigma either way), the least damping of a complex pair over all of them, and whether the regulator's rows are met at every corner and point (bandwidth at least 100 MHz, peaking under 1 dB, supply rejection at most -12 dB).

.. list-table::
   :header-rows: 1

   * - k
     - Poles real, nominal
     - Poles real, replica off by one sigma
     - Least damping
     - Rows met
     - Least bandwidth (MHz)
     - Worst supply rejection (dB)
   * - 0.1
     - no
     - no
     - 0.43
     - yes
     - 557
     - -20.5
   * - 0.2
     - no
     - no
     - 0.75
     - yes
     - 273
     - -23.1
   * - 0.3 (chosen)
     - yes
     - yes
     - real
     - yes
     - 182
     - -25.1
   * - 0.34
     - yes
     - yes
     - real
     - yes
     - 156
     - -25.7
   * - 0.4
     - yes
     - no
     - 0.99
     - yes
     - 132
     - -26.4
   * - 0.5
     - no
     - no
     - 0.82
     - yes
     - 110
     - -27.6
   * - 0.6
     - no
     - no
     - 0.70
     - no
     - 96
     - -28.8
   * - 0.7
     - no
     - no
     - 0.60
     - no
     - 78
     - -29.9
   * - 0.8
     - no
     - no
     - 0.52
     - no
     - 70
     - -31.0
   * - 0.9
     - no
     - no
     - 0.46
     - no
     - 68
     - -32.3

The poles are real at every corner and point for k = 0.3, 0.34, 0.4, and stay so with the replica load off by one sigma for k = 0.3, 0.34. The rows are met everywhere for k = 0.1, 0.2, 0.3, 0.34, 0.4, 0.5. Below that range a complex pair appears at 699 to 3060 MHz, with damping down to 0.44. Above that range a complex pair appears at 8380 to 24000 MHz, with damping down to 0.48.

At k = 0.3 every pole is real at every corner and point, the second pole lying at 3200 MHz or more. It keeps its poles real under the replica mismatch and meets the rows with a least bandwidth of 182 MHz, so it is placed inside the range that this sweep finds. The other k that do so give 156 MHz and -25.7 dB at k = 0.34, against 182 MHz and -25.1 dB here. It puts 15 of the 50 tail fins and 30 of the 100 fins of each pair device on the replica side, so tails and pairs split alike in whole fins.

The least bandwidth over the corners goes from 557 MHz at k = 0.1 to 68 MHz at k = 0.9, and the worst supply rejection from -20.5 to -32.3 dB.

With the replica load off by one sigma, the deck's vreg moves by -4.8 to 5.1 mV from its nominal value.

The pz analysis stopped at its iteration limit in 270 of its 270 runs, in 17 of them before it found any pole. Its lowest pole matched the fitted dominant pole within 5% in 240 runs, and in 73 runs it returned all three fitted poles, each within 5% (complex pairs included). Runs in which it returned a pole up to the third fitted one that no fitted pole matches within that share: 1. Where the ldo bench's bandwidth lies below its top tone (980 MHz), the deck's -3 dB bandwidth is 0.87 to 1.02 times the bench's over 73 nominal points.

Figure
------

.. image:: k_sweep.png

Bandwidth and supply rejection over k at every corner and point (make ksweep on 2026-12-21, ldo bench and pole-zero deck, schematic). A cross marks a point whose three nearest poles include a complex pair, a plus one where that happens only with the replica load off by one sigma. The grey lines are the regulator's rows (100 MHz, -12 dB) and the dashed line the chosen k. A bandwidth of 980 MHz is the bench's top tone, which the gain never fell 3 dB below.

