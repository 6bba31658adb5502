Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and again later
from a second reading of the plan and the specification. Each finding below gives the case that
fails, its severity, the fix and the bench, figure or test that now shows it. In the first two tables
the figures are from the first cut's ``signoff run signoff/saimp.toml`` on the schematics, with
the corners of the specification (tt, ss_cold and ff_hot), except where a row names a later run.
The third table names its own run, with the driver and bias extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS driver input pair needs about 1.81 V at the low peak of VIN at ss_cold, so its tail
       leaves saturation and the UGF falls to about 40 MHz.
     - serious
     - nfet_01v8_lvt input pair with PMOS load and output stage; V0 is 50 mV.
     - ``driver_loop`` prints ``tail_vds_mv`` at VIN = VCM - 50 mV (174 mV at ss_cold, with
       60 mV needed) and ``ugf_mhz`` at every corner; ``channel`` at ss_cold.
   * - 2
     - A 100 MHz buffer pole into 5 pF at 0.6 mA leaves its current source no headroom at 1.62 V.
     - serious
     - pfet_01v8_lvt follower in moderate inversion at about 0.25 mA, pole of at least 60 MHz.
     - ``subtractor_loop`` prints ``buffer_pole_mhz``, ``buffer_source_vsd_v`` and
       ``buffer_source_vsd_high_v`` (IN at 0.6 V) at every corner. The crossings run at ff,
       1.62 V, 125 C is still open and listed.
   * - 3
     - Standard-threshold switches at VCM are nearly off at ss_cold, so the select's RC differs
       between SP and SN and the trim units lose their capacitance cold.
     - serious
     - Every signal switch is an lvt transmission gate.
     - ``switches`` prints ``ron_select_ohm`` (466 Ohm worst, at ss_cold, against 600),
       ``ron_select_mismatch_pct`` and ``trim_wrc`` (0.029 worst, against 0.05).
   * - 4
     - The subtractor's negative input capacitor puts Cin/2 across Zf in pass A, which only the
       trim can remove, and pushes the trim out of range at ss_cold for Cin above about 0.6 pF.
     - serious
     - Cin of 0.5 pF; Cin/2 and the OUT-ANT wiring are counted in the fixed Cf.
     - ``channel`` prints ``trim_code`` at every corner, a row of the project held to 3 to 28
       (4 at ss_cold, 16 at tt, 28 at ff_hot).
   * - 5
     - A Tian probe gives the loop gain, so the loop crossover would have been printed as the
       amplifier's UGF, and the trim's pads-open reads had no stability bench.
     - serious
     - ``ugf_mhz`` is the crossing of A = v(OUT)/(v(INP) - v(INN)); ``loop_mhz`` is printed beside
       it; ``pm_deg`` is the worst of codes 0, 16 and 31 with the antenna and 0 and 31 open.
     - ``driver_loop`` at every corner. Its log prints ugf/loop for each case (2.4 with the
       antenna, 1.3 to 1.4 with the pads open, near 1/beta).
   * - 6
     - One trim step from a reading at code 16 lands one or two codes off when the unit
       capacitor is 15% off nominal.
     - serious
     - A secant step with the measured slope, then the codes on either side of zero.
     - ``tests/test_trim.py`` (unit 15% off in both directions, 12 codes away, with and without
       an open admittance); ``channel`` prints ``ref_residual_pct`` at every corner.
   * - 7
     - A 2 us wait after a SEL edge leaves part of the Cin x Vos step on Cf at FIRE.
     - serious
     - A wait before every FIRE, and reset leaves SEL at 1 so every pass follows an edge. The
       second review lengthened the wait to 20 us (case 4 below).
     - ``tests/test_measure.py::test_sel_edge_tail_needs_the_long_wait``; ``channel`` runs both
       edges at every corner.
   * - 8
     - A constant baseline leaves the pseudo-resistors' slow ramp in the record.
     - minor
     - The baseline is a straight line fitted before FIRE.
     - ``tests/test_measure.py::test_ramp_on_record_is_removed``; ``channel`` at ff_hot.
   * - 9
     - The subtractor loads VOUT in pass A only, so Vant differs slightly between passes.
     - minor
     - The budget line of 0.1% rests on the driver's loop gain at 1 MHz.
     - ``channel`` prints ``vant_pass_diff_pct``, a row of the project held below 0.1%: 0.03% at tt,
       0.08% at ss_cold and 0.01% at ff_hot. The first cut read 0.113% at ss_cold, and the driver's
       tail current was raised for it.
   * - 10
     - The CI time estimate left out the faults and the model bench's own trims.
     - minor
     - The estimate was recounted.
     - The README records the wall time of the whole run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A beta multiplier that stays in its zero state reads as started at once, because the
       start-up time was taken to 90% of its own final value.
     - serious
     - ``t_start_us`` is the last entry into +-10% of the reference current of the corner's
       operating point; the bench fails when the current never enters the band, or when the
       operating point itself holds less than 5 uA.
     - ``startup`` at every corner and both ramps, loaded by the real blocks; ``iref_ua`` is a
       row of the project (13.9 uA at ss_cold). In a development run of the bench at ss_cold with
       the start-up device removed (schematic, diode loads), the current stayed at 2 pA and the
       bench failed.
   * - 2
     - At power-up with the board capacitor empty, ANT is near 0 V while VOUT rails high, so an
       off switch whose n-well is tied to one signal side is forward-biased.
     - serious
     - Each switch PMOS was split in two with the shared n-well on the midpoint. Since the review
       of the first cut (case 11 below) every switch PMOS is one device with its n-well on VDD,
       which no signal node can exceed.
     - ``powerup`` ramps the supply with every node uncharged and prints ``well_forward_mv``, the
       largest forward bias of a switch's p+ side against its well (17.8 mV at ss_cold, held below
       300 mV), and ``well_current_na``, the largest source or drain junction current of any switch
       PMOS (0.002 nA at ss_cold, 0.09 nA at ff_hot, held below 100 nA).
   * - 3
     - The 100 nF board capacitor charges through Rf, so the channel needs about 10 ms after
       power-up, while the sequencer waits 20 us.
     - serious
     - The pin table gives a minimum of 15 ms from supply and VCM valid to the first START.
     - ``powerup`` prints ``ant_settle_ms``, the last time the driver was more than 1 mV out of
       its loop (10.0 ms at tt), held below 15 ms.
   * - 4
     - With a 10 us wait the baseline fit starts 2 us after the SEL edge, on the tail of the
       Cin x Vos step, and turns it into a false ramp worth several percent of |Z|.
     - serious
     - The sequencer waits 20 us after each SEL edge, and the baseline is fitted to the last
       8 us before FIRE.
     - ``tests/test_measure.py::test_sel_edge_tail_needs_the_long_wait`` puts the 0.5 mV tail
       of a 10 mV offset on a known resistor: 3.8% error with the 10 us wait, 0.0002% with 20 us.
       The driver's offset over 10 mismatch samples lies within -2.7 mV and 5.1 mV at 3 sigma
       (``offset`` bench), below the 10 mV of the case.
   * - 5
     - After power-up at ss_cold, AP sits at about 0.655 V and only the pseudo-resistors can
       restore 0.5 V, which takes minutes, while the input pair loses its headroom.
     - serious
     - A reset switch across each Cfb on a new ZERO input. The controller holds ZERO high in
       reset and while idle, and for 2 us after each SEL edge.
     - ``powerup`` starts every node uncharged and prints ``ap_offset_mv`` at every corner;
       every ``channel`` acquisition starts from an operating point where AP and AN are off
       their bias, and ZERO restores them.

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, its benches and the acquisitions of a clean-clone CI
run. The figures below come from ``signoff run signoff/saimp.toml`` at tt, ss_cold and ff_hot with
saimp_driver and saimp_bias extracted and every other block as its schematic, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At ff_hot the reading depended on the pulse's amplitude: +1.21% with V0 = 50 mV and -1.41%
       with 10 mV, and the phase at 1 MHz -76.8 deg and -80.3 deg against -86.4 deg. The
       subtractor's cascode XM6 was in triode, and floating switch wells rectified the pulse.
     - serious
     - Wider subtractor cascodes and sinks with a lower fold voltage, a 0.5 pF MIM at the OTA
       output, and every switch PMOS in an n-well on VDD. The section "Review of the first cut
       and the drawn core" of Design failures gives the steps.
     - ``linearity`` divides acquisitions at V0 of 50 mV and 10 mV at code 16: 0.128% and
       0.30 deg at ff_hot, -0.11% and -0.11 deg at tt. At ss_cold it reads -0.40% and 0.56 deg,
       outside the project's 0.2% and 0.5 deg, and stands in ``signoff/pending``. The phase error
       after trim at 1 MHz (``phase_error_deg``) is -0.23, 0.51 and 0.06 deg at tt, ss_cold and
       ff_hot.
   * - 12
     - The ADC record ended 10 ns before the next pass's SEL and ZERO edge, whose glitch moved
       |Z| by 5% to 18% when the window slipped by 15 ns.
     - serious
     - The sequencer holds SEL and ZERO for 20 cycles (1 us) after each record. The pin table gives
       the ADC window and its tolerance.
     - ``channel`` re-divides with the window 20 ns early and late and prints
       ``window_shift_pct``: at most 0.017% over the three corners (project row, 0.1%).
   * - 13
     - START, TRIM_LOAD and RST_N entered the controller with no synchroniser, and START was
       level-sensitive.
     - serious
     - Two-flop synchronisers with rising-edge detects on START and TRIM_LOAD, and a reset
       synchroniser that asserts at once and releases on the clock.
     - ``channel`` places FIRE two cycles later and finds it within 0.33 ns of that time at every
       corner. The logic bench that asserts START at several clock phases and holds it across an
       acquisition is not built yet and stands in ``signoff/pending``.
   * - 14
     - The subtractor's loop with ZERO closed was not benched (51.0 deg at ff_hot).
     - serious
     - ``subtractor_loop`` runs both modes and prints the worse as ``pm_deg``.
     - 55.6, 58.6 and 54.3 deg at tt, ss_cold and ff_hot (the reset mode is the worse at each),
       and the crossings table.
   * - 15
     - The IP was judged at 1 and 10 MHz only, against a band of 100 kHz to 20 MHz.
     - serious
     - ``channel`` prints the error at 0.1, 0.2, 0.5, 2, 5, 15 and 20 MHz and the worst over the
       band, as the project's rows at 3%. The band is mended in later work.
     - The error holds within 3% from 1 to 15 MHz at every corner. It misses at 0.1 MHz (-11.8% at
       ss_cold, +4.4% at ff_hot), 0.2 MHz (-3.9% at ss_cold), 0.5 MHz (-3.2% at ff_hot)
       and 20 MHz (-3.8% at ss_cold), each listed in ``signoff/pending`` with its cause.
   * - 16
     - A bare C0 antenna (plasma frequency 0) raised ZeroDivisionError.
     - minor
     - A plasma frequency of 0 is a bare capacitor. A negative or non-finite value, or a C0 of 0,
       raises ValueError naming the field.
     - ``tests/test_measure.py`` (a 10 pF bare antenna read within 0.05% from the capacitor
       records, five bad values) and ``tests/test_channel_bench.py`` (the deck has no L or R).
   * - —
     - ``make sim`` could not take another antenna.
     - minor
     - ``make sim C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05`` passes the antenna to the bench.
     - ``tests/test_channel_bench.py`` checks that such an antenna is judged on its own model.
   * - 17
     - Trim reads held ZERO low from an operating point with AP at 0.715 V at tt.
     - minor
     - Each read holds ZERO high through its operating point and releases it after 2 us.
     - The channel's log prints AP for each read, 0.497 V to 0.501 V for the open and reference
       reads at tt (``make sim`` from a clone, see 19).
   * - 18
     - ron_select_mismatch could not fail without a mismatch draw, and subtractor_input_bias held
       ZERO high, so AP equalled VREF by construction.
     - minor
     - ron_select_mismatch runs over 10 mismatch samples. ``powerup`` releases ZERO at 16 ms and
       reads AP 18 us later, where the first FIRE would come.
     - 0.23% to 3.1% over 10 samples at tt; AP -0.21 mV to -0.60 mV from VREF.
   * - —
     - driver_loop, subtractor_loop and startup each wrote out the front end's wiring.
     - minor
     - ``benches/frontend.spice`` wires the leaves once; each bench opens its node through the
       subcircuit's ports.
     - The three benches at every corner.
   * - 19
     - In a checkout whose path has capitals, Icarus found no controller and the acquisition ran
       with a dead controller.
     - serious
     - d_cosim names the ``.vvp`` beside the deck by its file name alone, and the co-simulator's
       messages fail the run.
     - ``make sim CORNER=tt`` from a clone at ``/tmp/CapCheck/Saimp_Clone`` ran to the end
       (-0.084% at 1 MHz); ``tests/test_channel_bench.py`` fails a run on either message.
   * - —
     - The deck writer of the channel bench lived in the product package.
     - minor
     - It moved to ``benches/channel_decks.py``; ``saimp/`` keeps the divide, open subtraction and
       trim.
     - The channel bench and ``tests/test_channel_bench.py``.

