Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. Figures are from the
named bench on the schematic. Those of the driver, subtractor, buffer and bias come from the
first-cut development runs of each block at one corner, in which an ideal 20 uA source stood in for
saimp_bias and kit devices for the neighbouring blocks, so they differ from the figures of the
finished channel.

Driver
------

Offset from a one-sided cascode
   The first driver had its common-gate device on the output side of the load only. The unequal
   Vds across the mirror gave 10 to 22 mV of systematic offset (``offset``). A matching cascode on
   the diode side removed it.

Cascodes in triode
   With every load PMOS an lvt device, the cascodes left saturation at tt and ff_hot. The mirror is
   now pfet_01v8 with lvt cascodes.

Negative phase margin with the pads open
   With the common-gate device carrying only the pair's current, its pole sat near the crossover
   and the pads-open loop crossed at 460 MHz with negative margin (``driver_loop``). A larger
   mirror ratio did not help, because it scaled the signal current as well. Separate current
   sources now add 140 uA to each cascode, which doubles its gm against the pair's.

Offset from the extra cascode current
   Adding that current on the output side alone gave 17 mV of offset. It is now added to both
   sides.

Tail out of saturation at ss_cold
   The tail shared the load's reference and had too little Vds at the low peak of VIN, and the DC
   gain fell to 56 dB. A separate tail reference, longer channels and less extra current give
   170 mV of tail Vds and 61 dB at ss_cold.

Antenna voltage differing between the passes at ss_cold
   The antenna voltage at 1 MHz differed by 0.113% between the passes at ss_cold (``channel``),
   against a 0.1% budget line, because the bias gives the driver only 0.66 of its typical
   reference there and the loop gain at 1 MHz fell to about 24. The tail now carries 160 uA
   instead of 120 uA, which raised the loop crossing at ss_cold from 24 MHz to 30 MHz and brought
   the difference to 0.079%.

Subtractor and buffer
---------------------

Output cascode in triode
   Plain long diodes put the folding nodes at 0.33 V, so the output cascode was in triode and the
   OTA gain at 1 MHz was 37.5 dB at tt and 24.5 dB at ff_hot (``subtractor_loop``). Each cascode
   gate now comes from a copy of the cascode standing on a res_high_po resistor.

Phase margin lost to a long mirror
   A top mirror of l = 1 um put about 0.5 pF on the mirror node and cut the phase margin to 51.5 deg
   at ff_hot. It is back at w = 16 um, l = 0.5 um.

Buffer pole at ff_hot
   A 150 um follower gave a 64 MHz pole at ff_hot, close to the 60 MHz floor. It is 250 um wide now
   (72 MHz).

Reference noise in the buffer
   The noise bench read 97 to 135 nV/rtHz at VIN, and the largest single part was the bias
   block's reference diode, copied eleven times into the buffer's current source and turned into
   voltage by the follower. An RC filter (200 kOhm of res_high_po and 10 pF to VDD) on the
   copies' gate brought it to 55 to 74 nV/rtHz. A first filter with a long PMOS in triode was cut
   off at ss_cold, where the reference node sits only 0.7 V above VSS, and the buffer lost its
   current (gain 0.09 in ``subtractor_loop``).

Subtractor inputs off their bias at the operating point
   The pseudo-resistors conduct far less than the simulator's junction gmin, so a DC solution put AP
   0.32 V below VREF. The chip has the same problem after power-up, which the second review found.
   The reset switches on ZERO fix it in the chip. The AC and noise benches hold ZERO with a 1 nA
   diode-connected replica, so that the switches sit at tens of MOhm.

Bias
----

Start-up locked at 93 nA at ss_cold
   The first start-up branch injected current from pgate into nbias, which needs about 1.8 V at
   ss_cold, so the multiplier settled at 93 nA (``startup``). The branch now pulls pgate to VSS.

Reference falling with supply
   The reference dropped 7% from 1.8 V to 1.62 V, because the outputs sat near triode. Wider
   output devices and an l = 2 um PMOS mirror fixed it, and the 100 us ramp at ff_hot now settles in
   0.35 us instead of 3.2 us.

Channel and controller
----------------------

