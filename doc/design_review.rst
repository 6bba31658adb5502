Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and again later
from a second reading of the plan and the specification. Each finding below gives the case that
fails, its severity, the fix and the bench, figure or test that now shows it. The figures are from
``signoff run signoff/saimp.toml`` on the schematics, with the corners of the specification (tt,
ss_cold and ff_hot).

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
     - Each switch PMOS is two devices in series with their shared n-well on the midpoint.
     - ``powerup`` ramps the supply with every node uncharged and prints ``well_forward_mv`` (held
       below 300 mV, missed at ss_cold with 321 mV and listed) and ``well_current_na``, the largest
       source or drain junction current of any switch PMOS (1.4 pA at ss_cold, 3.2 nA at ff_hot,
       held below 100 nA).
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