Review of the model, the controller and the top
-----------------------------------------------

The model, its fit and comparison, the controller's start-up wait, benches, flow and SDC, the
macro top and the three new planted faults were reviewed from their sources, with short runs of
the model and of the controller's RTL in Icarus outside the project. The start-up wait itself came
from the question whether the controller or its user should wait for the board capacitor: a START
within 15 ms of power-up ran a normal acquisition on a railed driver, so BUSY now stays high for
that time after reset.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A START within 15 ms of power-up ran an acquisition while the board capacitor still charged
       and the driver was railed, with nothing to tell the user.
     - moderate
     - BUSY stays high for 300,000 clocks after reset, and START and TRIM_LOAD are ignored until it
       falls. The channel and model benches shorten the wait to 2 clocks.
     - ``logic_bench`` checks BUSY through the whole wait and a START inside it, on the RTL and the
       routed netlist.
   * - 21
     - Each side of ``model.z_diff_pct`` subtracts its own open read, so an error in the model's
       capacitance at ANT cancels: 100 fF added to the model at ANT moved z_diff by 0.0001%, and by
       -1.57% against an open read made without it.
     - moderate
     - The reads before the open subtraction are rows of their own: the model's tone read with
       the antenna against the transistors' AC within 0.3%, and the open admittances within 1%.
     - ``model.ac_z_diff_pct`` and ``model.y_open_diff_pct`` at every corner.
   * - 22
     - The planted trim fault was judged on the transistors' Cf at codes 0 and 31, so it never
       reached the model, whose figure it was meant to move.
     - moderate
     - trim_span is now the model's own span, from the straight line of Cf against the code that
       the model holds.
     - The fault ``trim_bit4_half`` (12.5% to 13.0% over the corners in the faults check of the
       clean-clone CI run of fe3bd71, against 15% to 17%).
   * - 23
     - A START or TRIM_LOAD pulse of 30 ns fell between two clock edges and was lost, while the
       pin table promised that any rising edge takes effect.
     - minor
     - The README and datasheet require 100 ns high and low for both strobes.
     - Documented; no bench drives a short pulse.
   * - 24
     - With the benches' start-up wait set between 9 and 16 clocks, TRIM_LOAD falls inside BUSY
       and is lost. The channel bench's own check of the trim pins caught that, but the shared
       acquisition did not, so another bench calling it at another code would not.
     - minor
     - The shared acquisition checks the trim pins at the first FIRE against the code it loaded.
     - ``channel`` and ``model`` at every corner.

