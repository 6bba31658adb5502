Corners
=======

The table below gives every figure of the results table in the README at the three corners of the
specification, with no mismatch. The channel is trimmed at 27 C and 1.8 V and then read at the
corner. The cells saimp_bias and saimp_driver had a layout key in the configuration at the time of
the run and were simulated extracted, with every other cell from its schematic. The run's table
still marks every row as schematic, because each bench also holds cells that are not drawn yet.

=====================================================================  ===================  ===================  ===================  ==============================
Figure                                                                 tt                   ss_cold              ff_hot               Limit
=====================================================================  ===================  ===================  ===================  ==============================
\|Z\| error at 1 MHz after trim                                        -0.08%               +0.13%               +0.21%               1.5% at tt, 3% at every corner
\|Z\| error at 1 MHz, mean and 3 sigma over mismatch, -40 C and 125 C  not run              not run              not run              3%
\|Z\| error at 10 MHz after trim                                       -0.14%               -0.27%               -0.29%               3% (stretch)
\|Z\| error at 1 MHz before trim                                       -30.7%               -21.9%               -38.2%               reported
Phase error of Z at 1 MHz after trim                                   -0.23 deg            +0.51 deg            +0.06 deg            3 deg (project)
Worst \|Z\| error over 0.1 to 20 MHz after trim                        +1.57%               -11.83% (missed)     +4.42% (missed)      3% (project)
\|Z\| at 1 MHz, V0 of 50 mV against 10 mV                              -0.11%               -0.40% (missed)      +0.13%               0.2% (project)
Phase at 1 MHz, V0 of 50 mV against 10 mV                              -0.11 deg            +0.56 deg (missed)   +0.30 deg            0.5 deg (project)
Driver open-loop UGF, loaded, lowest case                              100.1 MHz            68.9 MHz             137.6 MHz            at least 50 MHz
Driver loop phase margin, lowest case                                  73.1 deg             73.5 deg             69.5 deg             at least 50 deg
Subtractor loop phase margin, worse mode                               55.6 deg             58.6 deg             54.3 deg             at least 50 deg
Bias start-up, 1 us ramp                                               0.00 us              0.00 us              0.00 us              at most 5 us
Bias start-up, 100 us ramp                                             0.00 us              0.00 us              0.00 us              at most 5 us
Supply power                                                           3.31 mW              1.88 mW              6.15 mW              at most 7 mW at tt
Largest excursion from bias during the pulse                           114 mV               113 mV               116 mV               at most 300 mV
Driver output offset, mean and 3 sigma over mismatch                   not run              not run              not run              reported
Input-referred noise at 1 MHz (estimate from .noise)                   53 nV/rtHz (missed)  50 nV/rtHz (missed)  60 nV/rtHz (missed)  20 nV/rtHz (stretch)
Stored trim code                                                       15                   4                    28                   3 to 28
=====================================================================  ===================  ===================  ===================  ==============================

The two mismatch rows are not run here, because this run has no mismatch samples. They come from
``make mc`` and are given in the mismatch document. Supply power is judged at tt alone, and is
printed at the other corners for reference.

How it was made
---------------

The table is made by ``make corners``, which runs every bench of ``signoff/saimp.toml`` at tt,
ss_cold and ff_hot and then writes this file with ``doc/tables.py``.

``signoff sim signoff/saimp.toml  driver_loop subtractor_loop startup power switches noise offset
powerup channel linearity --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/cornersf/run`` was
started at 2026-12-25 15:25 UTC on commit 6659f91 (Cite the failures note by title), with no
uncommitted changes to cells, benches, saimp, rtl, signoff or crossings. Untracked files then were
crossings/saimp_crossings.toml. The sources have changed since the run started (now at commit
4b5c804, with no uncommitted changes). signoff copied the cell netlists when the run started, so the
figures are those of the circuits named above, and a new run may differ.

Missed rows
-----------

- Worst \|Z\| error over 0.1 to 20 MHz after trim is -11.83% at ss_cold, outside its limit (3%
  (project))
- Worst \|Z\| error over 0.1 to 20 MHz after trim is +4.42% at ff_hot, outside its limit (3%
  (project))
- \|Z\| at 1 MHz, V0 of 50 mV against 10 mV is -0.40% at ss_cold, outside its limit (0.2% (project))
- Phase at 1 MHz, V0 of 50 mV against 10 mV is +0.56 deg at ss_cold, outside its limit (0.5 deg
  (project))
- Input-referred noise at 1 MHz (estimate from .noise) is 53 nV/rtHz at tt, outside its limit (20
  nV/rtHz (stretch))
- Input-referred noise at 1 MHz (estimate from .noise) is 50 nV/rtHz at ss_cold, outside its limit
  (20 nV/rtHz (stretch))
- Input-referred noise at 1 MHz (estimate from .noise) is 60 nV/rtHz at ff_hot, outside its limit
  (20 nV/rtHz (stretch))
