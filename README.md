# KHASP

KHASP is one channel of the charge-sensitive front end of a 128-channel silicon-strip
readout chip in SKY130 at 1.8 V. A folded-cascode preamplifier integrates the strip
charge on a MIM feedback capacitor, an active CR-RC shaper turns the step into a pulse
that peaks about 20 ns after the charge arrives, and a pfet source follower drives the
pipeline's write switch and 1 pF cell. A bias block makes every current from one
20 uA reference and sets the shaper's feedback with a 4-bit trim, and a test-charge
injector puts a known charge of either polarity on the input.

Both feedback resistors are gate-controlled MOS devices (Mfp in the preamplifier, Mfs in
the shaper). Each takes its gate voltage from a replica biased at the operating point of
its amplifier, so the resistance follows process and temperature, and the gate of Mfs
is bootstrapped by half the output swing to keep the shaper linear.

The input device has a supply of its own, VDDI. The source of the pfet input is the
reference of IN while the strip is referenced to the detector, so any disturbance
between VDDI and the strip's return is input charge (1 mV across 10 pF is about
62,000 e). The chip gives VDDI its own pads. VDDI must stay within the specified supply
range and within 0.1 V of VDD, and either supply may come up first.

```
                 CAL_H CAL_L TP
                    |    |   |
                 +--v----v---v--+
                 |    inject    |  one MIM unit, two transmission gates
                 +-------+------+
                         |
 strip, 10 pF -----------+-- IN --> preamp --> Cc || (Cb + Mpz) --> SUM --> shaper --> buffer --> OUT --> write switch, 1 pF
                                    Cf || Mfp         pzc                   Cf2 || Mfs   pfet SF
                                    VDDI ^             ^                        ^           ^
                                       | IPRE IFP      | IPZ                    | ISHA IFS  | IBUF
 IREF, TRIM3..0 ---------------> bias: cascoded mirrors, trim, VREF_SH = 0.34 VDD (filter to VDDI)
```

A third MOS resistor of the same kind, Mpz in the pole-zero cell, cancels the
preamplifier's decay ahead of the shaper, so a hit leaves no tail of the other sign. It
is in series with a blocking capacitor Cb, so no DC current reaches the shaper's summing
node, and its gate comes from a replica at the Mfp replica's current density.

## Results

Every row of the specification has its verdict below, from `signoff run
signoff/khasp.toml` on the extracted core: the preamplifier and the shaper extracted
from their layouts by signoff (capacitance only), and the pole-zero cell, the buffer,
the bias block and the injector as transistor schematics with estimated wire loads. Each bench runs at tt,
ss_cold, ss_hot, ff_cold and ff_hot unless the row names fewer corners, and the mismatch
rows come from the 20-sample fixed-seed run at tt. The
[datasheet](doc/datasheet.rst) gives the figure of every row at each corner and the
run's verdict.

| Row | Limit | Status |
|---|---|---|
| first_pulse | 48 to 72 mV at 24,000 e, tt | met |
| main_function | 48 to 72 mV, either polarity | met |
| peaking_time | 15 to 25 ns | met |
| spill_over | at most 40% | met |
| enc | at most 1,800 e rms (.noise estimate) | met |
| enc_typical (stretch) | at most 1,200 e rms at tt | met |
| gain | 2.0 to 3.0 mV per 1,000 e | met |
| linearity | at most 2% of full scale | met |
| preamp_phase_margin | at least 55 degrees at 0 and 30 pF | met |
| shaper_phase_margin | at least 55 degrees at 0 and 30 pF | met |
| startup | at most 100 us | met |
| power | at most 2.8 mW at tt | met |
| model_agreement | model within 3% of the transistors | met |
| gain_mismatch | 2.0 to 3.0 mV per 1,000 e in every sample | met |
| baseline_spread (stretch) | sigma at most 10 mV | met |

The project adds rows of its own from the design reviews, judged in the same run.

| Row | Limit | Status |
|---|---|---|
| mfs_gate_offset | Mfs gate within 2 mV of its replica | met |
| replica_headroom_fp | VDDI less the Mfp replica gate at least 0.15 V | met |
| replica_headroom_fs | VDD less the Mfs replica gate at least 0.15 V | met |
| preamp_settle | preamplifier output settled within 100 us | met |
| mfs_gate_settle | Mfs gate settled within 100 us | met |
| write_error | 40 MHz write within 2% of the held switch, worst of four clock phases | met |
| peaking_margin | peaking time within 15.75 to 24.25 ns | missed, pending |
| supply_rejection | 10 mV VDD step at most 2,400 e | met |
| supply_rejection_vss | 10 mV VSS step at most 2,400 e | missed, pending |
| tail_pct | tail of the other sign after a 96,000 e hit at most 1% of its peak | met |

Each start-up figure is the latest of three power-up orders (together, and each supply
10 us ahead of the other). The write bench also prints the change that the switch's own
opening makes, which no row holds, and the tail bench prints the baseline 200 and 500 ns
after a 96,000 e hit and the peak of a 24,000 e hit 200 ns behind it.