Review of the specification as built, and of the band plan
----------------------------------------------------------

The landing that completed the specification was reviewed by reading its netlists, benches, pending
list and documents and by re-dividing the acquisitions of its clean-clone CI run (commit 00b6ad7),
and the plan's revision for the band, the drawn front end and power-down was reviewed by hand
calculation. The numbers below are those of that review, the design review of the plan, sections
"Review of the specification as built" and "Review of the plan's revision". The figures after the
fix come from the clean-clone CI run named in the README (``signoff run signoff/saimp.toml``), with
saimp_driver and saimp_bias extracted and every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - With a plasma frequency of 0 the node between the board capacitor and C0 had no DC path,
       and ``make sim ... PLASMA_HZ=0`` stopped on a singular matrix.
     - serious
     - A bare capacitor gets 1 TOhm to ground, as the reference load has.
     - ``tests/test_channel_bench.py`` puts a bare capacitor's antenna lines through ngspice's
       operating point, and the same lines without the leak must fail; ``make sim CORNER=tt
       C0=3.3p PLASMA_HZ=0`` ran once (README).
   * - 21
     - The 20 ns pulse has 2% of its peak at 0.1 MHz, and the channel read -11.8% there at
       ss_cold.
     - serious
     - The two-band acquisition: MODE on the controller runs four passes, the generator sends a
       Gaussian derivative of tau 200 ns in the last two (WIDE), and the divide takes the bins
       below 1 MHz from them. The wide pair has since moved to a START of its own (finding 41).
     - The band rows of ``channel`` at every corner: 0.1 MHz reads -0.08%, -0.14% and -0.09% at
       tt, ss_cold and ff_hot; the crossings record.
   * - 22
     - Rf moves after the trim (109.8 to 105.9 kOhm at ss_cold, 88.1 to 93.5 kOhm at ff_hot),
       which a 1 MHz trim cannot see, and the wide pulse alone left -4.87% and +4.48% at 0.1 MHz.
     - serious
     - Zf is calibrated at the kept code from tone reads of the pads and the reference at 0.2,
       1 and 10 MHz, and Rf's conductance is scaled to the die temperature that the host gives
       the divide, with the kit's coefficients of res_high_po.
     - The band rows at 0.1 and 0.2 MHz (-0.16% worst). With the die temperature given 5 C low
       and high, the worst over the band reads -0.65 and -0.65% at tt, -2.73 and -2.73% at ss_cold
       and -0.35 and +0.32% at ff_hot, against -0.65, -2.73 and +0.30% (``die_temperature_low``
       and ``_high``).
   * - 23
     - The phase of Z drifted in proportion to frequency, to -6.2, -8.7 and -4.9 deg at 20 MHz.
     - serious
     - Runs showed that most of it is a skew of 0.55 to 0.86 ns between the subtractor's two
       inputs in pass A, which reads as an open conductance growing with the square of frequency,
       and only 0.14 to 0.17 ns a delay of Zf. The calibration fits both. A series resistor on
       SP that equalises the skew was tried and is not adopted (doc/failures.rst).
     - ``phase_error_band_worst``: -0.32, -2.04 and -0.53 deg.
   * - 24
     - A reference switched onto ANT read +105% at 0.1 MHz at ss_cold with the narrow pulse.
     - serious
     - Not adopted. The calibration of finding 22 is taken in its place.
     - The same band rows.
   * - 25
     - ``make test`` took 186 core-minutes, 63% of each channel point in the trim's tone reads.
     - serious
     - The trim's reads are shorter (doc/trim_reads.rst), and the mismatch samples, the dense
       plasmas and the model bench's transistor side play the controller's designed sequence back
       in place of its co-simulated RTL and clock, whose edges set the acquisition's time step.
     - The README's table of core-minutes per bench; ``tests/test_played_back.py`` holds the
       played-back sequence to the RTL's within 1 ns.
   * - 26
     - doc/sweep.py typed in the spot antenna's transistor figures from one run.
     - minor
     - The channel bench writes ``record.json`` beside its decks, ``make sim`` keeps its run under
       build/sim/, and the sweep reads the spot antenna's record and names its folder.
     - ``make sweep``, which runs that ``make sim`` first when its record is missing.
   * - 27
     - With the distribution's python3 first on PATH, pip refused to install.
     - minor
     - .ci/run and ``make sim`` install into build/venv, and .ci/run puts ngspice's folder ahead
       of an older Icarus and Verilator.
     - .ci/run with PATH starting at /usr/bin (README).
   * - 28
     - The pending list called the noise row out of reach.
     - minor
     - Reworded: it stays a stretch row until its fourth attempt.
     - signoff/pending.
   * - 29
     - Report code outweighs the product.
     - minor
     - Not slimmed in this change; the datasheet and sweep scripts were extended, not rewritten.
     - Open.
   * - 30
     - A 50 mV wide pulse would drive the subtractor out of its range with a 2 MHz plasma.
     - serious
     - The host lowers the wide V0 above a 0.7 MHz resonance (README), and the divide flags a wide
       record whose OUT leaves the subtractor's measured range (-75 mV, +375 mV from rest) and then
       takes every bin from the narrow band.
     - ``wide_excursion``, ``_2mhz`` and ``_10mhz`` at every corner (at most 228 mV); the two-band
       divide's tests on written records.
   * - 31
     - An open read referred to Zf,nom moved |Z| near 0.6 MHz by several percent once Zf was
       corrected.
     - serious
     - The open admittance is stored through the calibrated Zf.
     - ``z_error_band_0p6``: -0.13%, -1.46% and -0.16% (the two-band divide through Zf,nom read
       -2.51% at tt).
   * - 32
     - A power-down that pulls ANT to VCM loses the driver's offset from the board capacitor.
     - serious
     - In the plan: a counted wake wait after PD falls.
     - Not built yet: the power-down is later work.
   * - 33
     - The power-down current left out the clocked controller.
     - serious
     - In the plan: CLK stops while PD is high.
     - Not built yet: the power-down is later work.
   * - 34
     - Four passes at every channel point could not fit CI's time.
     - serious
     - The wide acquisitions, the calibration's tones and the dense plasmas run only in the three corner
       runs of ``channel``; the mismatch runs keep two passes and skip the untrimmed read.
     - The README's table of core-minutes per bench.
   * - 35
     - The plan listed the phase figures at 20 MHz in the wrong order in one sentence.
     - minor
     - Corrected in the plan.
     - None needed.