Trim bits reversed through d_cosim
   ngspice's d_cosim maps the Verilog ports' vectors most significant bit first. With the trim
   vectors listed from bit 0, reset code 16 appeared on TRIM0. The deck now lists the vectors from
   bit 4, and the channel bench reads the buffered trim pins at FIRE and fails unless they show the
   stored code.

Co-simulation stopped after a separate operating point
   A deck that ran ``op`` before ``tran`` with d_cosim produced no digital activity in the
   transient, and every FIRE measure failed. The acquisition deck runs ``tran`` alone.

Trim codes at the edge of the range
   The first channel run stored code 29 at ff_hot and 5 at ss_cold, outside the range of 3 to 28
   that leaves room for drift. The fixed Cf grew by one unit (8.12 pF to 8.22 pF), and the stored
   codes are now 4 and 28.

Review of the first cut and the drawn core
------------------------------------------

These failures were met while the repairs of the first cut's review were made and while the driver
and bias were drawn. The linearity figures come from ``signoff sim signoff/saimp.toml linearity
--corner ff_hot`` (V0 of 50 mV against 10 mV, code 16, no trim), with the driver and bias
extracted and every other block as its schematic. Some of them come from copies of that run's
netlist with one change each, run through ``benches/channel.py --linearity`` by hand.

Subtractor cascodes in triode at ff_hot
   The fold nodes sat at the reference current times XRBN, 0.32 V at ff_hot, where the current is
   33 uA and the cascodes' Vdsat had grown to 0.22 V. XM6 was in triode with OUT at 0.5 V, the OTA's
   gain at 1 MHz was 30 dB, and the reading moved by 2.6% between the two pulse amplitudes. A
   resistor-free bias (a triode NMOS under the cascode replica) tracked no better, because the
   spread of the current, not the resistor, sets the fold voltage. The cascodes were widened from
   12 um to 48 um, the sinks from 96 um to 192 um and XRBN cut to 5.4 kOhm, and the mirror's lvt
   PMOS became standard Vt so that its lvt cascode stays out of triode at ff_hot.

Reset loop near its limit
   With ZERO closed the OTA runs at unity feedback, and the wider cascodes took its phase margin to
   41 deg at ff_hot (``subtractor_loop``). A 0.5 pF MIM at the OTA output brought it back to 54 deg.
   The capacitor does not affect the amplitude dependence (the same run without it read 0.40%
   against 0.39%).

Floating wells rectified the pulse at 125 C
   With the subtractor mended the reading still moved by 1.2% between amplitudes. VOUT was the
   first node whose spectrum at 1 MHz depended on the amplitude (-0.54%), while ANT did not. The
   select's PMOS had their n-wells on the midpoint between two series devices, so the well of an
   off gate floated, and at 125 C its p+ junctions rectified the pulse. With the select's wells on
   VDD the reading moved by 0.39%, and with the trim switches' wells on VDD too by 0.13%. Each
   switch is now one PMOS with its well on VDD, so no junction can be forward-biased at power-up
   either, and the well_forward row reads 18 mV at ss_cold instead of 321 mV.

Midpoint pull-ups leaked from VDD
   A first fix pulled the off gates' midpoints to VDD through small PMOS. The off lvt PMOS then
   had VDD on its source and leaked microamps into SP, SN and ANT at ff_hot, and the reading went
   wrong by 40%. Wells on VDD with the signal on both sides of the channel keep the off gate at
   zero Vds.

Pseudo-resistors and reset switches ruled out
   Copies with the pseudo-resistors replaced by 10 TOhm resistors, or with the reset switches
   removed, moved the amplitude dependence by less than 0.01%, so neither was changed.

Layout: drains split from their trunks
   In the first driver layout the met2 straps of XMNA and XMNX stopped short of their met3 trunks,
   and LVS found nets a and x split. ``connect()`` now extends every strap to its trunk.

Layout: implant and via spacing
   Separate implant shapes on each strip of a row left slivers that failed psdm.1, nsdm.1 and
   lvtn.2 in the kit's KLayout deck. Each row now has one implant and one lvtn shape. Two tail straps
   at overlapping heights each put via2 cuts on the tail trunk, which failed via2.1a and via2.2,
   and the trunk now places cuts once per height. In the bias, a pgate riser from the PMOS mirror and
   one from the NMOS row landed 0.255 um apart (via.2), and the mirror moved 0.5 um.

