# saimp

saimp is the analog front end of a pulse-based plasma impedance probe, built as a SKY130 hard macro
for a small-satellite instrument ASIC. It measures a dipole antenna's impedance from 100 kHz to
20 MHz. A Gaussian-derivative pulse drives the antenna through a non-inverting driver whose feedback
impedance Zf carries the antenna current, and a capacitive subtractor reads either Vout - Vant or
Vant - VCM. Two pulses give the two spectra, and Z = Zf Vant/(Vout - Vant) follows from their
ratio, less the open admittance stored at production trim. After trim at 27 C and 1.8 V, the |Z|
error at 1 MHz must stay within 3% over 1.62 to 1.98 V and -40 to 125 C.

```
            +------- saimp_feedback: Cf 8.22 pF + code x 103.2 fF || Rf 100 kOhm -------+
            |                                                                            |
 50 Ohm     |                                                                            |
 pulse -- VIN --|+ saimp_driver >-- VOUT --+                                            ANT -- 100 nF -- antenna
          +-----|-                          |                                             |     (board)
          |                                 +--> saimp_select: pass A  SP = VOUT, SN = ANT
          +----------- ANT ---------------->                   pass B  SP = ANT,  SN = VCM
                                                     |
                                saimp_subtractor (saimp_fcota in saimp_diffnet, on VREF = 0.5 V)
                                                     |
                                saimp_buffer (pfet_01v8_lvt follower) -- OUT -- ADC, 5 pF

 saimp_bias: 20 uA references to the driver, subtractor and buffer
 saimp_ctrl: trim register and two-pass sequencer (SEL, TRIM[4:0], FIRE, ZERO)
```

## Results

Every figure below comes from one run of `signoff run signoff/saimp.toml` at the three corners of
the specification, made on the committed circuits of 2026-12-25. saimp_driver and saimp_bias are
simulated from their extracted layouts (capacitance only), and every other block from its
schematic with estimated wire loads, so each row's source is "extracted core, schematic rest". The
channel figures come from the whole channel in ngspice with every analog block as transistors and
the controller's RTL acting through Icarus co-simulation.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| \|Z\| error at 1 MHz after trim | -0.08% | 0.13% | 0.21% | 1.5% at tt, 3% at every corner |
| \|Z\| error at 1 MHz, mean and 3 sigma over 10 mismatch samples (tt, trimmed at 27 C), worst of -40 C and 125 C | -0.40% | | | 3% |
| Phase error of Z at 1 MHz after trim | -0.23 deg | 0.51 deg | 0.06 deg | 3 deg (project) |
| \|Z\| error at 10 MHz after trim | -0.14% | -0.27% | -0.29% | 3% (stretch) |
| Worst \|Z\| error over 0.1 to 20 MHz after trim | 1.57% | -11.8% | 4.42% | 3% (project, missed) |
| \|Z\| at 1 MHz, V0 of 50 mV against 10 mV (code 16, no trim) | -0.11% | -0.40% | 0.13% | 0.2% (project) |
| \|Z\| error at 1 MHz before trim (reset code, no open subtraction) | -30.7% | -21.9% | -38.2% | reported |
| Driver open-loop UGF, loaded, lowest case | 100.1 MHz | 68.9 MHz | 137.6 MHz | at least 50 MHz |
| Driver loop phase margin, lowest case | 73.1 deg | 73.5 deg | 69.5 deg | at least 50 deg |
| Subtractor loop phase margin, worse of recording and reset | 55.6 deg | 58.6 deg | 54.3 deg | at least 50 deg |
| Bias start-up after 1.62 V, 1 us and 100 us ramps | 0 us | 0 us | 0 us | at most 5 us |
| Supply power | 3.31 mW | 1.88 mW | 6.15 mW | at most 7 mW at tt |
| Largest excursion from bias during the pulse | 114 mV | 113 mV | 116 mV | at most 300 mV |
| Driver output offset, mean - 3 sigma and mean + 3 sigma over 10 samples | -3.5 mV, 5.2 mV | | | reported |
| Input-referred noise at 1 MHz (estimate from .noise) | 53 nV/rtHz | 50 nV/rtHz | 60 nV/rtHz | 20 nV/rtHz (stretch, missed) |
| Stored trim code | 15 | 4 | 28 | 3 to 28 |
| Drawn area, driver and bias | 6287 um2, 1184 um2 | | | reported |