Review of the band on other antennas
------------------------------------

Antennas other than the specification's were run through the channel bench at the three corners
and their plasmas fitted to the calibrated band; the findings below come from that review, the
design review of the plan, section "Every antenna at every temperature". The figures after the fix
come from ``make antennas`` at each corner (``doc/antennas.rst`` names the runs) and from the
unit tests named, with saimp_driver and saimp_bias extracted and every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The band is met for the specification's antenna alone at ss_cold: twice its C0, thin and
       lossy plasmas, an antenna resonating near 1 MHz and a bare capacitor of about 2 pF miss 3% or
       3 deg, because the open capacitance at ANT falls 69 to 100 fF from 27 C to -40 C.
     - serious
     - Not built yet: switches at ANT and in the trim array that hold over temperature are the next
       work.
     - ``make antennas CORNER=ss_cold`` shows the misses; ``select_ant_drift`` at every corner.
   * - 37
     - Sharp resonances (Q of 30 to 50) miss at every corner, and the collision rate fitted from the
       band is 7 to 41% low.
     - serious
     - The plasma is fitted to the records as windowed (``saimp/plasma.py``). The runs showed that
       the readout's even-order distortion set the collision rate's error at tt, so the host reads
       each pair with the pulse inverted as well (``saimp/polarity.py``).
     - ``plasma_fit_sharp`` and ``collision_fit_sharp`` at every corner (the family's 3 MHz plasma
       at Q of 50); the family's fit columns.
   * - 38
     - A low-collision dense plasma puts a node 379 to 438 mV from its bias in the wide passes.
     - serious
     - The wide V0 comes from the same measurement's narrow records (finding 41), set for 250 mV.
     - ``wide_excursion_sharp`` at every corner; the family's wide excursions.
   * - 39
     - The record-length rule ignored the board capacitor, whose loop with a sharp antenna outlasts
       the 20 us record (an ideal divide reads -23.7% at a 3 MHz, Q 50 resonance).
     - serious
     - The fit predicts pass A from pass B through the board capacitor, cut to the same window; the
       divide flags the bins whose truncation exceeds 0.5%; the per-bin rows judge antennas with Q
       up to 3, or up to 10 resonating at 0.5 MHz or above, and bare capacitors. A host-set record of
       40 us is not built (signoff/pending).
     - ``tests/test_plasma.py`` (Q 50 antennas at 3 and 0.2 MHz recovered from synthesised records
       with the board capacitor, the predicted truncation against the ideal divide); the family's
       flagged bins.
   * - 40
     - Zf's delay follows the stored code and the supply, not the die temperature alone.
     - serious
     - Not built yet: bootstrapped trim switches or a law for each bit's units are the next work.
     - The crossings' band phase (``crossing_band`` in signoff/pending).
   * - 41
     - A wide V0 taken from the previous acquisition breaks the 300 mV rule when the antenna changes.
     - serious
     - The wide pair runs on a START of its own (MODE high), and the host sets its V0 from the narrow
       records of the same measurement (``acquisition.wide_v0_from_narrow``), so no earlier antenna
       enters it.
     - ``logic_bench`` (both modes, a narrow START then a wide one, MODE changed while BUSY);
       ``tests/test_wide_v0.py``; the wide excursion rows.
   * - 42
     - The fit reports plasma parameters that the band cannot resolve (a bare capacitor, a resonance
       at 50 kHz or 30 MHz).
     - serious
     - The fit reports each parameter's standard error against a floor of 0.05% of Yf and of the
       open admittance per bin, and flags "no resonance in the band" and "collision rate not
       resolved".
     - ``tests/test_plasma.py``: the bare capacitor and every out-of-band plasma show no resonance
       in the band; the bare capacitor and the 50 kHz plasma at Q of 50 show the collision rate not
       resolved. At a collision ratio of 0.17 the 50 kHz plasma's collision term is 1.6 deg at
       0.1 MHz, and a 30 MHz plasma's is 3.1 to 26 deg at 20 MHz, so the floor resolves them; those
       three cases stay in as listed misses.
   * - 43
     - An NMOS alone on ANT misses the select's on-resistance row at ss_cold.
     - serious
     - Not built yet: the select's ANT side is the next work.
     - The switches bench at every corner.
   * - 44
     - Three tones and a three-parameter Zf cannot reach 0.05% above 10 MHz at code 28.
     - minor
     - At tt and code 15 the tones put Yf within 0.11% and 0.006 deg at 2 to 5 MHz, and the
       collision rate's error came from the pulse's distortion, not Zf's form (finding 37). A tone
       near 20 MHz and each bit's units as j w Ct/(1 + j w tau) are left for the work on the trim
       switches.
     - The family's fit and band rows at 15 and 20 MHz; the crossings.