Layout: Magic's contact rule at tap-ring corners
   Side contacts of a tap ring were too close to its corner contacts for Magic's mcon.2, while
   KLayout's deck passed them. The side contacts now start 0.15 um further in.

Bench runs emptying each other's folders
   Two ``signoff sim`` runs of one bench at different corners share their run folder, and the
   second emptied the first's. Parallel runs now each take their own ``--out`` folder.

Amplitude dependence left at ss_cold (open, three attempts)
   After the fixes above the reading moves by -0.40% and 0.56 deg between the two amplitudes at
   ss_cold (``linearity``), against 0.13% and 0.30 deg at ff_hot. The spectra of OUT against the
   subtractor output differ by 1.0 to 1.6 deg between the amplitudes in both passes. A copy of the
   netlist with 1.5 times the buffer's current read -0.32% and 0.91 deg, so the buffer's current
   alone is not the cause.

   Two more attempts were made later on copies of the select, with ``signoff sim signoff/saimp.toml
   linearity switches --corner ss_cold`` (driver and bias extracted). With the two PMOS on ANT
   removed, the phase part vanished (-0.04 deg) while |Z| still moved by -0.46%, and the select's
   capacitance at ANT drifted by only 2 fF. The PMOS at ANT sits near its threshold at VCM of
   0.81 V, so its channel charge, and the capacitance that it puts on ANT, follow the pulse. With
   every gate's NMOS three times wider (96 um) and its PMOS two thirds as wide (40 um), the
   reading moved by -0.26% and 0.41 deg, the worst Ron was 454 Ohm and the drift -70 fF. That
   copy then ran at all three corners: the model's difference at ss_cold fell from 0.74% to 0.56%,
   but |Z| error at 20 MHz went from -3.8% to -5.3% at ss_cold and at 0.5 MHz from +2.2% to +3.1%
   there, so it was not adopted. The gain part of the dependence, about -0.3%, lies outside the
   select and is not isolated.

Model, controller and macro top
-------------------------------

These failures were met while the behavioural model, the controller's benches and flow, and the
macro top were built. The model figures come from ``signoff sim signoff/saimp.toml model`` at the
named corner, with the driver and bias extracted and every other block as its schematic.

Model: one step of 1.5 ns
   The first testbench's step loop advanced the model 1.5 ns at a time while the model took each
   step as 1 ns, so its records ran slow against the controller. The loop now gives exactly one
   rising edge of the step input every 1 ns.

Model: FIRE read 0.75 ns early
   The testbench recorded the controller's outputs just after the clock edge, so FIRE seemed to
   rise before the model step that saw it. The levels are now sampled at the model's step, and
   FIRE lands 0.25 ns from its designed time.

Model: subtractor gain missed by a one-pole fit
   A single pole left the subtractor's gain at 1 MHz 0.4% to 0.7% from the transistors, because
   the folded cascode has excess phase near 100 MHz. Two poles came out complex. One pole and a
   right-half-plane zero fit every path within 0.15%.

Model: large-signal difference at ss_cold
   The model agrees with the transistors' small-signal reads within 0.03% at every corner, but
   the pulse acquisition at ss_cold differs by +0.74%, against +0.25% at tt and -0.18% at ff_hot.
   The transistors' antenna voltage peaks 0.4 mV higher on its positive side than the model's.
   The same run with V0 of 10 mV reads +0.11%, so the rest is the amplitude dependence of
   stretch:amplitude_gain, which a linear model cannot follow. It meets the 1% limit and misses the
   0.3% goal, and stands in the pending list.

Model: names the tools read otherwise
   ngspice read ``wrdata name_sel$pass.txt`` as a variable named ``pass.txt``, and Verilator
   reserves ``table``. The decks now write ``{$pass}`` and the parameter array is ``fitted``.

Controller: reset never reached the flops in Verilator
   Verilator starts every flop at 0, so the reset synchroniser's output never fell and no other
   flop was reset. The bench now builds with ``--x-initial unique`` and runs with
   ``+verilator+rand+reset+1``, so every flop starts at 1 and the reset must clear it.

