KHASP datasheet
===============

KHASP is one channel of the charge-sensitive front end of a 128-channel silicon-strip
readout chip in SKY130 at 1.8 V. It turns the charge of a 10 pF strip into a CR-RC pulse
that peaks about 20 ns after half the charge has arrived, and stays linear over plus or
minus 96,000 e in either polarity. OUT drives the write switch and 1 pF cell of the
chip's analog pipeline. There is no logic.

The channel has six blocks:

- The preamplifier is a folded-cascode charge-sensitive amplifier with an interdigitated
  pfet_01v8 input device under a pfet_01v8_lvt cascode, four MIM units of feedback capacitance (Cf) and a
  gate-controlled MOS feedback resistor (Mfp).
- The pole-zero cell puts a MOS resistor (Mpz) in series with a blocking MIM capacitor
  (Cb) across Cc, so the preamplifier's decay is cancelled and no DC current reaches the
  shaper's summing node.
- The shaper is an active CR-RC stage, also folded cascode, with eight MIM units of
  coupling (Cc), one unit of feedback (Cf2) and a MOS feedback resistor (Mfs) whose gate
  is bootstrapped by half the output swing.
- The buffer is a wide pfet_01v8_lvt source follower in its own n-well.
- The bias block makes every current from IREF with cascoded mirrors, sets the Mfs
  replica current with the 4-bit trim, and makes VREF_SH = 0.34 VDD from a res_high_po
  divider whose filter returns to VDDI.
- The injector switches the bottom plate of one MIM unit (Cinj) between CAL_L and CAL_H.

Mfp, Mpz and Mfs take their gate voltages from replicas biased at the operating point
of the amplifier they serve, so the resistances follow process and temperature. The
preamplifier and the shaper, each with its mirrors, are drawn and extracted. The
pole-zero cell, the buffer, the bias block and the injector are transistor schematics
with estimated wire loads.

::

                    CAL_H CAL_L TP
                       |    |   |
                    +--v----v---v--+
                    |    inject    |  Cinj, two transmission gates
                    +-------+------+
                            |             VDDI
                            |              |
   strip, 10 pF ------------+-- IN --> preamp --> Cc || (Cb + Mpz) --> shaper --> buffer --> OUT --> write switch, 1 pF
                                      Cf || Mfp         pzc             Cf2 || Mfs  pfet SF
                                           ^             ^                   ^          ^
                                           | IPRE IFP    | IPZ VREF_SH       | ISHA IFS | IBUF
                                           |             |                   | VREF_SH  |
   IREF, TRIM3..TRIM0 ---------------> bias: cascoded mirrors, trim, VREF_SH divider (filter to VDDI)


Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 40

   * - Port
     - Type
     - Level
     - Function
   * - VDDI
     - supply
     - 1.8 V
     - Source and n-well of the input device, its DC replica, the Mfp replica mirror and
       the deep n-wells under Mfp and its replicas. It needs pads of its own (see Supply
       disturbance below).
   * - VDD
     - supply
     - 1.8 V
     - Every other block, including the cascode loads and all mirrors.
   * - VSS
     - ground
     - 0 V
     - Ground and the only substrate tie. A VSS disturbance reaches OUT too (see Supply
       disturbance below).
   * - IREF
     - bias input
     - 20 uA into the pin
     - Reference of every bias current. The benches draw it from VDD through a current
       source, so it is counted in the VDD current. It must be constant over
       temperature and supply, and its accuracy is given under Operating conditions.
   * - TRIM3..TRIM0
     - static inputs
     - VSS or VDD, set at the pins (1 kOhm in the benches)
     - Binary code of the Mfs replica current IFS, TRIM3 being the most significant bit.
       IFS is (8 + code) trim units of 0.185 uA, a thirteenth of the 2.4 uA trim feed, so
       code 0 gives 1.48 uA, code 8 (1000, nominal) 2.96 uA and code 15 4.26 uA.
   * - TP
     - input
     - VSS or VDD, 1 ns edges (1 kOhm in the benches)
     - Test pulse. A rising edge moves the Cinj plate from CAL_L to CAL_H and puts
       Cinj (CAL_H - CAL_L) on IN. A falling edge puts the same charge of the other sign.
   * - CAL_H, CAL_L
     - static inputs
     - both below about 0.45 V
     - Test-charge levels. The injector's nfets carry them, because at ss and 1.62 V both
       devices of a gate are nearly off near mid-rail. The calibration bench uses a 0.3 V
       common mode and a 72.5 mV difference, which is 24,000 e at typical capacitance
       (Cinj is one 5 by 5 um MIM unit, about 53 fF), each level through 1 kOhm. Cinj
       follows the MIM corner, so the same levels inject more charge at ss and less at
       ff.
   * - IN
     - analog input
     - DC from 0.51 V (ss_cold) to 1.13 V (ff_hot)
     - Strip input. Positive charge into IN gives a positive pulse on OUT. The benches
       inject an 8 ns current pulse with 1 ns edges in parallel with the detector
       capacitance, referenced to ground.
   * - OUT
     - analog output
     - baseline from 0.89 V (ff_hot) to 1.14 V (ss_cold) at the five corners. At the
       other crossings of process with the supply and temperature ends it lies beyond
       this range at both ends, highest with ss at 1.98 V and cold, lowest with ff at
       1.62 V and hot.
     - Shaped pulse. The load is the pipeline's write switch, nfet_01v8_lvt W = 8 um,
       L = 0.15 um (nf = 2) and pfet_01v8_lvt W = 16 um, L = 0.35 um (nf = 4) with gates
       driven through 100 Ohm, into one 1 pF cap_mim_m3_1 cell (22.2 by 22.2 um).

