Family of antennas
==================

A probe meets thin and dense plasmas, low and high collision rates, other C0 and bare capacitors
outside the plasma, so the channel is judged on a family of antennas kept in
``tests/cases/antennas.csv``. ``make antennas CORNER=X`` trims and calibrates the channel once at the
corner, then runs each antenna's measurement as the host makes it, each acquisition in its own
ngspice run with the controller's designed sequence played back: the narrow acquisition (repeated
at a lower V0 where it overdrives the channel), the same with the pulse inverted, the wide V0 set
from their records, and the wide acquisition with both polarities. Each antenna is then divided
bin by bin through Zf's calibration and fitted with the plasma fit. ``doc/antennas.py`` writes the
tables below from the runs' records.

The per-bin |Z| and phase are judged (3% and 3 deg) for bare capacitors, for antennas with Q up to 3,
and for antennas with Q up to 10 that resonate at 0.5 MHz or above, because only their ring through
the 100 nF board capacitor dies inside the 20 us record. The fitted plasma frequency (0.5%) and
collision rate (5%) are judged for every plasma that resonates inside the band. A figure marked
"(miss)" is judged and outside its target. The flagged bins are those whose truncation, predicted
from the fitted antenna, exceeds 0.5%. The wide excursion is the largest excursion of any signal node
from its level at FIRE in the wide passes (300 mV).

.. table

tt
--

``make antennas CORNER=tt`` on commit 501902b, at 1.8 V and 27 C, trim code 15. saimp_driver and saimp_bias are extracted (capacitance only) and every other block is its schematic.

==================  =====================  ==================  ===========  ===================  ==========  ==============================================================  ========  ==============
Antenna             C0, plasma, collision  Worst \|Z\|         Worst phase  Flagged bins         Plasma fit  Collision fit                                                   Wide V0   Wide excursion
==================  =====================  ==================  ===========  ===================  ==========  ==============================================================  ========  ==============
bare_2pf            2 pF bare              +0.43% at 20 MHz    +0.38 deg    0                    n/a         n/a (no resonance in the band, collision rate not resolved)     50.00 mV  78 mV
bare_20pf           20 pF bare             -1.10% at 20 MHz    +0.15 deg    0                    n/a         n/a (no resonance in the band, collision rate not resolved)     25.74 mV  92 mV
thin_0p2mhz_q50     10 pF, 0.2 MHz, 0.02   -54.14% at 0.2 MHz  +34.03 deg   9 (0.1 to 0.5 MHz)   -0.093%     -2.12%                                                          50.00 mV  114 mV
lossy_0p3mhz        8 pF, 0.3 MHz, 1       -0.49% at 20 MHz    +0.21 deg    0                    -0.040%     -0.08%                                                          50.00 mV  102 mV
wide_c0_0p5mhz_q10  20 pF, 0.5 MHz, 0.1    -1.10% at 20 MHz    -1.59 deg    7 (0.1 to 0.6 MHz)   -0.031%     -0.22%                                                          50.00 mV  169 mV
small_c0_1mhz_q3    5 pF, 1 MHz, 0.35      -0.24% at 20 MHz    +0.25 deg    0                    -0.032%     -0.02%                                                          50.00 mV  103 mV
near_1mhz_q5        12 pF, 1.1 MHz, 0.2    -0.73% at 20 MHz    +0.18 deg    0                    -0.031%     +0.01%                                                          50.00 mV  184 mV
dense_2mhz_q33      10 pF, 2 MHz, 0.03     -2.50% at 2 MHz     +1.44 deg    7 (1.8 to 2.1 MHz)   -0.025%     +0.10%                                                          18.05 mV  241 mV
dense_3mhz_q50      10 pF, 3 MHz, 0.02     -8.34% at 3 MHz     -7.24 deg    39 (0.1 to 3.7 MHz)  -0.038%     +0.78%                                                          8.31 mV   241 mV
dense_5mhz_q10      15 pF, 5 MHz, 0.1      -0.90% at 20 MHz    -0.43 deg    0                    -0.017%     -0.49%                                                          4.23 mV   236 mV
dense_10mhz_lossy   10 pF, 10 MHz, 0.5     -0.52% at 20 MHz    +0.28 deg    0                    +0.025%     -0.08%                                                          7.41 mV   208 mV
below_band_50khz    10 pF, 0.05 MHz, 0.17  +1.54% at 0.1 MHz   -0.28 deg    1 (0.1 to 0.1 MHz)   +0.744%     +0.74% (no resonance in the band, collision rate not resolved)  46.03 mV  113 mV
above_band_30mhz    10 pF, 30 MHz, 0.17    +1.64% at 20 MHz    +1.01 deg    2 (0.1 to 0.15 MHz)  -0.048%     -2.38% (no resonance in the band)                               2.17 mV   246 mV
==================  =====================  ==================  ===========  ===================  ==========  ==============================================================  ========  ==============

