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

``make antennas CORNER=tt`` on commit 2784331 with uncommitted changes, at 1.8 V and 27 C, trim code 15. saimp_driver and saimp_bias are extracted (capacitance only) and every other block is its schematic.

================== ===================== ================== =========== =================== ========== =========================================================== ======== ==============
Antenna            C0, plasma, collision Worst |Z|          Worst phase Flagged bins        Plasma fit Collision fit                                               Wide V0  Wide excursion
================== ===================== ================== =========== =================== ========== =========================================================== ======== ==============
bare_2pf           2 pF bare             +0.95% at 0.1 MHz  +0.46 deg   0                   n/a        n/a (no resonance in the band, collision rate not resolved) 50.00 mV 78 mV         
bare_20pf          20 pF bare            +1.32% at 0.1 MHz  +0.23 deg   0                   n/a        n/a (no resonance in the band, collision rate not resolved) 25.74 mV 92 mV         
thin_0p2mhz_q50    10 pF, 0.2 MHz, 0.02  -58.30% at 0.2 MHz +33.49 deg  9 (0.1 to 0.5 MHz)  +0.129%    +19.24% (miss)                                              50.00 mV 114 mV        
lossy_0p3mhz       8 pF, 0.3 MHz, 1      -0.49% at 20 MHz   +0.21 deg   0                   +0.191%    +0.29%                                                      50.00 mV 102 mV        
wide_c0_0p5mhz_q10 20 pF, 0.5 MHz, 0.1   -1.79% at 0.5 MHz  -1.50 deg   7 (0.1 to 0.6 MHz)  -0.002%    +0.94%                                                      50.00 mV 169 mV        
small_c0_1mhz_q3   5 pF, 1 MHz, 0.35     -0.24% at 20 MHz   -0.28 deg   0                   +0.010%    +0.26%                                                      50.00 mV 103 mV        
near_1mhz_q5       12 pF, 1.1 MHz, 0.2   -0.73% at 20 MHz   -0.21 deg   0                   +0.047%    +0.28%                                                      50.00 mV 184 mV        
dense_2mhz_q33     10 pF, 2 MHz, 0.03    -2.50% at 2 MHz    +1.44 deg   7 (1.8 to 2.1 MHz)  -0.026%    +0.05%                                                      18.05 mV 241 mV        
dense_3mhz_q50     10 pF, 3 MHz, 0.02    -8.34% at 3 MHz    -7.24 deg   40 (0.1 to 3.7 MHz) -0.041%    +0.63%                                                      8.31 mV  241 mV        
dense_5mhz_q10     15 pF, 5 MHz, 0.1     -0.99% at 0.65 MHz +0.27 deg   0                   -0.018%    -0.61%                                                      4.23 mV  236 mV        
dense_10mhz_lossy  10 pF, 10 MHz, 0.5    -0.61% at 0.95 MHz +0.28 deg   0                   +0.021%    -0.11%                                                      7.41 mV  208 mV        
below_band_50khz   10 pF, 0.05 MHz, 0.17 +3.38% at 0.1 MHz  +0.23 deg   1 (0.1 to 0.1 MHz)  +3.614%    +22.08% (no resonance in the band)                          46.03 mV 113 mV        
above_band_30mhz   10 pF, 30 MHz, 0.17   -1.82% at 0.95 MHz +1.01 deg   2 (0.1 to 0.15 MHz) -0.078%    -2.43% (no resonance in the band)                           2.17 mV  246 mV        
================== ===================== ================== =========== =================== ========== =========================================================== ======== ==============

ss_cold
-------

``make antennas CORNER=ss_cold`` on commit 2784331, at 1.62 V and -40 C, trim code 4. saimp_driver and saimp_bias are extracted (capacitance only) and every other block is its schematic.