Controller: Icarus cannot read the model
   Icarus 13 stops at the model's ``'{default: ...}`` assignments and its string-keyed array. The
   routed netlist's run therefore checks every sequence without the model, and the |Z| check runs
   on the RTL in Verilator.

Controller: parameters of an inner instance
   ``iverilog -P`` sets a parameter of a top-level module only. The channel compiles the controller
   as its own top, so its shortened start-up wait works there, and each testbench sets it on the
   instance.

Flow: 72 hold buffers
   A hold uncertainty of 0.25 ns and a hold margin of 0.2 ns made the flow insert 72 delay cells.
   With 0.1 ns of each none are needed, and hold slack at the fast corner is 0.110 ns.

Macro top: 2.3 GB for one check
   The top's first ngspice check saved every node of the AFE and the routed controller. It now
   saves the checked nodes alone.

Sweep: every corner trimmed with the tt fit
   The first ``make sweep`` trimmed every corner with the parameters fitted at tt, 27 C and 1.8 V,
   and read +20.1% at ss_cold and -15.1% at ff_hot at 1 MHz, which is the capacitor corner that the
   trim exists to remove. A chip is trimmed on its own process and passives, so the sweep now fits
   each corner's process at 27 C and 1.8 V for the trim (``--at temp=27 --at vdd=1.8``) and reads
   with the corner's own fit.

Switches bench: select capacitance read off its bias
   The first read of the select's capacitance at ANT came after the trim loop had left the sweep
   source at +0.15 V, and ``option temp`` given before ``reset`` was lost, so the reference read ran
   at the corner's temperature. The source is now set back to 0 and the temperature given after
   ``reset``. The log's "Doing analysis at TEMP = 27" line shows the reference read.

