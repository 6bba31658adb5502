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
the specification, the clean-clone CI run of commit 501902b, except the family's rows, which come
from `make antennas` at each corner (`doc/antennas.rst`). saimp_driver and saimp_bias are
simulated from their extracted layouts (capacitance only), and every other block from its
schematic with estimated wire loads, so each row's source is "extracted core, schematic rest". The
channel figures come from the whole channel in ngspice with every analog block as transistors and
the controller's RTL acting through Icarus co-simulation in the narrow acquisition, except the
mismatch samples and the dense plasmas, which play its designed sequence back, as every wide
acquisition does (see Acquisition). The model rows set the
real-number model against those transistors, and the controller's rows come from its RTL, its
routed netlist and the flow.

Every figure below is with 2 pF of pad capacitance at ANT in addition to the chip's own (the
`CPAD` of every bench that holds the whole front end, and the model's `c_pad_f`), except those of
the switches bench and of the drawn core's blocks alone, which have no ANT pad. The |Z| error at
1 MHz holds within 3% at the tt, ss and ff process corners (and at the crossings of ss and ff with
the opposite passives, `doc/crossings.rst`). With slow NMOS and fast PMOS (sf) at -40 C and 1.62 V,
the 50 mV narrow pulse reads |Z| at 1 MHz outside 3%, and the loaded driver's UGF is below 50 MHz;
that case comes from a run outside the project's benches, and no run of the project covers a
skewed process corner.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| \|Z\| error at 1 MHz after trim | -0.08% | 0.13% | 0.21% | 1.5% at tt, 3% at tt, ss_cold and ff_hot |
| \|Z\| error at 1 MHz, mean and 3 sigma over 10 mismatch samples (tt, trimmed at 27 C), worst of -40 C and 125 C | -0.39% | | | 3% |
| Phase error of Z at 1 MHz after trim | -0.23 deg | 0.51 deg | 0.06 deg | 3 deg (project) |
| \|Z\| error at 10 MHz after trim | -0.14% | -0.27% | -0.29% | 3% (stretch) |
| Worst \|Z\| error over every bin from 0.1 to 20 MHz after trim, two-band acquisition | -0.65% (20 MHz) | -2.73% (20 MHz) | 0.31% | 3% (project) |
| Worst phase error of Z over every bin from 0.1 to 20 MHz | -0.38 deg | -2.04 deg | -0.51 deg | 3 deg (project) |
| \|Z\| error at 0.1, 0.6 and 20 MHz | -0.09, -0.12, -0.65% | -0.15, -1.46, -2.73% | -0.10, -0.14, -0.17% | 3% (project) |
| Plasma frequency and collision rate fitted to the specification's antenna (one polarity) | -0.02%, +0.50% | +0.26%, +0.76% | +0.03%, +0.78% | 0.5%, 5% (stretch) |
| Plasma frequency and collision rate fitted to the family's 3 MHz plasma at Q of 50 (opposed narrow pulses) | -0.04%, +0.64% | +0.22%, -0.59% | +0.01%, +0.09% | 0.5%, 5% (project) |
| Largest excursion in the wide passes, V0 from the narrow records: the antenna, the 2 MHz and 10 MHz plasmas, the 3 MHz plasma at Q of 50 | 121, 194, 226, 241 mV | 124, 205, 224, 236 mV | 121, 187, 205, 247 mV | at most 300 mV (project) |
| Worst \|Z\| error over the band with 2 MHz and 10 MHz plasmas (collision 0.17) | -0.63%, -1.08% | 2.67%, 4.73% | -0.94%, -1.51% | 3% (stretch, missed at ss_cold) |
| Family of antennas, worst per-bin \|Z\| and phase of the antennas judged bin by bin | +1.64%, -1.59 deg | +3.76%, -2.70 deg (3 misses) | +26.9%, -3.12 deg (the 30 MHz plasma) | 3%, 3 deg (project) |
| Family of antennas, worst fitted plasma frequency and collision rate of the plasmas resonating in the band | -0.09%, -2.1% | +0.49%, -4.2% | +0.11%, -2.1% | 0.5%, 5% (project) |
| Family of antennas, largest wide excursion | 246 mV | 244 mV | 247 mV | 300 mV (project) |
| \|Z\| at 1 MHz, V0 of 50 mV against 10 mV (code 16, no trim) | -0.11% | -0.40% | +0.13% | 0.2% (project) |
| \|Z\| error at 1 MHz before trim (reset code, no open subtraction) | -30.7% | -21.9% | -38.2% | reported |
| Driver open-loop UGF, loaded, lowest case | 100.1 MHz | 68.9 MHz | 137.6 MHz | at least 50 MHz |
| Driver loop phase margin, lowest case | 73.1 deg | 73.5 deg | 69.5 deg | at least 50 deg |
| Subtractor loop phase margin, worse of recording and reset | 55.6 deg | 58.6 deg | 54.3 deg | at least 50 deg |
| Bias start-up after 1.62 V, 1 us and 100 us ramps | 0 us | 0 us | 0 us | at most 5 us |
| Supply power | 3.31 mW | 1.88 mW | 6.15 mW | at most 7 mW at tt |
| Largest excursion from bias during the narrow pulse | 114 mV | 113 mV | 116 mV | at most 300 mV |
| Driver output offset, mean - 3 sigma and mean + 3 sigma over 10 samples | -3.5 mV, 5.2 mV | | | reported |
| Input-referred noise at 1 MHz (estimate from .noise), worse of pass A and pass B | 53 nV/rtHz | 50 nV/rtHz | 60 nV/rtHz | 20 nV/rtHz (stretch, missed) |
| Stored trim code | 15 | 4 | 28 | 3 to 28 |
| Drawn area, driver and bias | 6287 um2, 1184 um2 | | | reported |
| Model \|Z\| at 1 MHz against the transistors (code 16, each with its own open read) | 0.26% | 0.71% | -0.12% | 1% (goal 0.3%) |
| Model tone read with the antenna against the transistors' AC, no open subtraction | -0.006% | -0.022% | -0.002% | 0.3% (project) |
| Model open admittance against the transistors' | -0.002% | -0.26% | 0.009% | 1% (project) |
| Model's trim span, half of codes 0 to 31 against their middle | 16.3% | 16.6% | 16.0% | 15% to 17% (project) |
| Controller bench failures, RTL and routed netlist | 0 | | | 0 |
| Controller outputs unknown after reset, RTL and routed netlist | 0 | | | 0 |
| Routed controller: DRC and antenna violations | 0 | | | 0 |
| Routed controller: setup and hold slack, slow corner (ss, 1.60 V) | 36.27 ns, 0.583 ns | | | at least 0 |
| Routed controller: setup and hold slack, fast corner (ff, 1.95 V) | 38.70 ns, 0.110 ns | | | at least 0 |

