# KHASP

KHASP is one channel of the charge-sensitive front end of a 128-channel silicon-strip
readout chip in SKY130 at 1.8 V. A folded-cascode preamplifier integrates the strip
charge on a MIM feedback capacitor, an active CR-RC shaper turns the step into a pulse
that peaks about 20 ns after the charge arrives, and a pfet source follower drives the
pipeline's sampling switch and 1 pF cell. A bias block makes every current from one
20 uA reference and sets the shaper's feedback with a 4-bit trim, and a test-charge
injector puts a known charge of either polarity on the input.

Both feedback resistors are gate-controlled MOS devices (Mfp in the preamplifier, Mfs in
the shaper). Each takes its gate voltage from a replica biased at the operating point of
its amplifier, so the resistance follows process and temperature, and the gate of Mfs
is bootstrapped by half the output swing to keep the shaper linear.

```
                 CAL_H CAL_L TP
                    |    |   |
                 +--v----v---v--+
                 |    inject    |  one MIM unit, two transmission gates
                 +-------+------+
                         |
 strip, 10 pF -----------+-- IN --> preamp --> Cc --> SUM --> shaper --> buffer --> OUT --> switch, 1 pF
                                    Cf || Mfp                 Cf2 || Mfs   pfet SF
                                       ^                          ^           ^
                                       | IPRE IFP                 | ISHA IFS  | IBUF
 IREF, TRIM3..0 ---------------> bias: cascoded mirrors, trim, VREF_SH = 0.34 VDD
```

## Results

Every row of the specification, with the worst figure over the corners that ran. The
figures come from `signoff run signoff/khasp.toml` on the transistor schematic (the five
blocks with estimated wire loads), each bench at tt, ss_cold, ss_hot, ff_cold and ff_hot
unless the row names fewer corners; the mismatch rows come from the 20-sample
fixed-seed run at tt. Nothing is drawn or extracted yet, so no figure is from a layout.
The verdict of that run is SIGNOFF OPEN: every binding row is met except
model_agreement, which waits for the model.

| Row | Limit | Worst figure (run) | Status |
|---|---|---|---|
| first_pulse | 48 to 72 mV at 24,000 e, tt | 58.9 mV (schematic, tt) | met |
| main_function | 48 to 72 mV, either polarity | 54.7 mV at ff_hot, 63.5 mV at ss_cold (schematic, five corners) | met |
| peaking_time | 15 to 25 ns | 15.2 ns at ff_cold, 24.3 ns at ss_hot (schematic, five corners) | met |
| spill_over | at most 40% | 19.1% at ss_hot (schematic, five corners) | met |
| enc | at most 1,800 e rms (.noise estimate) | 1,235 e at ff_hot (schematic, five corners) | met |
| enc_typical (stretch) | at most 1,200 e rms at tt | 1,066 e (schematic, tt) | met |
| gain | 2.0 to 3.0 mV per 1,000 e | 2.22 at ss_hot, 2.73 at ff_cold (schematic, five corners) | met |
| linearity | at most 2% of full scale | 1.87% at ss_cold (schematic, five corners) | met |
| preamp_phase_margin | at least 55 degrees at 0 and 30 pF | 66.1 degrees at ss_hot, 0 pF (schematic, five corners) | met |
| shaper_phase_margin | at least 55 degrees at 0 and 30 pF | 75.7 degrees at ff_hot, 0 pF (schematic, five corners) | met |
| startup | at most 100 us | 55.8 us at ff_hot (schematic, five corners) | met |
| power | at most 2.8 mW at tt | 1.93 mW (schematic, tt) | met |
| model_agreement | model within 3% of the transistors | no model yet | pending |
| gain_mismatch | 2.0 to 3.0 mV per 1,000 e in every sample | 2.39 to 2.51 (schematic, tt, 20 samples) | met |
| baseline_spread (stretch) | sigma at most 10 mV | 8.7 mV (schematic, tt, 20 samples) | met |

The project adds five rows of its own from the design reviews: the Mfs gate within
2 mV of its replica, at least 0.15 V between VDD and each replica gate, and the
preamplifier output and the Mfs gate each settled within 100 us of the supply ramp (the
gate is the slower, 76.2 us at ss_hot). All five are met at the five corners.

Several margins are thin and are the next work on the corners: the peaking time at
ff_cold, linearity at ss_cold and the gain at ff_cold. What is not built yet (the model
and its bench, the drawn preamplifier and shaper, the layout and model faults, the trim
sweep and the datasheet) stands in
[signoff/pending](signoff/pending). The design review is kept in
[doc/design_review.rst](doc/design_review.rst) and the failures met on the way in
[doc/design_notes.rst](doc/design_notes.rst).

## Running it

On a fresh machine of this kind, from the repository's root:

```
make pulse    # 24,000 e strip pulse at tt on the schematic, prints its figures
make test     # pytest, then signoff run on every configuration in signoff/
```

Both install the Python packages they need first (`requirements.txt`). `.ci/run` calls
`make test` and prints the pending list.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 (sky130A under `$PDK_ROOT`) | device models, through the combined model library |
| Python 3.11 with numpy and pytest | measurement code (`khasp/measure.py`), post scripts (`khasp/post.py`) and their tests |
| GNU make | the two commands above |
| signoff | the project's sign-off: runs the benches at every corner and judges each row |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file, and `khasp_channel.spice`, which joins them |
| benches/ | ngspice decks of the channel, their fixture, and block benches |
| khasp/ | measurement code and the benches' post scripts |
| signoff/ | `khasp.toml`, the copy of the locked limits, and the pending list |
| tests/ | pytest, cases/, faults/ |
| doc/ | design review and design notes |