The IN and OUT levels are the operating points of ``signoff sim signoff/khasp.toml
vddi_step --samples 0`` before its step, on the extracted core. OUT's baseline at the
crossings is the one that the pulse bench of ``make crossed`` prints.


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Nominal
     - Maximum
   * - VDD, VDDI
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - VDDI less VDD
     - -0.1 V
     - 0
     - 0.1 V
   * - Temperature
     - -30 C
     - 27 C
     - 85 C
   * - IREF
     -
     - 20 uA
     -
   * - Detector capacitance
     - 0 pF
     - 10 pF
     - 30 pF
   * - Trim code
     - 0
     - 8
     - 15

The rows are met at 10 pF. The charge gain falls and the peaking time grows with the
detector capacitance. At 30 pF the gain is below 2 mV per 1,000 e at tt, ss_hot and
ff_cold, the peaking time is above 25 ns at tt and ss_hot, and the spill-over is above
40% at ss_hot (``signoff sim signoff/khasp.toml pulse --corner tt,ss_hot,ff_cold
--samples 0 --at cdet=30p``). The phase margins and the ENC line cover 0 to 30 pF.

The rows are met with IREF at 20 uA. The peaking time follows IREF. With IREF 10% above
or below 20 uA it leaves 15 to 25 ns at ff_cold and ss_hot at code 8, so IREF must be
held closer than that, or the trim code set again. This comes from the pulse bench with
its IREF source set to 18 and 22 uA, run on a scratch copy, because no committed bench
varies IREF.

Either supply may come up first, and the start-up bench runs each 10 us ahead of the
other as well as both together. All rows are judged at five corners, which pair each
process extreme with the supply end and the passives that move the same way:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD and VDDI
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -30 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -30 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

The mismatch rows use a 20-sample fixed-seed run at tt. The crossed corners (each
process extreme at the other supply end, and the passives against the transistors) are
a record outside CI, kept in the design notes in the section Records outside CI.


Results
-------

The table below comes from ``signoff run signoff/khasp.toml``. Every transistor figure
is from the extracted core (capacitance only) at trim code 8 and 10 pF, unless the row
says otherwise. ENC is a .noise estimate. Where a corner has several figures, the
cell gives their range: both test-charge polarities for main_function, 0 and 30 pF for
the phase margins, and the 20 mismatch samples for gain_mismatch. main_function is read
with the injector levels under Ports, so at the ss and ff corners it is the peak for the
injector's charge at that corner, not for 24,000 e. The gain row gives the strip-charge
figure. The peaking time counts from the moment half the strip charge has entered, and
a negative spill-over is an undershoot 50 ns after the peak. Rows marked project are the
project's own additions to the specification's rows.

.. include:: datasheet_results.rst


Pulse
-----

.. image:: datasheet_pulse.png
   :alt: OUT for 24,000 e at tt, ss_hot and ff_cold

The pulse for 24,000 e at 10 pF on the extracted core, at the two ends of the peaking
time (ff_cold and ss_hot) and at tt. The pole-zero cell cancels the preamplifier's
decay, so what is left after the pulse is a slow tail under 1% of the peak, which the
tail_pct row holds. The plot is made by ``make
datasheet``, which runs ``signoff sim signoff/khasp.toml pulse --corner tt,ss_hot,ff_cold
--samples 0 -j 2 --out build/datasheet/pulse`` and then ``python3 -m khasp.datasheet
pulse``.


