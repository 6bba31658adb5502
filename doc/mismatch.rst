Mismatch
========

Each mismatch sample of the channel is trimmed at 27 C and 1.8 V and then read at -40 C and at
125 C, at the tt process. The trim and the read of one sample draw the same mismatch, because they
share the header and netlist. The driver's output offset is read on the same samples. Sigma is the
sample standard deviation, and the worst sample is the one furthest from zero.

The cells saimp_bias and saimp_driver had a layout key in the configuration at the time of the run
and were simulated extracted, with every other cell from its schematic. The run's table still marks
every row as schematic, because each bench also holds cells that are not drawn yet.

===================================  ========  ======  =====  ==============  ==============  ===========================  ====
Figure                               Samples   Mean    Sigma  Mean - 3 sigma  Mean + 3 sigma  Worst sample                 Unit
===================================  ========  ======  =====  ==============  ==============  ===========================  ====
\|Z\| error at 1 MHz, read at -40 C  30 of 30  +0.089  0.050  -0.062          +0.240          +0.174 (sample 27, seed 27)  %
\|Z\| error at 1 MHz, read at 125 C  30 of 30  -0.314  0.025  -0.389          -0.239          -0.378 (sample 10, seed 10)  %
Driver output offset                 30 of 30  +1.064  1.480  -3.375          +5.502          +4.643 (sample 16, seed 16)  mV
===================================  ========  ======  =====  ==============  ==============  ===========================  ====

- \|Z\| error at 1 MHz, read at -40 C: mean +- 3 sigma from -0.062% to +0.240%, within the
  specification's 3%
- \|Z\| error at 1 MHz, read at 125 C: mean +- 3 sigma from -0.389% to -0.239%, within the
  specification's 3%

Without mismatch, the same run reads -0.076% at tt and 27 C. Every sample's trim reads were checked
to run at 27 C, and its acquisition at the read temperature, in the ngspice logs.

CI keeps the specification's 10 samples. This run is made outside CI with 30 samples, whose seeds
are the sample numbers.

How it was made
---------------

The run is made by ``make mc``, which writes this file with ``doc/tables.py`` from each sample's log.

``signoff sim signoff/saimp.toml channel offset --corner tt --samples 30 -j 6 --out build/mcf/run``
was started at 2026-12-25 15:35 UTC on commit 0952801 (List the amplitude dependence left at
ss_cold), with no uncommitted changes to cells, benches, saimp, rtl, signoff or crossings. The
sources have changed since the run started (now at commit 4537202, with no uncommitted changes).
signoff copied the cell netlists when the run started, so the figures are those of the circuits
named above, and a new run may differ.