================== ===================== ======================== ================ =================== ============== =============================================================== ======== ==============
Antenna            C0, plasma, collision Worst |Z|                Worst phase      Flagged bins        Plasma fit     Collision fit                                                   Wide V0  Wide excursion
================== ===================== ======================== ================ =================== ============== =============================================================== ======== ==============
bare_2pf           2 pF bare             +3.54% (miss) at 3.8 MHz +7.07 deg (miss) 0                   n/a            n/a (no resonance in the band, collision rate not resolved)     50.00 mV 77 mV         
bare_20pf          20 pF bare            -4.08% (miss) at 20 MHz  -2.44 deg        0                   n/a            n/a (no resonance in the band, collision rate not resolved)     25.57 mV 92 mV         
thin_0p2mhz_q50    10 pF, 0.2 MHz, 0.02  -57.38% at 0.2 MHz       +29.41 deg       11 (0.1 to 1.1 MHz) +0.185%        +30.11% (miss) (collision rate not resolved)                    50.00 mV 114 mV        
lossy_0p3mhz       8 pF, 0.3 MHz, 1      -2.43% at 20 MHz         -2.07 deg        0                   +1.077% (miss) +0.98%                                                          50.00 mV 101 mV        
wide_c0_0p5mhz_q10 20 pF, 0.5 MHz, 0.1   -4.06% (miss) at 20 MHz  -2.41 deg        8 (0.1 to 0.65 MHz) +0.101%        +0.83%                                                          50.00 mV 173 mV        
small_c0_1mhz_q3   5 pF, 1 MHz, 0.35     -4.90% (miss) at 1 MHz   +4.55 deg (miss) 0                   +0.757% (miss) +1.04%                                                          50.00 mV 105 mV        
near_1mhz_q5       12 pF, 1.1 MHz, 0.2   +9.56% (miss) at 1.1 MHz +3.46 deg (miss) 0                   +0.084%        -2.15%                                                          50.00 mV 187 mV        
dense_2mhz_q33     10 pF, 2 MHz, 0.03    +130.86% at 2 MHz        -36.96 deg       65 (1 to 4.2 MHz)   +0.056%        -24.60% (miss)                                                  15.24 mV 203 mV        
dense_3mhz_q50     10 pF, 3 MHz, 0.02    +193.04% at 3 MHz        +71.82 deg       131 (0.1 to 20 MHz) +0.475%        -51.65% (miss) (collision rate not resolved)                    7.41 mV  208 mV        
dense_5mhz_q10     15 pF, 5 MHz, 0.1     +5.89% (miss) at 5 MHz   +2.12 deg        15 (4.6 to 5.3 MHz) +0.110%        -3.29%                                                          4.26 mV  218 mV        
dense_10mhz_lossy  10 pF, 10 MHz, 0.5    +1.14% at 12 MHz         +1.49 deg        0                   +0.454%        -0.32%                                                          8.58 mV  232 mV        
below_band_50khz   10 pF, 0.05 MHz, 0.17 +3.04% at 0.1 MHz        -2.06 deg        1 (0.1 to 0.1 MHz)  +5.003%        +86.14% (no resonance in the band, collision rate not resolved) 46.32 mV 113 mV        
above_band_30mhz   10 pF, 30 MHz, 0.17   -21.06% (miss) at 20 MHz +6.28 deg (miss) 45 (0.1 to 20 MHz)  +19.008%       -1.53% (no resonance in the band)                               1.97 mV  182 mV        
================== ===================== ======================== ================ =================== ============== =============================================================== ======== ==============

ff_hot
------

``make antennas CORNER=ff_hot`` on commit 2784331 with uncommitted changes, at 1.98 V and 125 C, trim code 28. saimp_driver and saimp_bias are extracted (capacitance only) and every other block is its schematic.

================== ===================== ======================== ================ =================== ========== =============================================================== ======== ==============
Antenna            C0, plasma, collision Worst |Z|                Worst phase      Flagged bins        Plasma fit Collision fit                                                   Wide V0  Wide excursion
================== ===================== ======================== ================ =================== ========== =============================================================== ======== ==============
bare_2pf           2 pF bare             +2.59% at 0.1 MHz        +1.01 deg        0                   n/a        n/a (no resonance in the band, collision rate not resolved)     50.00 mV 78 mV         
bare_20pf          20 pF bare            +2.57% at 0.1 MHz        +0.35 deg        0                   n/a        n/a (no resonance in the band, collision rate not resolved)     26.23 mV 94 mV         
thin_0p2mhz_q50    10 pF, 0.2 MHz, 0.02  -60.37% at 0.2 MHz       +37.57 deg       8 (0.1 to 0.45 MHz) +0.385%    +26.82% (miss)                                                  50.00 mV 114 mV        
lossy_0p3mhz       8 pF, 0.3 MHz, 1      -0.26% at 20 MHz         +0.38 deg        0                   +0.180%    +0.20%                                                          50.00 mV 102 mV        
wide_c0_0p5mhz_q10 20 pF, 0.5 MHz, 0.1   -1.96% at 0.5 MHz        -1.12 deg        5 (0.4 to 0.6 MHz)  +0.039%    +1.52%                                                          50.00 mV 168 mV        
small_c0_1mhz_q3   5 pF, 1 MHz, 0.35     +0.36% at 1.1 MHz        +0.52 deg        0                   +0.082%    +0.41%                                                          50.00 mV 103 mV        
near_1mhz_q5       12 pF, 1.1 MHz, 0.2   -0.97% at 0.95 MHz       -0.37 deg        0                   +0.114%    +0.40%                                                          50.00 mV 183 mV        
dense_2mhz_q33     10 pF, 2 MHz, 0.03    -3.21% at 1.9 MHz        +3.32 deg        12 (1.7 to 2.2 MHz) +0.004%    -0.28%                                                          18.57 mV 247 mV        
dense_3mhz_q50     10 pF, 3 MHz, 0.02    -8.94% at 3 MHz          -5.74 deg        46 (0.1 to 3.8 MHz) +0.006%    +0.08%                                                          8.38 mV  247 mV        
dense_5mhz_q10     15 pF, 5 MHz, 0.1     -1.00% at 0.95 MHz       +0.44 deg        0                   +0.015%    -0.43%                                                          3.58 mV  212 mV        
dense_10mhz_lossy  10 pF, 10 MHz, 0.5    -0.64% at 0.95 MHz       +0.47 deg        0                   +0.106%    +0.01%                                                          6.83 mV  196 mV        
below_band_50khz   10 pF, 0.05 MHz, 0.17 +5.46% at 0.1 MHz        +0.32 deg        1 (0.1 to 0.1 MHz)  +6.015%    +14.52% (no resonance in the band, collision rate not resolved) 46.84 mV 115 mV        
above_band_30mhz   10 pF, 30 MHz, 0.17   +26.88% (miss) at 20 MHz -3.12 deg (miss) 1 (0.1 to 0.1 MHz)  -8.390%    -4.62% (no resonance in the band)                               1.73 mV  229 mV        
================== ===================== ======================== ================ =================== ========== =============================================================== ======== ==============