Trim
----

.. image:: datasheet_trim.png
   :alt: OUT for 24,000 e at trim codes 0, 8 and 15, tt and ss_cold

A higher code raises IFS, which lowers the Mfs resistance and shortens the shaper's
differentiation time. The pulse then peaks earlier and lower and returns to baseline
sooner. The Mfs replica keeps at least 0.349 V from VDD at every code (ss_cold, code 15).
The runs are ``make trim`` (``signoff sim signoff/khasp.toml pulse --corner tt,ss_cold
--samples 0 --at code=0,8,15``) on the extracted core, plotted by ``python3 -m
khasp.datasheet trim``.


Model
-----

A Python model of the channel (``khasp/model.py``) carries the preamplifier's charge
gain, its rise and Mfp's large-signal current, the pole-zero cell (Rpz Cc and Rpz Cb),
the shaper's Cc/Cf2 with its CR (tau_d) and closed-loop pole pair, the follower's
gain, a static nonlinearity with a gain for each polarity, and the noise densities at
the preamplifier and shaper inputs. Its
parameters are fitted at each corner to simulations of the blocks, the preamplifier
and the shaper extracted, by the command bench ``model``, which also runs the whole
channel for a 24,000 e pulse and prints the model's error. That error is the
model_agreement row of the results table. The records below come from the model with
these parameters, made by ``make records``.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau_d
     - Shaper gain Cc/Cf2
     - Buffer gain
     - Cf, negative and positive swing
     - Mfp small-signal resistance
     - Rpz Cc and Rpz Cb
   * - tt
     - 15.9 ns
     - 8.83
     - 0.930
     - 224.6 and 229.9 fF
     - 1.46 MOhm
     - 353 and 5,695 ns
   * - ss_cold
     - 16.6 ns
     - 8.90
     - 0.938
     - 261.2 and 265.7 fF
     - 1.28 MOhm
     - 355 and 5,054 ns
   * - ss_hot
     - 23.5 ns
     - 8.50
     - 0.926
     - 262.2 and 267.3 fF
     - 1.81 MOhm
     - 463 and 6,096 ns
   * - ff_cold
     - 11.4 ns
     - 8.68
     - 0.936
     - 192.2 and 198.3 fF
     - 1.18 MOhm
     - 253 and 3,928 ns
   * - ff_hot
     - 16.0 ns
     - 8.28
     - 0.922
     - 199.7 and 205.1 fF
     - 1.66 MOhm
     - 337 and 5,280 ns

The parameters are printed by ``signoff sim signoff/khasp.toml model --samples 0``
(``make model-runs``). The model's error against the transistors is 0.16 to 0.86% over
the corners, on a 24,000 e pulse that the fit never sees (the preamplifier is fitted
on pulses of +/-12,000 and +/-48,000 e).


Linearity
---------

.. image:: records/linearity.png
   :alt: Deviation from the best-fit line against charge, model and transistors

The deviation from the best-fit line over plus or minus 96,000 e, from the model at
every corner with the linearity bench's points beside it (``make linearity-record``).
The transistors' figure is the linearity row of the results table. The model's peaks
lie within 2% of the transistors' over the whole range, and the design notes compare
the two in the section Records outside CI.


Noise
-----

.. image:: records/enc.png
   :alt: ENC against detector capacitance, model at five corners and transistors at tt

ENC against detector capacitance from 0 to 30 pF, from the model's noise densities at
each corner, with the transistors' .noise figure at tt at 0, 10, 20 and 30 pF beside it
(``make enc``). Both are .noise estimates. The line fitted to the model's points is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Intercept
     - Slope
   * - tt
     - 472 e
     - 60.9 e/pF
   * - ss_cold
     - 435 e
     - 50.2 e/pF
   * - ss_hot
     - 534 e
     - 65.4 e/pF
   * - ff_cold
     - 415 e
     - 55.9 e/pF
   * - ff_hot
     - 523 e
     - 74.2 e/pF


Pile-up
-------

.. image:: records/pileup.png
   :alt: Peak error and baseline under a hit against occupancy at tt

The channel under 24,000 e hits on the 25 ns crossings of 40 MHz, each crossing hit with
a fixed probability (``make pileup``, seed 1). The plot gives the mean error of the
sampled peak and the output under a hit at tt. The occupancies come from the model,
whose range is Mfp's DC current and leaves out the preamplifier's own headroom. For a
negative charge Mfp's current saturates near 50 to 55 nA, and the model takes the
preamplifier out of its range at:

