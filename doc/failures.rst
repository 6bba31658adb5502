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