Two project rows are missed and stand in [signoff/pending](signoff/pending), each with
three attempts in the design notes. The VSS step reads 3,097 to 3,513 e over the corners:
VREF_SH is 0.34 VDD from a divider between VDD and VSS, so its DC moves by 0.66 of the
step, and the pipeline cell, the shaper and the buffer return to VSS too. The peaking
time is met at every corner, but its margin at ff_cold and ss_hot is short of the
0.75 ns wanted.
The pending list also names what is not built yet: the binary path, the baseline under a
steady rate of hits (which needs a DC-coupled pole-zero network), and the column layout.
The design review is kept in [doc/design_review.rst](doc/design_review.rst) and the
failures met on the way in [doc/design_notes.rst](doc/design_notes.rst).

## Model

`khasp/model.py` is a model of the channel in the equations of a charge-sensitive
amplifier and a CR-RC shaper: the preamplifier's charge gain and rise with Mfp's
large-signal current, the shaper's Cc/Cf2, tau_d and closed-loop pole pair, the
follower, a static nonlinearity, and the noise densities at both amplifiers' inputs.
The command bench `model` (`khasp/fit.py`, decks in `benches/model/`) simulates the
blocks at each corner, with the preamplifier and the shaper extracted, fits the
parameters, runs the model for 24,000 e at 10 pF and the whole channel for the same
pulse, and prints the model's error for the model_agreement row. The model gives the
three records that are too long for CI, ENC against detector capacitance, linearity
over the full range and pile-up under random hits at 40 MHz, as `make records`. Their
CSVs and plots are in `doc/records/`, and the datasheet states their results.

`signoff/khasp.toml` plants two circuit slips that its rows must catch: a second Cinj
unit, which main_function catches, and the gate of the TRIM3 switch on TRIM2, which
halves IFS at the nominal code, moves the model's tau_d and peak, and fails the
peaking-time row. The design notes give the model's figures with and without it.

## Drawn core

The preamplifier and the shaper, each with its mirrors, are drawn by one Magic Tcl
script each in `layout/`, from the kit's device generators. The input device is one
interdigitated row of 100 fingers with a dummy at each end in its own guard ring, the
current mirrors and the shaper's input pair and load are common-centroid, each block's
MIM units form one array with dummies all round, and Mfp, Mfs and their replicas sit in
isolated p-wells over deep n-wells (Mfp's on VDDI). In the preamplifier the capacitor
dummies sit on VDDI and a VDDI plate lies under the FB bus, so IN and FB run over VDDI
rather than VSS. The pole-zero cell, the buffer, the bias block and the injector are
not drawn yet. Each drawn block has a configuration of kind analog
(`signoff/khasp_preamp.toml`, `signoff/khasp_shaper.toml`) that holds DRC, LVS,
extraction and the phase margin of its own loop, on the channel's loop bench with that
block drawn and the others as schematics.

| Block | Area | Extracted wiring | Verdict |
|---|---|---|---|
| khasp_preamp | 30,840 um2 | 1,968 fF | SIGNOFF PASS |
| khasp_shaper | 5,199 um2 | 527 fF | SIGNOFF PASS |

The areas, wiring and verdicts come from `signoff run signoff/khasp_preamp.toml` and
`signoff run signoff/khasp_shaper.toml`, and the datasheet gives the phase margin of
each block's loop. Both layouts pass the kit's KLayout deck and Magic's full rules with
no error (antenna and density rules are not run), and both match their schematics in
LVS. The preamplifier's configuration also plants a layout slip, one Cf unit whose
bottom plate is not joined to OUT, which LVS catches. Metal, diffusion and poly of each
layout, from `make pictures`:

![preamplifier layout](doc/khasp_preamp.png)

![shaper layout](doc/khasp_shaper.png)

## Running it

On a fresh machine of this kind, from the repository's root:

```
make pulse      # 24,000 e strip pulse at tt on the extracted core, prints its figures
make layout     # draws both blocks into build/gds
make test       # pytest, the layouts, then signoff run on every configuration in signoff/
make pictures   # the layout pictures in doc/
make crossed    # records outside CI: crossed corners,
make vddi       #   VDDI 0.1 V above and below VDD,
make trim       #   trim codes 0, 8 and 15,
make records    #   and the model's ENC, linearity and pile-up records into doc/records
make datasheet  # the datasheet's plots and results table, from the last `make signoff`
```

`make test` installs the Python packages it needs first (`requirements.txt`), and
`.ci/run` calls it and prints the pending list. The records' figures are kept in the
design notes and the datasheet.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 (sky130A under `$PDK_ROOT`) | device models, through the combined model library, and the Magic device generators |
| Magic | draws the layouts from the scripts in `layout/` |
| KLayout | the layout pictures (`layout/picture.py`) |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurement code (`khasp/measure.py`), post scripts (`khasp/post.py`), the model and its fit (`khasp/model.py`, `khasp/fit.py`), the records and datasheet plots, and their tests |
| GNU make | the targets above |
| signoff | the project's sign-off: DRC, LVS and extraction of the drawn blocks, and every row at every corner |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file, and `khasp_channel.spice`, which joins them |
| layout/ | the Magic scripts of the drawn blocks, and the picture script |
| benches/ | ngspice decks of the channel, their fixture, block benches, and the model's decks in `model/` |
| corners/ | the crossed corners, a configuration outside CI |
| khasp/ | measurement code, the benches' post scripts, the model, its fit and records, and the datasheet script |
| signoff/ | the three configurations, the copies of the locked limits, and the pending list |
| tests/ | pytest, cases/, faults/ |
| doc/ | datasheet with its plots, the model's records, design review, design notes and the layout pictures |
