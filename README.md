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

Every figure below comes from one run of `signoff run signoff/saimp.toml` on the schematics (no
block is drawn yet), with estimated wire loads, at the three corners of the specification. The
channel figures come from the whole channel in ngspice with every analog block as transistors and
the controller's RTL acting through Icarus co-simulation.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| \|Z\| error at 1 MHz after trim | -0.06% | -0.12% | 1.21% | 1.5% at tt, 3% at every corner |
| \|Z\| error at 1 MHz, mean and 3 sigma over 10 mismatch samples (tt, trimmed at 27 C), worst of -40 C and 125 C | 0.68% | | | 3% |
| \|Z\| error at 10 MHz after trim | 0.17% | -0.34% | 0.70% | 3% (stretch) |
| \|Z\| error at 1 MHz before trim (reset code, no open subtraction) | -31.8% | -23.6% | -37.5% | reported |
| Driver open-loop UGF, loaded, lowest case | 104.5 MHz | 71.8 MHz | 145.4 MHz | at least 50 MHz |
| Driver loop phase margin, lowest case | 73.3 deg | 73.6 deg | 70.1 deg | at least 50 deg |
| Subtractor loop phase margin | 64.9 deg | 70.0 deg | 61.7 deg | at least 50 deg |
| Bias start-up after 1.62 V, 1 us and 100 us ramps | 0 us | 0 us | 0 us | at most 5 us |
| Supply power | 3.33 mW | 1.91 mW | 6.15 mW | at most 7 mW at tt |
| Largest excursion from bias during the pulse | 115 mV | 114 mV | 116 mV | at most 300 mV |
| Driver output offset, mean - 3 sigma and mean + 3 sigma over 10 samples | -2.7 mV, 5.1 mV | | | reported |
| Input-referred noise at 1 MHz (estimate from .noise) | 58 nV/rtHz | 55 nV/rtHz | 74 nV/rtHz | 20 nV/rtHz (stretch, missed) |
| Stored trim code | 15 | 4 | 28 | 3 to 28 |

Supply power at ss_cold and ff_hot is read from the power bench's logs of the same run, which runs
at every corner for the supply-current row, while the specification's power row judges tt alone.

![Channel at tt](doc/channel_tt.png)

The plot above comes from `make sim CORNER=tt` on the schematics, drawn by `make plots`
(`doc/plot_channel.py`). It shows both records at OUT after their baselines are removed, and |Z| of
the antenna (the board capacitor taken out) before the open admittance is subtracted, so the 3 pF
of pad and inputs at ANT pull the channel's curve below the model above the resonance.

The run ends `SIGNOFF OPEN`: the model bench, the controller's self-checking bench, reset test and
flow, and the drawn driver and bias are not built yet, and each stands in `signoff/pending` with
its reason. The whole `signoff run signoff/saimp.toml` took 5 min 52 s of wall time on 8 cores
(44 core-minutes), most of it in the 23 channel runs of about 2 minutes each.

## Running it

On a fresh machine of this project's kind, two commands do all the set-up and the work:

```
make sim CORNER=tt      # trim, then one acquisition at tt: prints |Z| and its error at 1 MHz and 10 MHz
make test               # unit tests, then signoff run on every configuration in signoff/
```

`make trim CORNER=tt` runs the production trim alone. `CORNER` is one of `tt`, `ss_cold` and
`ff_hot`. `bash .ci/run` is what CI runs: it installs the Python packages, runs `make test` and
prints the open items.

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
| CLK, RST_N, START | input | CMOS | 20 MHz clock, reset, acquisition start |
| TRIM_IN[4:0], TRIM_LOAD | input | CMOS | Trim code and its load strobe |
| FIRE, PASS, BUSY | output | CMOS | Pulse trigger, current pass (SEL), acquisition running |

You must allow at least 15 ms from the supply and VCM being valid to the first START. The 100 nF
board capacitor charges to VCM through Rf, and the driver is railed until it has (10.5 ms at
ss_cold in the `powerup` bench). The controller cannot tell, so an earlier acquisition ends
normally with a meaningless result.

## Acquisition

Reset leaves PASS (SEL) at 1 and the trim code at 16. A START while idle runs two passes of 40 us.
Each pass sets SEL (0 for pass A, 1 for pass B), waits 20 us, asserts FIRE for one clock and
records 20 us, so every pass follows a SEL edge and its full wait. ZERO closes the subtractor's
reset switches in reset, while idle and for the first 2 us of each wait. A START or TRIM_LOAD
while BUSY is ignored.

The ADC samples OUT at 100 MS/s. For each pass a straight line is fitted to the last 8 us before
FIRE and removed from the 20 us record after it, and the two records are divided in frequency
(`saimp/measure.py`). The channel bench takes the antenna's C0, plasma frequency and collision rate
as options (`benches/channel.py --help`), with the specification's antenna as the default, and
judges |Z| against the antenna model of those values.

Production trim reads a 1 MHz tone of 50 mV with the pads open and with a 10 pF board reference,
at 27 C and 1.8 V. It works in admittance, takes one secant step from the reset code with the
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
- `signoff/pending`: every row and part that is not met or not built yet.