ss_cold
-------

``make antennas CORNER=ss_cold`` on commit 501902b, at 1.62 V and -40 C, trim code 4. saimp_driver and saimp_bias are extracted (capacitance only) and every other block is its schematic.

==================  =====================  =========================  ===========  ===================  ==========  ==============================================================  ========  ==============
Antenna             C0, plasma, collision  Worst \|Z\|                Worst phase  Flagged bins         Plasma fit  Collision fit                                                   Wide V0   Wide excursion
==================  =====================  =========================  ===========  ===================  ==========  ==============================================================  ========  ==============
bare_2pf            2 pF bare              +3.35% (miss) at 0.35 MHz  -2.70 deg    0                    n/a         n/a (no resonance in the band, collision rate not resolved)     50.00 mV  77 mV
bare_20pf           20 pF bare             -1.84% at 20 MHz           -0.68 deg    0                    n/a         n/a (no resonance in the band, collision rate not resolved)     25.46 mV  92 mV
thin_0p2mhz_q50     10 pF, 0.2 MHz, 0.02   -58.86% at 0.2 MHz         +39.69 deg   9 (0.1 to 0.5 MHz)   +0.199%     -4.18% (collision rate not resolved)                            50.00 mV  114 mV
lossy_0p3mhz        8 pF, 0.3 MHz, 1       +1.21% at 0.4 MHz          -0.98 deg    0                    +0.243%     -0.34%                                                          50.00 mV  101 mV
wide_c0_0p5mhz_q10  20 pF, 0.5 MHz, 0.1    -1.83% at 20 MHz           -0.68 deg    7 (0.1 to 0.6 MHz)   +0.091%     -0.52%                                                          50.00 mV  173 mV
small_c0_1mhz_q3    5 pF, 1 MHz, 0.35      +3.20% (miss) at 1.1 MHz   +1.94 deg    0                    +0.489%     -0.20%                                                          50.00 mV  105 mV
near_1mhz_q5        12 pF, 1.1 MHz, 0.2    +1.70% at 1.2 MHz          +1.62 deg    0                    +0.190%     -0.01%                                                          50.00 mV  187 mV
dense_2mhz_q33      10 pF, 2 MHz, 0.03     +11.34% at 2 MHz           +11.91 deg   5 (1.9 to 2.1 MHz)   +0.267%     -0.18%                                                          17.65 mV  235 mV
dense_3mhz_q50      10 pF, 3 MHz, 0.02     +11.89% at 3 MHz           +12.19 deg   17 (0.1 to 3.3 MHz)  +0.220%     -0.50%                                                          8.41 mV   236 mV
dense_5mhz_q10      15 pF, 5 MHz, 0.1      +3.76% (miss) at 5.1 MHz   +2.50 deg    0                    +0.127%     -1.25%                                                          4.70 mV   241 mV
dense_10mhz_lossy   10 pF, 10 MHz, 0.5     +1.56% at 11 MHz           -1.15 deg    0                    +0.003%     -0.77%                                                          7.89 mV   214 mV
below_band_50khz    10 pF, 0.05 MHz, 0.17  +2.46% at 0.1 MHz          -0.87 deg    1 (0.1 to 0.1 MHz)   +2.020%     -0.29% (no resonance in the band, collision rate not resolved)  45.43 mV  111 mV
above_band_30mhz    10 pF, 30 MHz, 0.17    -1.68% at 0.8 MHz          -1.15 deg    2 (0.1 to 0.15 MHz)  +0.013%     -1.64% (no resonance in the band)                               2.63 mV   244 mV
==================  =====================  =========================  ===========  ===================  ==========  ==============================================================  ========  ==============