.. list-table::
   :header-rows: 1

   * - Corner
     - Negative charge leaves the range at
     - Mean input current there
   * - ss_cold, ss_hot, ff_hot
     - 30% occupancy (12 MHz of hits)
     - 46 nA

Negative charge leaves the range once the mean input current passes the 50 to 55 nA at
which Mfp saturates. At 20% occupancy (8 MHz, 31 nA) the preamplifier stays in range for
negative charge at every corner.

A steady positive input current lowers PRE_OUT into the headroom of the fold cascode,
which is smallest at ss_cold. There the gain for positive charge falls as the rate
rises, and at a hit on every crossing the preamplifier is out of its range. This comes
from the pulse bench with a steady current added into IN, run on a scratch copy (design
review, row H1).

The pulses pile up well below these rates. The pole-zero cell cancels the preamplifier's
decay, but the shaper is AC-coupled, so a steady rate moves the baseline under the
hits, and the sampled peak falls by about 1% at 1% occupancy and by 4.8% at 10% (model,
tt, positive charge). The pile-up limit of the channel is therefore set by the
application's tolerance of these errors rather than by the preamplifier's range.


Supply disturbance
------------------

The source of the pfet input device is the reference of IN, while the strip returns to
ground through the detector. A step on VDDI therefore moves IN with it, and the detector
capacitance takes a charge that the channel cannot tell from a hit. This was simulated with
a 1 mV VDDI step with a 1 ns edge, VDD and VSS quiet, and converted the largest OUT
excursion into input charge with the gain of a 24,000 e strip pulse in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - IN shift (mV per mV)
     - OUT excursion (mV)
     - Pulse gain (mV per 1,000 e)
     - Input charge (e per mV)
   * - tt
     - 1.001
     - -149.0
     - 2.34
     - 63,590
   * - ss_cold
     - 1.001
     - -139.4
     - 2.17
     - 64,320
   * - ss_hot
     - 1.002
     - -135.7
     - 2.16
     - 62,670
   * - ff_cold
     - 1.001
     - -163.7
     - 2.54
     - 64,340
   * - ff_hot
     - 1.001
     - -152.4
     - 2.42
     - 62,870

A VDDI disturbance is therefore worth about 64,000 e per mV at 10 pF, so 1 uV rms of
VDDI noise in the shaper's band adds about 64 e rms. A rising VDDI gives a negative
pulse. The figure is within 3% of the 62,400 e that 1 mV across 10 pF holds, and IN
follows VDDI within 0.2%. The figures come from ``signoff sim signoff/khasp.toml
vddi_step --samples 0 -j 2 --out build/datasheet/vddi_step`` on the extracted core, which
``make datasheet`` runs.

VDD reaches OUT mostly through VREF_SH, which is 0.34 VDD, and otherwise through the
finite rejection of the mirrors and cascodes. The supply_rejection row holds the
largest OUT excursion after a 10 mV VDD step at 2,400 e. VSS is the other side of the
input's reference. The input device is cascoded and the references of the input
return to VDDI, so the preamplifier itself passes little of a VSS step, but VREF_SH
still takes 0.66 of it from its divider, and the pipeline cell, the shaper and the
buffer return to VSS. A 10 mV VSS step reads 3,097 to 3,513 e over the corners, above the
2,400 e of the supply_rejection_vss row, which stands in the pending list. VSS must
therefore be as quiet as VDDI, and the design notes give its paths (section VSS paths).


Pipeline write
--------------

The write_error row compares the amplitude written into each of two alternating 1 pF
cells at 40 MHz, read just before the cell's switch opens, with the output into a switch
held closed. The clock runs at four phases against the pulse (0, 3.125, 6.25 and 9.375
ns, so that an opening falls every 3.125 ns of the period), and the row takes the worst
phase and cell. The write bench also prints the change that the switch's own opening makes
to the cell (second results table). That change comes from the charge that the switch
injects as it opens. It depends on the signal and belongs to the design of the
pipeline's switch, not to the channel.


Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - khasp_preamp
     - 30,840 um2
   * - khasp_shaper
     - 5,199 um2

The areas are those printed by ``signoff run signoff/khasp_preamp.toml --only lvs`` and
``signoff run signoff/khasp_shaper.toml --only lvs`` on the GDS of ``make layout``, which
``make datasheet`` runs. The pole-zero cell, the buffer, the bias block and the
injector are not drawn, so their area is not reported. The pictures show metal,
diffusion and poly of each layout, from ``make pictures``.

.. image:: khasp_preamp.png
   :alt: Preamplifier layout

.. image:: khasp_shaper.png
   :alt: Shaper layout