Band below 1 MHz: calibration over the band tried in the model (open)
   The model reproduces much of the channel's band error with no baseline drift at all: after
   ``make sweep`` it reads -4.0% at 0.1 MHz at ss_cold and +4.7% at ff_hot, and -2.3% to -4.3%
   next to the antenna's resonance at 0.6 MHz. A calibration over the band was tried in the model
   alone (a script outside the project on the sweep's fits): two more pulse acquisitions at the
   stored code during the trim, with the pads open and with the 10 pF reference, give the open
   admittance and a gain for every bin. At tt, read where it was trimmed, every bin from 0.1 to
   20 MHz then falls within 0.02%. At the corners it does not: 0.1 MHz moves from -4.0% to +2.4% at
   ss_cold and from +4.7% to -4.4% at ff_hot, and 0.6 MHz reads -2.9% at ff_hot. The fitted Rf moves
   from 109.8 to 105.9 kOhm between the trim and ss_cold and from 88.1 to 93.5 kOhm at ff_hot, and
   at 0.1 MHz Rf carries most of Zf's admittance, so no calibration at 27 C follows it. The
   calibration would also add two acquisitions to every channel run. It was not adopted, and the
   band rows stay in the pending list.

Input-referred noise at 1 MHz (open, three attempts)
   The specification's stretch row asks for 20 nV/rtHz at VIN. The landed circuits read 53.4,
   49.6 and 59.6 nV/rtHz at tt, ss_cold and ff_hot (``noise``, driver and bias extracted). A
   breakdown of the tt estimate in pass A (the noise bench's deck with one summary point, on the
   schematics) puts 66% of the output noise power in the subtractor OTA's fold sinks XM3 and XM4
   (30.6 nV/rtHz each at VIN, thermal and flicker in about equal parts) and 13% in its input pair
   (13.4 each). Everything outside the OTA adds up to about 17 nV/rtHz: the driver's XMNX and XMNA
   (8.1 and 7.6), Rf (7.1), the subtractor's reset switches as the bench holds them (5.2 and 5.1),
   the buffer's reference resistor (5.0) and the bias's XMN1 (5.4). So 20 nV/rtHz leaves the OTA
   about 10, a fifth of its noise power today.

   The first attempt, in the review of the first cut, widened the fold sinks (55 to 74 became 50
   to 60 nV/rtHz) and landed. The second, outside the project on a copy, drew the sinks and their
   bias diodes at four times the area and the same W/L: 47.4, 44.2 and 52.1 nV/rtHz, but the
   subtractor's phase margin fell to 41 to 43 deg. The third doubled the tail current and the pair's
   width and widened the sinks to 312 um: 39.4, 36.3 and 44.3 nV/rtHz, with the phase margin at 44
   to 48 deg. Neither copy meets 50 deg, and the better one is still twice the row, so by this
   analysis the row needs a different subtractor OTA (fold sinks with degeneration, and the headroom
   for it), which is later work.

The band from 100 kHz to 20 MHz
-------------------------------

These failures were met while the two-band acquisition, Zf's calibration and the cut in CI's cost
were built. Unless named otherwise, the figures come from ``signoff sim signoff/saimp.toml channel
--corner C --samples 0`` with the driver and bias extracted and every other block as its schematic,
or from copies of those runs' folders with one change each.

Open admittance referred to Zf,nom
   The first two-band divide kept the open admittance as the trim stored it, through Zf,nom, and
   read -2.51% at 0.6 MHz at tt, next to the antenna's resonance, where the open admittance is a
   large part of 1/Z. It is now stored through the calibrated Zf: -0.13% there.

Phase drift taken for a delay of Zf
   A fit of Zf as (G + j w C) exp(j w D) to the tone reads left -4.7 deg at 20 MHz at tt (from
   -6.2 deg). AC runs of the node voltages showed the subtractor's inverting input lagging its
   non-inverting input by 0.55 to 0.86 ns in pass A. That lag acts on Vant alone and reads as an
   open conductance that grows with the square of frequency (about -25 uS at 10 MHz at tt). The
   open admittance now carries that term, and the worst phase at tt is -0.32 deg.

Subtractor's range below its rest at ff_hot
   ``benches/subtractor_range.sp`` (SP ramped against SN at VCM) shows the gain of the subtractor
   and buffer 1% below its rest value at 83 mV below OUT's rest at ff_hot and at 413 mV above it
   at ss_cold. A symmetric limit of 75 mV flagged the wide records of the 2 MHz and 10 MHz
   plasmas, which swing mostly upwards (to +135 and +195 mV at OUT at tt) and stay inside the
   measured range. The clip flag now holds each side to its own limit, -75 mV and +375 mV.

Acquisition time set by the clock's edges
   A co-simulated acquisition of 83 us took 156 s at tt, in 54,000 time steps, 30 to each clock
   cycle: ngspice restarts its step at each corner of the clock's PULSE source. A maximum step of
   10 or 20 ns changed nothing, and 2 ns edges in place of 0.5 ns saved 10%. The same analog
   circuit driven by the controller's designed sequence, played back on the kit buffers' inputs,
   took 57 s in 21,000 steps and read |Z| at 1 MHz within 0.0004% and 0.003 deg of the
   co-simulated run. The mismatch samples, the dense plasmas' acquisitions and the model bench's
   transistor side play the sequence back; the corner runs and the linearity bench keep the
   controller's RTL and clock, and ``tests/test_played_back.py`` holds the played-back sequence to
   the RTL's. Played back at 20 ns steps, the linearity bench read -0.48% and 0.71 deg at ss_cold
   against -0.40% and 0.56 deg co-simulated, because its figure is a small difference of two reads,
   so it stays co-simulated.

The 1 MHz bin taken from the wide band
   The FFT's 1 MHz bin comes out at 999999.9999999999 Hz, so the crossover's ``freq < 1 MHz`` sent
   it to the wide band, whose pulse carries less there. The model found it: with a collision rate
   of 0.02 the wide band read +3.29% at 1 MHz where the narrow band read -0.37%. The crossover now
   keeps half a bin of margin, and the divide's test checks that the 1 MHz bin comes from the
   narrow band.

Model: ZERO never driven
   The model's testbench declared ZERO but never drove it, so the model's subtractor was never
   reset, since the model was first written. It now follows the controller, or the held release of
   a tone read. The two-pass figures did not move (the model at tt read -0.18% and -28.03% at a
   collision rate of 0.02 before and after).

Band at 20 MHz at ss_cold (margin 0.27%)
   After the calibration the worst bin at ss_cold is -2.73% at 20 MHz. The tone reads see Zf at
   27 C, while the trim switches' on-resistance moves its delay from -0.16 to -0.27 ns at -40 C,
   and about 1% and 1 deg of the figure depend on the pulse's amplitude (the same acquisition with
   V0 of 10 mV read -1.64% and -1.09 deg at 20 MHz). A res_high_po of about 2.7 kOhm in series with
   the subtractor's SP input capacitor, tried on copies of the runs, brings the inputs' skew to
   0.00 to 0.07 ns and the worst bins to -0.50, -2.00 and -0.34%, but its effect on the loops,
   noise and switch benches was not run, so it is not adopted.

