Trim reads
==========

The production trim (saimp/trim.py) finds its code from admittance reads of the pads and the board
reference at a 1 MHz tone of 50 mV. The channel bench makes each read in benches/channel_decks.py
as two ngspice runs, one with SEL held low and one with it held high, and fits the tone at OUT over
whole periods with a straight line alongside. The ratio of the two fits gives the admittance. The
same read at the corner, with the antenna at the reset code, gives the untrimmed error. The
acquisition that follows the trim is not affected by anything on this page.

Read timing
-----------

The timing of a read is set in saimp/acquisition.py.

====================  ========  =============  ====================================================
Constant              Value     Was            Why it is enough
====================  ========  =============  ====================================================
SINE_ZERO_RELEASE     2 us      2 us           The controller's ZERO hold after a SEL edge, kept
SINE_SETTLE           4 us      12 us          ZERO release plus two Rf Cf constants (1 us)
SINE_SETTLE_ANTENNA   12 us     12 us          Eight L/R constants of the bench antenna (1.5 us)
SINE_PERIODS          4         8              The fitted line takes up the slow drift
SINE_MAX_STEP         10 ns     2 ns           100 points a period
====================  ========  =============  ====================================================

The tone starts at time zero, so the read waits for three things. The subtractor passes nothing
until ZERO is released at 2 us. The start of the tone leaves a transient in Zf that decays with Rf
Cf of 1 us. With the antenna as the load, the current in its L and R branch rings down with L/R,
which is 1.5 us for the bench antenna and 2.1 us for the specification's. The board capacitor's own
mode is slow (100 nF against the antenna's R, or against 1 TOhm with the reference), but it carries
only the charge of a few picofarads, so it shows as a drift that the fitted line removes. The pads
and the reference therefore need only the first two, and the antenna needs the third as well.

You can check a window without new runs. Fit a landed 20 us read over a shorter window and compare
it with the fit of eight periods after 12 us. The largest deviations over the trim's reads at tt,
ss_cold and ff_hot were as follows.

===========  ========  ================  ===================
Settle       Periods   \|Y\| (%)         Phase (deg)
===========  ========  ================  ===================
3 us         4         -0.0099           -0.0045
4 us         4         -0.0046           -0.0021
5 us         4         -0.0022           -0.0010
===========  ========  ================  ===================

The antenna's read moves by about 0.15% and up to 0.10 deg with a 5 us settle, and by 0.0015% with
12 us, so it keeps its long settle. A maximum step of 10 ns against 2 ns moved the reads of the pads
and the reference by at most 0.0009% and 0.0044 deg, and the antenna's read by 0.027%. At 20 ns
the pads moved by 0.011 deg. ngspice takes the maximum step throughout these reads, so the number
of steps falls by the same factor as the step grows.

Search
------

The search reads the open pads and the reference at the reset code 16, then the reference at a
first estimate from the nominal slope, and takes one secant step. It reads the reference at the
code nearest the secant's zero. It reads the neighbour on the other side of zero only when that
code's residual is more than 0.35 of the measured step per code, because otherwise the neighbour
is at least 0.65 of a step from zero. It finally reads the open pads at the kept code. The search
thus makes four or five reads, where it made five or six. The unit steps of the landed array agree
within 0.4% between codes, far inside the margin.

The open pads must be read again at the kept code. Scaling the read at code 16 by the gain of the
kept code misses it by 0.14% at tt and 1.6% at ss_cold and ff_hot, which would move \|Z\| at 1 MHz
by up to 0.07% at tt and 0.7% at the other corners.

Cost per channel point
----------------------

Simulated time of the reads, both SEL settings counted:

=======  ==================  ==================  =================  =================
Corner   Trim before         Trim after          Untrimmed before   Untrimmed after
=======  ==================  ==================  =================  =================
tt       5 reads, 200 us     4 reads, 64 us      40 us              32 us
ss_cold  5 reads, 200 us     5 reads, 80 us      40 us              32 us
ff_hot   6 reads, 240 us     5 reads, 80 us      40 us              32 us
=======  ==================  ==================  =================  =================

With the larger step, a trim at tt takes 6,400 time steps where it took 100,000.

Runs
----

Every run below is one ``signoff sim`` of the channel bench, with one ngspice thread and three runs
at a time on a shared machine, so wall times carry some noise. The runs are schematic with the
driver and bias extracted, which is what ``signoff sim`` gives in this configuration. The command
was the following, with the corner and folder of each row.

::

   signoff sim signoff/saimp.toml channel --corner CORNER --samples 0 --out FOLDER

Before the change the folders were before_tt, before_ss_cold and before_ff_hot (project commit
00b6ad7), and after it after_tt, after_ss_cold and after_ff_hot. The wall times of the trim and of
the untrimmed read are taken from the times at which the reads' logs were written.

=============================  ============  ============  ============  ============  ============  ============
Figure                         tt before     tt after      ss_cold       ss_cold       ff_hot        ff_hot
                                                           before        after         before        after
=============================  ============  ============  ============  ============  ============  ============
trim_code                      15            15            4             4             28            28
ref_residual_pct               +0.2810       +0.2837       +0.0403       +0.0432       -0.0644       -0.0625
z_error_pct                    -0.07619      -0.07584      +0.12569      +0.12527      +0.20916      +0.20987
phase_error_deg                -0.2271       -0.2292       +0.5101       +0.5067       +0.0649       +0.0635
z_error_untrimmed_pct          -30.730       -30.747       -21.902       -21.921       -38.185       -38.201
Trim wall time (s)             256           42            271           54            348           57
Untrimmed read wall time (s)   44            15            54            13            46            10
Point wall time (s)            473           230           510           259           600           259
=============================  ============  ============  ============  ============  ============  ============

\|Z\| at 1 MHz moved by at most 0.0007% and its phase by at most 0.0034 deg, the codes are the same,
and a whole channel point takes about half its former time. The acquisition is now about three
quarters of a point.
