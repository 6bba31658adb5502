Crossings
=========

The specification's corners pair slow transistors with cold, low supply and high passives, and
fast transistors with hot, high supply and low passives. The crossings below run each block's
shortest bench, and the channel once, at slow and cold (which is the ss_cold corner), at fast and
hot with the low supply, and with each process against the opposite passives at both ends of the
temperature range. Each process keeps its own supply end.

- slow_cold: ss, 1.62 V, -40 C, res and cap high (the ss_cold corner)
- fast_hot_low: ff, 1.62 V, 125 C, res and cap low (ff_hot at the low supply)
- ss_rc_low_cold: ss, 1.62 V, -40 C, res and cap low
- ss_rc_low_hot: ss, 1.62 V, 125 C, res and cap low
- ff_rc_high_cold: ff, 1.98 V, -40 C, res and cap high
- ff_rc_high_hot: ff, 1.98 V, 125 C, res and cap high

Each case sets process, supply, temperature and the resistor and capacitor corners together. The
channel is trimmed at 27 C and 1.8 V on the case's process and passives, and then read at the case.
The cells saimp_bias and saimp_driver had a layout key in the configuration at the time of the run
and were simulated extracted, with every other cell from its schematic. The run's table still marks
every row as schematic, because each bench also holds cells that are not drawn yet.

===============  ===============  ===============  =====================  ====================  ==============  ================  ===============  ============  ========  ===========  =========  ============  ================  ==================  ==============
Case             Driver UGF       Driver PM        Subtractor PM, record  Subtractor PM, reset  Start-up, 1 us  Start-up, 100 us  Select Ron       Trim wRC      Power     \|Z\| error  Trim code  Phase error   Band \|Z\| worst  Band phase worst    Wide excursion
===============  ===============  ===============  =====================  ====================  ==============  ================  ===============  ============  ========  ===========  =========  ============  ================  ==================  ==============
Limit            at least 50 MHz  at least 50 deg  at least 50 deg        at least 50 deg       at most 5 us    at most 5 us      at most 600 Ohm  at most 0.05  reported  within 3%    3 to 28    within 3 deg  within 3%         within 3 deg        at most 300 mV
slow_cold        68.9 MHz         73.5 deg         73.4 deg               58.6 deg              0.00 us         0.00 us           402 Ohm          0.0265        1.88 mW   +0.11%       4          +0.52 deg     -2.73%            -2.04 deg           124 mV
fast_hot_low     119.8 MHz        69.0 deg         71.7 deg               55.1 deg              0.00 us         0.00 us           124 Ohm          0.0048        4.60 mW   -0.56%       28         +0.42 deg     -1.55%            -1.34 deg           122 mV
ss_rc_low_cold   108.3 MHz        67.1 deg         69.5 deg               55.6 deg              0.00 us         0.00 us           402 Ohm          0.0202        2.97 mW   +0.53%       28         +0.34 deg     -2.26%            -4.59 deg (missed)  123 mV
ss_rc_low_hot    122.7 MHz        67.1 deg         70.5 deg               59.0 deg              0.00 us         0.00 us           204 Ohm          0.0089        5.23 mW   -0.85%       28         +0.00 deg     -2.41%            -2.06 deg           122 mV
ff_rc_high_cold  78.2 MHz         77.6 deg         73.6 deg               57.8 deg              0.00 us         0.00 us           49 Ohm           0.0030        2.41 mW   -0.84%       4          -0.22 deg     -0.71%            -1.17 deg           123 mV
ff_rc_high_hot   81.4 MHz         76.2 deg         75.1 deg               58.6 deg              0.00 us         0.00 us           65 Ohm           0.0032        3.80 mW   -0.88%       4          +1.78 deg     -0.88%            -0.47 deg           124 mV
===============  ===============  ===============  =====================  ====================  ==============  ================  ===============  ============  ========  ===========  =========  ============  ================  ==================  ==============

The subtractor bench judges both of its modes. The subtractor's pm_deg is the worse of the two
columns above. The specification states supply power at the typical corner only, so it is
reported here. The select Ron, trim wRC, trim code and phase error limits are the project's own
rows.

These cases stop a block or miss a row:

- Band phase worst is -4.59 deg at ss_rc_low_cold, outside its limit (within 3 deg)

The ngspice logs of every channel run were checked: the trim reads ran at 27 C and the acquisition
at the temperature of its case.

How it was made
---------------

The cases are the corners of ``crossings/saimp_crossings.toml``, which repeats the library, cells
and benches of ``signoff/saimp.toml`` with its own corners and rows. It is kept outside
``signoff/``, so CI does not run it. ``make crossings`` checks it with ``signoff validate``, runs
the short benches and then the channel, and writes this file with ``doc/tables.py``.

``signoff sim crossings/saimp_crossings.toml driver_loop subtractor_loop startup switches power -j 2
--out build/crossings/short/run`` was started at 2026-12-26 04:36 UTC on commit 205aa11 (Copy the
benches into the crossings configuration again and add the band's rows there), with no uncommitted
changes to cells, benches, saimp, rtl, signoff or crossings. The sources have changed since the run
started (now at commit 731b785, with no uncommitted changes). signoff copied the cell netlists when
the run started, so the figures are those of the circuits named above, and a new run may differ.

``signoff sim crossings/saimp_crossings.toml channel -j 2 --out build/crossings/channel/run`` was
started at 2026-12-26 04:39 UTC on commit 205aa11 (Copy the benches into the crossings configuration
again and add the band's rows there), with no uncommitted changes to cells, benches, saimp, rtl,
signoff or crossings. The sources have changed since the run started (now at commit 731b785, with no
uncommitted changes). signoff copied the cell netlists when the run started, so the figures are
those of the circuits named above, and a new run may differ.