Dense plasmas at their resonance (open)
   With 2 MHz and 10 MHz plasmas (collision 0.17) the worst bin sits at the antenna's resonance:
   +2.1%, +5.8% and -1.4% with the 2 MHz plasma at tt, ss_cold and ff_hot, and +3.2% with 4.2 deg
   with the 10 MHz plasma at ss_cold. At a 2 MHz resonance the antenna's admittance is only about
   21 uS, so the 69 fF by which the open capacitance falls between 27 C and -40 C at ss_cold (AC
   runs of the front end) is a 4% error there. The calibration stores the open capacitance at 27 C
   and has no temperature term for it; its drift comes from the select's PMOS on ANT near threshold
   (the select_ant_drift row). These rows stay in the pending list.

Band phase at 20 MHz with ss, res and cap low, at -40 C (open, two attempts)
   At this crossing the trim keeps code 28, so 28 units sit behind their switches, and the worst
   phase error over the band is -4.59 deg at 20 MHz (``make crossings``). The units' switches are
   lvt devices with 0.81 V of gate drive at 1.62 V, whose on-resistance rises from 27 C to -40 C,
   and the calibration sees Zf's delay at 27 C only: calibrating a copy of the ss_cold run at
   -40 C moved its 20 MHz phase from -2.04 to -0.76 deg. The first attempt is the calibration
   itself. The second, on a copy of the project, doubled every trim switch (width and fingers): the
   crossing then read -3.14 deg and -3.08%, the stored code at ff_hot rose to 29, outside 3 to 28,
   and |Z| at 1 MHz read +1.01% there and +1.31% at the crossing, so it was not adopted. A delay
   that follows the die temperature, or switches whose on-resistance does not depend on it, is
   left for later work.

Every antenna: the family and the plasma fit
--------------------------------------------

These failures were met while the channel was run on the family of antennas
(``tests/cases/antennas.csv``) and the plasma fit was added. The runs are ``make antennas`` at the
named corner, with saimp_driver and saimp_bias extracted and every other block as its schematic;
the single-polarity runs were made on commit 2784331 and the others on the copies named.

Wide V0 from the previous acquisition
   The host set the wide V0 from the resonance of the previous acquisition, so a change of antenna
   between acquisitions could put VOUT about 400 mV from its bias and clip the wide records. The
   wide pair now runs on a START of its own, and the host takes its V0 from the same measurement's
   narrow records: the narrow record converts exactly to the wide pulse through a Gaussian, so the
   excursion of every node is predicted before the wide pulse is sent. The family's wide excursions
   stay within 250 mV at every corner (largest 247 mV) on commit 501902b.

Collision rate of sharp plasmas from the readout's distortion
   With the narrow pulse at 50 mV the fitted collision rate of the family's 3 MHz plasma at Q of 50
   read 23.7% low at tt, and 24.6% low with the 2 MHz plasma at Q of 33 at ss_cold. The error grew in
   proportion to the pulse (-11.4% at 25 mV, -6.3% at 10 mV) and changed sign with the pulse
   inverted (+19.1%), so it is even-order distortion. Open and reference reads by the 50 mV pulse
   showed an extra conductance of about 380 nS against the tone calibration, and -0.27 deg of Yf at
   1 MHz, while half the difference of the two polarities agreed with the tones within 28 nS and
   0.002 deg at 3 MHz. A tone's square falls at DC and at twice its frequency, where the calibration
   does not look, but a pulse's square lands in the band. Most of it comes from the output buffer,
   and a memoryless square law of the buffer explained none of it, so the records could not be
   corrected sample by sample. A calibration taken with one polarity of the pulse over-corrected the
   3 MHz plasma to +62%, because the distortion follows each load's own waveform. The fix is a second
   acquisition of each pair with the pulse inverted, divided as half the difference
   (``saimp/polarity.py``): the 3 MHz plasma then read +0.68% at tt (runs on copies of the tt run's
   folder), and the 0.2 MHz plasma at Q of 50, whose resonance is read by the wide pair, moved from
   +19.2% to -2.2% once the wide pair was opposed too. On commit 501902b every plasma of the family
   that resonates in the band is fitted within 0.49% and 4.2% at every corner.