Supply power at ss_cold and ff_hot is read from the power bench's logs of the same run, which runs
at every corner for the supply-current row, while the specification's power row judges tt alone.
The band figures come from the two-band acquisition through Zf's calibration with the die
temperature given exactly, so |Z| holds within 3% and its phase within 3 deg over every bin from
100 kHz to 20 MHz at the three corners for the specification's antenna. The same run before the
two-band acquisition (the clean-clone CI run of commit 00b6ad7) read 1.57%, -11.8% and 4.42% and
-6.2, -8.7 and -4.9 deg at 20 MHz. The wide pair now runs on a START of its own with its V0 set from
the narrow records, so the wide excursions of the dense plasmas sit near the 250 mV that the host
aims at, and the plasmas of the corner runs read their narrow pulse with both polarities. The
10 MHz plasma still misses at ss_cold, and the crossings and `signoff/pending` give the other open
cases with their causes.

The family of antennas (`doc/antennas.rst`, `make antennas` at each corner on commit 501902b) holds
every per-bin row at tt, every one at ff_hot but the 30 MHz plasma's at 20 MHz, and every fit row
at every corner. At ss_cold three
antennas judged bin by bin miss 3% (at most +3.76%), because the open capacitance at ANT
falls 69 to 100 fF from 27 C to -40 C, and at ff_hot the 30 MHz plasma misses at 20 MHz; both stand
in `signoff/pending`. Before this work the held-out antennas of the design review read up to
+4.48% and 6.44 deg over the band at ss_cold, their collision rates 17.7%, 40.5% and 2.8% off at
tt, ss_cold and ff_hot, and their wide excursions up to 438 mV. `make sim CORNER=tt C0=3.3p
PLASMA_HZ=0`, a bare 3.3 pF capacitor, read |Z| at 1 MHz within -0.03% and every bin within +1.02%
and 0.83 deg (commit 46d03ea). `make sim CORNER=tt C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05`, an
antenna with Q of 20, reads +0.35% at 1 MHz but -3.07% and -3.44 deg at its resonance bin by bin,
because its ring outlasts the record, while the same run's fit reads its plasma frequency -0.08%
and its collision rate -1.58% off (commit 501902b); make sim exits with the two band rows missed,
and the case stands in the pending list. Both runs are kept under build/sim/ by make sim.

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