ff_hot
------

``make antennas CORNER=ff_hot`` on commit 501902b, at 1.98 V and 125 C, trim code 28. saimp_driver and saimp_bias are extracted (capacitance only) and every other block is its schematic.

==================  =====================  ========================  ================  ===================  ==========  ==============================================================  ========  ==============
Antenna             C0, plasma, collision  Worst \|Z\|               Worst phase       Flagged bins         Plasma fit  Collision fit                                                   Wide V0   Wide excursion
==================  =====================  ========================  ================  ===================  ==========  ==============================================================  ========  ==============
bare_2pf            2 pF bare              +0.43% at 0.2 MHz         +1.01 deg         0                    n/a         n/a (no resonance in the band, collision rate not resolved)     50.00 mV  78 mV
bare_20pf           20 pF bare             -0.58% at 20 MHz          +0.17 deg         0                    n/a         n/a (no resonance in the band, collision rate not resolved)     26.23 mV  94 mV
thin_0p2mhz_q50     10 pF, 0.2 MHz, 0.02   -53.03% at 0.2 MHz        +35.88 deg        9 (0.1 to 0.5 MHz)   -0.045%     -2.10%                                                          50.00 mV  114 mV
lossy_0p3mhz        8 pF, 0.3 MHz, 1       -0.26% at 20 MHz          +0.38 deg         0                    -0.024%     -0.09%                                                          50.00 mV  102 mV
wide_c0_0p5mhz_q10  20 pF, 0.5 MHz, 0.1    -0.65% at 0.55 MHz        -1.26 deg         5 (0.4 to 0.6 MHz)   -0.006%     -0.36%                                                          50.00 mV  168 mV
small_c0_1mhz_q3    5 pF, 1 MHz, 0.35      +0.36% at 1.1 MHz         +0.52 deg         0                    +0.034%     +0.01%                                                          50.00 mV  103 mV
near_1mhz_q5        12 pF, 1.1 MHz, 0.2    +0.41% at 0.95 MHz        +0.29 deg         0                    -0.020%     -0.13%                                                          50.00 mV  183 mV
dense_2mhz_q33      10 pF, 2 MHz, 0.03     +3.32% at 0.95 MHz        +3.32 deg         12 (1.7 to 2.2 MHz)  +0.008%     -0.08%                                                          18.57 mV  247 mV
dense_3mhz_q50      10 pF, 3 MHz, 0.02     -8.94% at 3 MHz           -5.74 deg         45 (0.1 to 3.8 MHz)  +0.015%     +0.52%                                                          8.38 mV   247 mV
dense_5mhz_q10      15 pF, 5 MHz, 0.1      +0.45% at 0.95 MHz        -0.51 deg         0                    +0.017%     -0.19%                                                          3.58 mV   212 mV
dense_10mhz_lossy   10 pF, 10 MHz, 0.5     +0.26% at 0.1 MHz         +0.47 deg         0                    +0.114%     +0.07%                                                          6.83 mV   196 mV
below_band_50khz    10 pF, 0.05 MHz, 0.17  +1.73% at 0.1 MHz         -0.34 deg         1 (0.1 to 0.1 MHz)   +0.744%     -2.16% (no resonance in the band, collision rate not resolved)  46.84 mV  115 mV
above_band_30mhz    10 pF, 30 MHz, 0.17    +26.88% (miss) at 20 MHz  -3.12 deg (miss)  1 (0.1 to 0.1 MHz)   -8.348%     -4.53% (no resonance in the band)                               1.73 mV   229 mV
==================  =====================  ========================  ================  ===================  ==========  ==============================================================  ========  ==============