Supply power at ss_cold and ff_hot is read from the power bench's logs of the same run, which runs
at every corner for the supply-current row, while the specification's power row judges tt alone.
The |Z| error holds within 3% from 1 MHz to 15 MHz at every corner. Below 1 MHz and at 20 MHz it
does not yet, and `signoff/pending` gives each miss with its cause.

The drawn core passes `signoff run signoff/saimp_core.toml`, which ends SIGNOFF PASS: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match in netgen, capacitance
extraction, and the rows of each block alone (the driver's open-loop UGF into 6 pF is 96.5, 88.7
and 95.4 MHz at tt, ss_cold and ff_hot, and the bias's reference 20.4, 13.8 and 32.6 uA). Its
planted fault, the input pair drawn without its deep n-well, fails LVS.

| saimp_driver, 75.6 x 83.1 um | saimp_bias, 52.1 x 22.7 um |
|---|---|
| ![Driver layout](doc/saimp_driver_layout.png) | ![Bias layout](doc/saimp_bias_layout.png) |

The driver's input pair is common-centroid in two ABBA rows with dummies, inside an isolated p-well
in deep n-well that carries the tail as its body. Its mirrors and cascode pairs are interdigitated,
and Cc sits beside the output stage. The bias's XMN1 sits at the centroid of the four XMN2 units,
with the start-up devices apart. `make layout-plots` draws both pictures (`doc/plot_layout.py`).

![Channel at tt](doc/channel_tt.png)

The plot above comes from `make sim CORNER=tt` with the driver and bias extracted and the other
blocks as schematics, drawn by `make plots`
(`doc/plot_channel.py`). It shows both records at OUT after their baselines are removed, and |Z| of
the antenna (the board capacitor taken out) before the open admittance is subtracted, so the 3 pF
of pad and inputs at ANT pull the channel's curve below the model above the resonance.

The run ends `SIGNOFF OPEN`: the model bench, the controller's self-checking bench, reset test and
flow, and the macro top are not built yet, and each stands in `signoff/pending` with its reason.
`bash .ci/run` on a clean clone with an empty HOME was green and took 25 min of wall time on 8
otherwise idle cores. Most of it is the 23 channel runs of a few minutes each. The figures above
are those of that run.

## Running it

On a fresh machine of this project's kind, two commands do all the set-up and the work:

```
make sim CORNER=tt      # trim, then one acquisition at tt: prints |Z| and its error over the band
make test               # unit tests, the drawn core, then signoff run on every configuration in signoff/
```

`make trim CORNER=tt` runs the production trim alone. `CORNER` is one of `tt`, `ss_cold` and
`ff_hot`. `make sim` takes another antenna as `C0`, `PLASMA_HZ` and `COLLISION` (for example
`make sim CORNER=tt C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05`, or `PLASMA_HZ=0` for a bare capacitor),
and judges |Z| against that antenna's model. `bash .ci/run` is what CI runs: it installs the
Python packages, runs `make test` and prints the open items.

These targets run outside CI and write their records into `doc/`:

| Target | Does | Record |
|---|---|---|
| `make layout` | Writes build/layout/saimp_driver.gds and saimp_bias.gds from `layout/` | |
| `make drc`, `make lvs`, `make pex` | The drawn core's checks through `signoff/saimp_core.toml` | |
| `make layout-plots` | The two layout pictures | doc/saimp_driver_layout.png, doc/saimp_bias_layout.png |
| `make corners` | Every bench at tt, ss_cold and ff_hot | doc/corners.rst |
| `make mc` | The channel over 30 mismatch samples at tt, read at -40 C and 125 C, and the offset bench | doc/mismatch.rst |
| `make crossings` | Each block's shortest bench and the channel at the crossings of process, supply, temperature and passives | doc/crossings.rst |

The tools are those of the machine: ngspice 45 with d_cosim and Icarus Verilog 13 (the controller
is co-simulated), Python 3 with numpy and pytest (`requirements.txt`), the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff judges every bench against the
specification's limits. Its last line decides: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | One supply for analog and logic |
| VIN | input | VCM +- 0.05 V | Stimulus, from 50 Ohm |
| VCM | input | VDD/2 | Mid-supply level |
| VREF | input | 0.5 V | Subtractor output centre |
| ANT | inout | VCM | To the antenna through the 100 nF board capacitor |
| OUT | output | about 0.6 to 1.1 V | To the ADC, 5 pF |
| CLK, RST_N, START | input | CMOS | 20 MHz clock, reset, acquisition start on a rising edge |
| TRIM_IN[4:0], TRIM_LOAD | input | CMOS | Trim code, loaded on a rising edge of its strobe |
| FIRE, PASS, BUSY | output | CMOS | Pulse trigger, current pass (SEL), acquisition running |

You must allow at least 15 ms from the supply and VCM being valid to the first START. The 100 nF
board capacitor charges to VCM through Rf, and the driver is railed until it has (10.5 ms at
ss_cold in the `powerup` bench). The controller cannot tell, so an earlier acquisition ends
normally with a meaningless result.

## Acquisition

Reset leaves PASS (SEL) at 1 and the trim code at 16. A rising edge of START while idle runs two
passes of 41 us. Each pass sets SEL (0 for pass A, 1 for pass B), waits 20 us, asserts FIRE for
one clock, records 20 us and holds SEL for 1 us more, so every pass follows a SEL edge and its full
wait, and no edge falls inside a record. ZERO closes the subtractor's reset switches in reset,
while idle and for the first 2 us of each wait. A START or TRIM_LOAD while BUSY is ignored, and
so is a START held high: only its rising edge starts an acquisition.

START, TRIM_LOAD and RST_N pass two-flop synchronisers. SEL falls two clock edges after the
first edge that sees START high, and FIRE rises 400 cycles later. The trim register takes TRIM_IN
two clock edges after the first edge that sees TRIM_LOAD high, so TRIM_IN must be stable from TRIM_LOAD's
rising edge until four cycles after it. RST_N clears the controller at once, and the controller
leaves reset on the second clock edge after RST_N rises.

| ADC window | Value |
|---|---|
| Start | FIRE's rising edge |
| Length | 20 us, 2,000 samples at 100 MS/s |
| Baseline | a straight line fitted to the 8 us before FIRE |
| Tolerance of the start | +-20 ns (moves \|Z\| at 1 MHz by at most 0.017% in the `channel` bench at the three corners) |

For each pass the baseline is removed from the record, and the two records are divided in
frequency (`saimp/measure.py`). The channel bench takes the antenna's C0, plasma frequency and
collision rate as options (`benches/channel.py --help`) or from `make sim`, with the
specification's antenna as the default, and judges |Z| against the antenna model of those values.
A plasma frequency of 0 is a bare C0.

Production trim reads a 1 MHz tone of 50 mV with the pads open and with a 10 pF board reference,
at 27 C and 1.8 V. Each read starts with ZERO high, as the controller leaves it, and releases it
after 2 us. It works in admittance, takes one secant step from the reset code with the
measured slope, keeps the better of the two codes either side of zero and reads the open pads
again at that code (`saimp/trim.py`).

The trim reads and the acquisition are separate ngspice runs of the same header and netlist,
which differ only in ideal sources and the co-simulated controller, so they draw the same
mismatch sample. This was checked once on mismatch sample 3 at tt: with both decks at 27 C, the
driver input device's threshold read 0.48354890929 V in a trim read and in the acquisition, and
0.48256 V under the seed of sample 4.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while the blocks were built, with cause and fix.
- `doc/corners.rst`, `doc/mismatch.rst`, `doc/crossings.rst`: the records of `make corners`, `make mc`
  and `make crossings`.
- `signoff/pending`: every row and part that is not met or not built yet.