The run ends `SIGNOFF PASS`, and so does `signoff run signoff/saimp_core.toml`. The model figures
compare the model with the transistors at each corner, and the controller's come from its one run
in Verilator, Icarus and OpenROAD, apart from the analog corners. Four planted faults are each
caught: the subtractor OTA without its output capacitor (subtractor phase margin 45.8 deg at ff_hot), the trim's bit 4 with 8 units (the model's trim span 12.5% at ff_hot), the sequencer started by START's level (6,649 failed checks) and the driver's pair drawn without its deep n-well (LVS). The stretch and project rows that are missed, and why, stand in
`signoff/pending`.

### CI's time

`bash .ci/run` on a clean clone of commit 501902b, with an empty HOME and the machine's PATH less
the user's own folders, was green. `make test` took 848 s of wall time on 8 cores and 75.4
core-minutes of CPU time (user and system, from bash's `times` around it). The clean-clone run of
commit b3b1922 before it, in which the wide pulse was drawn at 1 ns points, every dense plasma read
both pulses with both polarities and the linearity bench was played back, took 898 s and 93.4
core-minutes, and the clean-clone run of commit 46d03ea, before this acquisition, 922 s and 90.2. The clean-clone
run of commit dccf5b7, which changed only documents, the report scripts and the pending list, was
green in 896 s and 80.8 core-minutes (its figures were not compared with those above). The
clean-clone run of commit e148ed1 (the fit's errors taken from the fit itself, the report code
shared; `git clone -q . ../ci-clone` and `HOME=$(mktemp -d) CI=true bash .ci/run` beside ../shared)
was green in 808 s and 70.4 core-minutes, and its values.csv equals that of 501902b within 3 parts
in a million.
The clean-clone run of commit 87d9145, which changed only the README, the datasheet and its
generator, was green on a new machine of the same kind in 1400 s and 122.7 core-minutes, over the
100 core-minutes that `make test` is kept within; every bench took about 1.6 times its CPU time of
the 501902b run (the channel 77.4 core-minutes against 46.2), and one mismatch sample's acquisition
deck, run again alone afterwards, took 50 s against 34 s inside that run; no circuit or bench
changed, so the time moved with the machine's speed. Its |Z| error at 1 MHz, band worst, noise
and trim code equal the table above as rounded there.
The CPU time moves with how busy the machine is (81.6 to 98.9 core-minutes over three runs of the
same circuits earlier). The table gives each bench's share, written by `python3 doc/ci_time.py
build/signoff --total 75.4` from that run's folders. The `channel` and `model` benches record their
own CPU time with their simulators'; every other run is one thread and its wall time stands for its
CPU time, which slightly overstates it while eight benches share the machine. Of the channel's 46.2
core-minutes, the three corner runs with the two-band acquisitions, the calibration, the dense
plasmas and the family's sharp plasma take 28.3, and the 20 mismatch samples 17.9.

| Bench | Runs | Core-minutes |
|---|---|---|
| saimp: channel | 23 | 46.2 |
| saimp: linearity | 3 | 15.8 |
| saimp: model | 3 | 4.3 |
| saimp: startup | 9 | 2.2 |
| saimp: powerup | 3 | 1.0 |
| saimp: faults | 3 | 0.8 |
| saimp: logic_bench | 1 | 0.6 |
| saimp: fault logic_level_start | 1 | 0.5 |
| saimp: offset | 13 | 0.3 |
| saimp: driver_loop | 3 | 0.3 |
| saimp: switches | 13 | 0.3 |
| saimp: model_fit | 3 | 0.3 |
| saimp: fault trim_bit4_half | 3 | 0.2 |
| saimp: fault subtractor_no_output_cap | 3 | 0.2 |
| saimp: subtractor_loop | 3 | 0.2 |
| saimp: power | 3 | 0.1 |
| saimp: logic_flow | 1 | 0.1 |
| saimp: noise | 3 | 0.1 |
| saimp_core: drc | 1 | 0.1 |
| saimp_core: driver_alone | 3 | 0.1 |
| saimp_core: faults | 1 | 0.0 |
| saimp: cells | 2 | 0.0 |
| saimp_core: cells | 2 | 0.0 |
| saimp: faults/subtractor_no_output_cap/run/cells | 2 | 0.0 |
| saimp: faults/trim_bit4_half/run/cells | 2 | 0.0 |
| saimp_core: faults/layout_no_deep_nwell/run/cells | 2 | 0.0 |
| saimp_core: bias_alone | 3 | 0.0 |
| saimp: logic_reset | 1 | 0.0 |
| the rest: flow, layout, unit tests, DRC, LVS and extraction, signoff itself | | 1.6 |
| make test | | 75.4 |

## Running it

On a fresh machine of this project's kind, two commands do all the set-up and the work:

```
make sim CORNER=tt      # trim, then one acquisition at tt: prints |Z| and its error over the band
make test               # unit tests, the drawn core, then signoff run on every configuration in signoff/
```

`make trim CORNER=tt` runs the production trim alone. `CORNER` is one of `tt`, `ss_cold` and
`ff_hot`. `make sim` runs the two-band acquisition with Zf's calibration and the plasma fit, and
the same with 2 MHz and 10 MHz plasmas of the antenna's C0 and the family's 3 MHz plasma at Q of 50
beside it. It takes another antenna as `C0`, `PLASMA_HZ`
and `COLLISION` (for example `make sim CORNER=tt C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05`, or
`make sim CORNER=tt C0=3.3p PLASMA_HZ=0` for a bare capacitor), judges |Z| against that antenna's
model, and keeps its run in build/sim/ under a name of the corner and antenna, with the figures in
`record.json` beside the decks. The wide pulse's V0 is set from the narrow records as a host sets
it (see Acquisition).

`bash .ci/run` is what CI runs: it installs the Python packages into the virtual environment
build/venv (the Makefile does the same for `make sim`, with apt's python3-venv where it is
missing), puts the folder of ngspice ahead of any older Icarus or Verilator on PATH, runs
`make test` and prints the open items.

These targets run outside CI and write their records into `doc/`:

| Target | Does | Record |
|---|---|---|
| `make layout` | Writes build/layout/saimp_driver.gds and saimp_bias.gds from `layout/` | |
| `make drc`, `make lvs`, `make pex` | The drawn core's checks through `signoff/saimp_core.toml` | |
| `make layout-plots` | The two layout pictures | doc/saimp_driver_layout.png, doc/saimp_bias_layout.png |
| `make flow` | The controller through the kit's OpenROAD flow into build/flow, and its netlist as SPICE for the top (CI runs it too) | |
| `make logic` | The controller's self-checking bench, reset test and timing by hand | |
| `make top` | The macro top (`top/saimp.spice`) through reset and idle in ngspice at tt, about 9 min | |
| `make model-fit CORNER=X` | The model's block AC runs and fit at one corner, into build/model/X.params | |
| `make model-check CORNER=X` | The model bench: fit, model and transistor acquisitions at code 16, and their \|Z\| compared | |
| `make corners` | Every bench at tt, ss_cold and ff_hot | doc/corners.rst |
| `make mc` | The channel over 30 mismatch samples at tt, read at -40 C and 125 C, and the offset bench | doc/mismatch.rst |
| `make crossings` | Each block's shortest bench and the channel at the crossings of process, supply, temperature and passives | doc/crossings.rst |
| `make antennas CORNER=X` | The family of antennas (`tests/cases/antennas.csv`) at one corner from one trim and calibration, each measured as the host does and fitted, about 10 min with `ANTENNA_JOBS=6` | doc/antennas.rst |
| `make sweep` | The model over the band at each corner, against temperature, supply and the antenna, and the family at tt | doc/sweep.rst |
| `make datasheet` | The datasheet from the last `signoff run signoff/saimp.toml` and the sweep | doc/datasheet.rst |

The tools are those of the machine: ngspice 45 with d_cosim and Icarus Verilog 13 (the controller
is co-simulated), Verilator 5 (the model and the controller's bench), Yosys and the stock
OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with numpy, matplotlib and
pytest (`requirements.txt`), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff judges every bench against the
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
| MODE | input | CMOS | Pulse of the acquisition, taken at START's rising edge: low for the narrow pulse, high for the wide one |
| TRIM_IN[4:0], TRIM_LOAD | input | CMOS | Trim code, loaded on a rising edge of its strobe |
| FIRE, PASS, BUSY | output | CMOS | Pulse trigger, current pass (SEL), acquisition running |
| WIDE | output | CMOS | Pulse to send at this acquisition's FIREs: low for the narrow pulse, high for the wide one |

Release RST_N only once the supply and VCM are valid. BUSY then stays high for 15 ms (300,000
clocks), while the 100 nF board capacitor charges to VCM through Rf, and START and TRIM_LOAD are
ignored until it falls. The driver is railed until the capacitor has charged (10.5 ms at ss_cold in
the `powerup` bench), so an earlier acquisition would give a meaningless result. The channel and
model benches shorten this wait to 2 clocks, as their supply and capacitor start settled.

## Acquisition

Reset leaves PASS (SEL) at 1, the trim code at 16 and BUSY high for the start-up wait. A rising edge of START while idle runs two
passes of 41 us. Each pass sets SEL (0 for pass A, 1 for pass B), waits 20 us, asserts FIRE for
one clock, records 20 us and holds SEL for 1 us more, so every pass follows a SEL edge and its full
wait, and no edge falls inside a record. ZERO closes the subtractor's reset switches in reset,
while idle and for the first 2 us of each wait. A START or TRIM_LOAD while BUSY is ignored, and
so is a START held high: only its rising edge starts an acquisition.

MODE selects the pulse of an acquisition and is taken at START's rising edge. With MODE low, WIDE
stays low and the pulse generator sends the narrow pulse at both FIREs. With MODE high the two
passes keep the same timing, and WIDE rises with the SEL edge that begins pass A and falls with
BUSY, so the generator sends the wide pulse at both FIREs. In either mode FIRE rises 400 and 1220
cycles after SEL first falls, and BUSY falls 1640 cycles after it. MODE passes a two-flop
synchroniser like START and must be valid at the clock edge that first sees START high. A change
of MODE while BUSY waits for the next START.

START, TRIM_LOAD and RST_N pass two-flop synchronisers. SEL falls two clock edges after the
first edge that sees START high, and FIRE rises 400 cycles later. The trim register takes TRIM_IN
two clock edges after the first edge that sees TRIM_LOAD high, so TRIM_IN must be stable from TRIM_LOAD's
rising edge until four cycles after it. START and TRIM_LOAD must each stay high, and then low,
for at least two clock periods (100 ns), because a shorter pulse can fall between two clock edges
and be lost. RST_N clears the controller at once, and the controller leaves reset on the second
clock edge after RST_N rises.

| ADC window | Value |
|---|---|
| Start | FIRE's rising edge |
| Length | 20 us, 2,000 samples at 100 MS/s |
| Baseline | a straight line fitted to the 8 us before FIRE |
| Tolerance of the start | +-20 ns (moves \|Z\| at 1 MHz by at most 0.017% in the `channel` bench at the three corners) |

For each pass the baseline is removed from the record, and the two records are divided in frequency
(`saimp/measure.py`). Every |Z| figure of this project comes from transient runs in which the
devices are noiseless. Device noise makes the 1 MHz bin of one acquisition far less accurate than
those figures, because the narrow pulse carries little energy there, so one acquisition does not
hold |Z| at 1 MHz within 1.5%. Average the records of many acquisitions before the divide; the
random error falls as the square root of their number. The channel bench takes the antenna's C0,
plasma frequency and collision rate as options (`benches/channel.py --help`) or from `make sim`,
with the specification's antenna as the default, and judges |Z| against the antenna model of those
values. A plasma frequency of 0 is a bare C0.

### The band from 100 kHz to 20 MHz

The narrow pulse carries 2% of its peak at 100 kHz, too little against the baseline's drift, so
the band is read by two acquisitions, a narrow one (MODE low) and then a wide one (MODE high),
whose pulse is a Gaussian derivative of tau 200 ns, centred 1 us after FIRE and starting at FIRE.
The divide (`measure.divide_two_band`) takes every bin below 1 MHz from the wide passes and every
bin from 1 MHz up from the narrow ones. Below 1 MHz the wide pulse carries more energy than the
narrow 50 mV pulse for any wide V0 above 1.01 mV. Raise START for the wide acquisition only after
BUSY has fallen, because a START that rises while BUSY is high is ignored.

The wide pulse's V0 is the host's setting, and you take it from the narrow records of the same
measurement (`acquisition.wide_v0_from_narrow`). Below the antenna's resonance Vout - Vant grows
as Rf/R, and R falls with the plasma's density and with its collision rate, so a V0 that suited
the previous antenna can put VOUT about 400 mV from its bias when the antenna changes (channel runs
of a 2 MHz plasma after a bare capacitor, driver and bias extracted, the rest schematic). Both pulses are
Gaussian derivatives, so the wide pass's record is the narrow one through a Gaussian of sigma
sqrt(tau_w^2 - tau_n^2), scaled by (tau_w/tau_n)^2 and delayed by the centres' difference. That
conversion is causal within its delay, so the 20 us narrow records predict the wide ones exactly
but for their last microsecond. OUT is about 0.9 (Vout - Vant) in pass A and 0.9 (Vant - VCM) in
pass B (subtractor 0.99 and buffer 0.93 in the model's fit at tt, `model/params_tt.txt`), so the predicted records give VOUT, ANT and the subtractor's output as well. The host
sets V0 to the largest value, at most 50 mV, for which no node is predicted past 250 mV from its
bias and OUT stays within 80% of the subtractor's linear range on either side.

The divide flags a wide record whose OUT, less its baseline, leaves the subtractor's measured
range of -75 mV to +375 mV from its rest (`benches/subtractor_range.sp`: the gain of the
subtractor and buffer falls 1% at 83 mV below rest at ff_hot and at 413 mV above it at ss_cold).
It then says which record left the range and takes every bin from the narrow band, whose error
below 1 MHz is then that of the narrow pulse. The channel bench prints the flag as `wide_clipped`.

Zf itself is known at the read's temperature. At the kept code the trim adds one read of the open
pads and one of the reference with tones of 0.2 and 10 MHz at 25 mV together, and with the trim's
1 MHz reads it fits Zf as (G + j w C) exp(j w D), where G is Rf's conductance and D a delay
between the passes, and the open admittance as Go + j w Co + w^2 S C through that same Zf, where S
is the skew between the subtractor's two inputs in pass A (`saimp/zf.py`). The divide then takes
G at the die temperature that the host gives it, with res_high_po's coefficients from the kit
(tc1 0.514e-3, tc2 1.22e-6 at 30 C), so Z = 1/(Yf(f, T)/H - Yopen) with H the ratio of pass B
to pass A. With the die temperature given 5 C low or high, the worst error over the band moves by less than 0.001% at tt and ss_cold, and at ff_hot reads -0.35% and +0.32% against +0.30%.
The 1 MHz row of the specification stays on the standard divide through Zf,nom and the stored
code, so it reads alike in the corner and mismatch runs.

### The plasma fit

A probe's product is the plasma's density and collision rate. `plasma.fit` fits the antenna's C0,
1/L (held at or above 0) and collision rate to the two-band records by predicting the pass A
record from the pass B record through the calibrated Zf, the open admittance, the 100 nF board
capacitor and the candidate antenna, cut to the same 20 us window. Pass B is close to the pulse
itself, and A follows from B through a causal transfer, so the prediction is exact inside the
window and the record's length does not bias the fit. The fit weighs each bin from 0.1 to 20 MHz
by its own magnitude, takes the narrow pair from 1 MHz up and the wide pair below, and reports each
parameter's standard error against a floor of 0.05% of Yf and of the open admittance in every bin.
It flags "no resonance in the band" where the plasma frequency's error exceeds 0.5% or the
resonance lies outside 0.1 to 20 MHz, and "collision rate not resolved" where the collision
rate's error exceeds 5%.

The bin-by-bin divide is still given, and `plasma.truncated_bins` flags the bins whose truncation,
predicted from the fitted antenna, exceeds 0.5%. The board capacitor in series with the antenna's L
and R forms a slow loop damped at half the collision rate, so with a sharp resonance the ring
outlasts the record and the divided |Z| at the resonance is wrong by tens of percent, even for a
perfect channel. Read such an antenna from the fit.

The readout's even-order distortion moves the fitted collision rate of a sharp resonance by tens of
percent at a 50 mV pulse (-23.6% for the family's 3 MHz plasma at Q of 50 at tt, and +0.78% with
opposed pulses, in `make antennas` on commits 2784331 and 501902b, driver and bias extracted, the
rest schematic), so for the plasma fit the host reads each pair twice, the second time with
the pulse inverted (the generator's polarity, with the controller unchanged), and `polarity.opposed`
takes half the difference of the two. A measurement is then four STARTs:

| START | MODE | Pulse | Set by the host before it |
|---|---|---|---|
| 1 | low | narrow, +V0 | V0 of 50 mV |
| 2 | low | narrow, -V0 | V0 lowered from the first records where they overdrive the channel (`acquisition.narrow_v0_from_narrow`) |
| 3 | high | wide, +V0 | V0 from the opposed narrow records (`acquisition.wide_v0_from_narrow`) |
| 4 | high | wide, -V0 | |

A very dense plasma or a large capacitor draws so much current that the 50 mV narrow pulse itself
drives VOUT or OUT out of range (531 mV from bias with a 30 MHz plasma at tt in `make antennas` on
commit 2784331, before the repeat was added, driver and bias extracted, the rest schematic), so where the first
narrow records predict a node past 250 mV or OUT outside the subtractor's range, the host repeats
the narrow acquisition at the lower V0 that they give, at most twice. The channel bench's
`two_band_acquisition` runs this sequence.

### Production trim

Production trim reads a 1 MHz tone of 50 mV with the pads open and with a 10 pF board reference,
at 27 C and 1.8 V. Each read starts with ZERO high, as the controller leaves it, and releases it
after 2 us. It works in admittance, takes one secant step from the reset code with the
measured slope, reads the nearest code and its neighbour across zero unless the nearest code's
residual is plainly the smaller, keeps the better and reads the open pads again at that code
(`saimp/trim.py`). The reads settle for 4 us (12 us with an antenna) and fit four periods at
10 ns steps; doc/trim_reads.rst gives the runs that show these move |Z| at 1 MHz by at most
0.0007%.

The corner runs of the `channel` bench co-simulate the controller's RTL with its clock, and run
the two-band acquisition, Zf's calibration and the untrimmed read. The `linearity` bench
co-simulates it too, because its figure is a difference of a few tenths of a percent that a
played-back run at 20 ns steps moved by up to 0.08% and 0.15 deg. The mismatch samples, the dense
plasmas beside each corner run and the transistor side of the `model` bench play the controller's
designed sequence back on the kit buffers' inputs instead, because the clock's edges set ngspice's
time step and make a co-simulated acquisition take about eight times as long as a played-back one
at 20 ns steps. The played-back sequence equals the RTL's within 1 ns at every edge
(`tests/test_played_back.py`), and at tt a played-back acquisition at the co-simulated run's 5 ns
steps, which the `model` bench keeps, read |Z| at 1 MHz within 0.0004% and 0.003 deg of the
co-simulated run. The mismatch samples keep the standard two passes and skip the untrimmed read,
which no row asks of them.

The trim reads and the acquisition are separate ngspice runs of the same header and netlist,
which differ only in ideal sources and the co-simulated controller, so they draw the same
mismatch sample. This was checked once on mismatch sample 3 at tt: with both decks at 27 C, the
driver input device's threshold read 0.48354890929 V in a trim read and in the acquisition, and
0.48256 V under the seed of sample 4.

## Model

`model/saimp_afe_model.sv` is saimp_afe as real-number SystemVerilog, run in Verilator with the
controller's RTL around it (`model/saimp_model_tb.sv`). It holds the driver's fitted gain, two
poles and zero in each pass, the feedback network Rf and Cf (code) with the readout's
capacitance across it in pass A, the capacitance at ANT, the board capacitor and the antenna, the
subtractor's gain, pole and zero from each input in each pass, and the buffer's gain and pole. It
steps in exactly 1 ns by the trapezoidal rule, so the same divide serves the model and the
transistors.

Its parameters come from AC runs of the blocks at the corner, each loaded by its next stage, which
`benches/model.py --fit-only` makes and fits (`saimp/fit.py`). The model bench then runs the
model's open read and acquisition at code 16 and the transistors' alike, and compares |Z| at
1 MHz after each side's own open subtraction. `model/params_tt.txt` is the tt fit, written by
`make model-fit CORNER=tt` and kept for the controller's bench.

The model's two-band acquisition (`saimp.model.two_band_acquisition`, used by `make sweep`) is two
runs as the host makes them: a narrow acquisition with MODE low, the wide V0 from its records, and
a wide acquisition with MODE high. The model is linear, so it carries none of the readout's
even-order distortion, and its records are read with one polarity.

## Controller

`rtl/saimp_ctrl.sv` goes through the kit's stock OpenROAD flow for sky130hd at 20 MHz by
`flow/run.sh`, with the slow and fast Liberty corners repaired together and a 5% derate in the
SDC. START, TRIM_LOAD, RST_N and TRIM_IN are false paths in the SDC, because each passes a
synchroniser or is held around its strobe. The logic_flow bench reads the routed database, counts
routing DRC and antenna violations, and times it with the SDC at ss (-40 C and 100 C, 1.60 V) and
ff (-40 C and 100 C, 1.95 V).

The self-checking bench (`tb/saimp_ctrl_tb.sv`) checks every output after every clock edge against
the designed sequence: reset values, the start-up wait, two passes with FIRE, SEL and ZERO at their
cycles, both values of MODE with WIDE, a narrow START followed by a wide one, MODE changed while
BUSY, strobes ignored while BUSY, strobes at several phases of the clock, START held high, a
reset in the middle of a pass, and a whole measurement through the model that must return the
antenna's |Z| within 3%. It runs on the RTL in Verilator and, without the model, on the routed
netlist in Icarus with the kit's cell models. The reset test (`tb/saimp_ctrl_reset_tb.sv`) starts
every input unknown and fails on any unknown output after reset.

The macro top, `top/saimp.spice`, places saimp_afe beside the routed controller as the kit's cells
(`top/ctrl_spice.py` writes it after `make flow`). `make top` runs it through reset and idle at
tt. Drawing the whole macro is later work.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while the blocks were built, with cause and fix.
- `doc/datasheet.rst`: the macro's datasheet, written by `make datasheet`.
- `doc/sweep.rst`: the model's sweeps over the band, temperature, supply and antenna.
- `doc/antennas.rst`: the family of antennas at the three corners, with the band, the flagged bins,
  the plasma fit and the wide excursion of each.
- `doc/trim_reads.rst`: the trim's tone reads, and the runs that show how far they were shortened.
- `doc/corners.rst`, `doc/mismatch.rst`, `doc/crossings.rst`: the records of `make corners`, `make mc`
  and `make crossings`.
- `signoff/pending`: every row and part that is not met or not built yet.