Inverted records below the subtractor's range
   The inverted pulse sends OUT as far below its rest as the first pulse sends it above, beyond the
   -75 mV at which the subtractor's gain has fallen 1%. Bounding both polarities to that side was
   tried on four antennas at tt: the fitted parameters and the worst bins moved by at most 0.05% and
   0.05 deg except at the 30 MHz plasma (-1.38% against +1.64% at 20 MHz), while the wide V0 fell by
   up to four times (0.58 mV for the 30 MHz plasma, below the 1.01 mV at which the wide pulse still
   outweighs the narrow one). The opposed difference cancels the even part of that compression, so
   the one-sided bound was kept.

Narrow pulse overdriving dense plasmas and large capacitors
   A 30 MHz plasma draws so much current through the 50 mV narrow pulse that OUT rose 488 mV in pass
   A and VOUT 531 mV from its bias at tt, and the 30 MHz plasma read -16% at 20 MHz and its C0 20%
   low. With 20 pF, bare or in a 0.5 MHz plasma, pass A's OUT fell 102 mV below its rest, beyond the
   subtractor's range. The host now checks the narrow records and, where a node would pass 250 mV or
   OUT leave the range, repeats the narrow acquisition at the V0 that the records give (twice at
   most, because an overdriven record understates the gain). The 30 MHz plasma then read +1.64% over
   the band at tt on commit 501902b, but +26.9% at 20 MHz at ff_hot, which is not analysed further.

Per-bin |Z| at sharp resonances (kept as the method's limit)
   The per-bin divide reads the 3 MHz plasma at Q of 50 8% low at its resonance even with opposed
   pulses, and the 0.2 MHz plasma at Q of 50 58% low, because the board capacitor's loop with the
   antenna rings past the 20 us record. This is the record, not the circuit: the plasma fit predicts
   pass A from pass B as windowed and recovers those antennas, and the divide flags the bins whose
   truncation, predicted from the fitted antenna, exceeds 0.5%. The per-bin rows judge only antennas
   whose ring dies inside the record.

Opposed records refused at ss_cold
   The guard that refuses records which are not opposed required their sum to stay within 0.2 of
   their difference (rms over each window). At ss_cold the 2, 3 and 5 MHz plasmas of the family failed
   it with 0.29, 0.40 and 0.21 (``make antennas CORNER=ss_cold`` on commit 6296929): in pass A the
   sum is a slow, rectified response of about 3 mV in the first 4 us, which half the difference
   removes as it should. The guard now admits a sum of up to half the difference, so a pair of 50
   and -20 mV is no longer refused; that test case stands as a listed miss, and a pair of 50 and
   -10 mV is refused.

CI's time with every pulse read twice
   With both pulses of every played-back plasma read in both polarities and the wide pulse drawn at
   1 ns points, ``make test`` took 93.4 core-minutes (clean-clone CI run of commit b3b1922), close
   to the 100 allowed. Every PWL point is a breakpoint, so the wide pulse at 1 ns points made each
   wide acquisition three times as long as a narrow one. Points 5 ns apart read the wide band within
   0.004% and 0.011 deg of 1 ns points (a 2 MHz plasma at tt, runs on a copy of that run's tt folder),
   the corner runs now read the wide pulse in one polarity for their plasmas, whose resonances lie in
   the narrow band, and the wide acquisition of the specification's antenna is played back at the
   co-simulated run's step. Playing the linearity bench back as well was tried in that run, and it
   moved the amplitude row at ff_hot from +0.13% to +0.30%, so that bench stays co-simulated. The
   clean-clone CI run of commit 501902b took 75.4 core-minutes.
