Family of antennas
==================

A probe meets thin and dense plasmas, low and high collision rates, other C0 and bare capacitors
outside the plasma, so the channel is judged on a family of antennas kept in
``tests/cases/antennas.csv``. ``make antennas CORNER=X`` trims and calibrates the channel once at the
corner, then runs each antenna's two-band acquisition in its own ngspice run with the controller's
designed sequence played back: the narrow acquisition, the wide V0 set from its records, and the
wide acquisition. Each antenna is then divided bin by bin through Zf's calibration and fitted with
the plasma fit. ``doc/antennas.py`` writes the tables below from the runs' records.

The per-bin |Z| and phase are judged (3% and 3 deg) for bare capacitors, for antennas with Q up to 3,
and for antennas with Q up to 10 that resonate at 0.5 MHz or above, because only their ring through
the 100 nF board capacitor dies inside the 20 us record. The fitted plasma frequency (0.5%) and
collision rate (5%) are judged for every plasma that resonates inside the band. A figure marked
"(miss)" is judged and outside its target. The flagged bins are those whose truncation, predicted
from the fitted antenna, exceeds 0.5%. The wide excursion is the largest excursion of any signal node
from its level at FIRE in the wide passes (300 mV).

.. table
