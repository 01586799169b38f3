KHASP datasheet
===============

KHASP is one channel of the charge-sensitive front end of a 128-channel silicon-strip
readout chip in SKY130 at 1.8 V. It turns the charge of a 10 pF strip into a CR-RC pulse
that peaks about 20 ns after half the charge has arrived, and stays linear over plus or
minus 96,000 e in either polarity. OUT drives the write switch and 1 pF cell of the
chip's analog pipeline. There is no logic.

The channel has five blocks:

- The preamplifier is a folded-cascode charge-sensitive amplifier with an interdigitated
  pfet_01v8 input device, four MIM units of feedback capacitance (Cf) and a
  gate-controlled MOS feedback resistor (Mfp).
- The shaper is an active CR-RC stage, also folded cascode, with eight MIM units of
  coupling (Cc), one unit of feedback (Cf2) and a MOS feedback resistor (Mfs) whose gate
  is bootstrapped by half the output swing.
- The buffer is a wide pfet_01v8_lvt source follower in its own n-well.
- The bias block makes every current from IREF with cascoded mirrors, sets the Mfs
  replica current with the 4-bit trim, and makes VREF_SH = 0.34 VDD from a res_high_po
  divider.
- The injector switches the bottom plate of one MIM unit (Cinj) between CAL_L and CAL_H.

Mfp and Mfs take their gate voltages from replicas biased at the operating point of the
amplifier they serve, so both resistances follow process and temperature. The
preamplifier and the shaper, each with its mirrors, are drawn and extracted. The buffer,
the bias block and the injector are transistor schematics with estimated wire loads.

::

                    CAL_H CAL_L TP
                       |    |   |
                    +--v----v---v--+
                    |    inject    |  Cinj, two transmission gates
                    +-------+------+
                            |             VDDI
                            |              |
   strip, 10 pF ------------+-- IN --> preamp --> Cc --> shaper --> buffer --> OUT --> write switch, 1 pF
                                      Cf || Mfp         Cf2 || Mfs  pfet SF
                                           ^                 ^          ^
                                           | IPRE IFP        | ISHA IFS | IBUF
                                           |                 | VREF_SH  |
   IREF, TRIM3..TRIM0 ---------------> bias: cascoded mirrors, trim, VREF_SH divider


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
       the deep n-wells under Mfp and its replicas. It needs pads of its own (see VDDI
       disturbance below).
   * - VDD
     - supply
     - 1.8 V
     - Every other block, including the cascode loads and all mirrors.
   * - VSS
     - ground
     - 0 V
     - Ground and the only substrate tie.
   * - IREF
     - bias input
     - 20 uA into the pin
     - Reference of every bias current. The benches draw it from VDD through a current
       source, so it is counted in the VDD current. It must be constant over
       temperature and supply.
   * - TRIM3..TRIM0
     - static inputs
     - VSS or VDD, set at the pins (1 kOhm in the benches)
     - Binary code of the Mfs replica current IFS, TRIM3 being the most significant bit.
       IFS is (8 + code) trim units of 0.133 uA, a ninth of the 1.2 uA trim feed, so code 0
       gives 1.07 uA, code 8 (1000, nominal) 2.13 uA and code 15 3.07 uA.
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
       common mode and a 72.5 mV difference for 24,000 e (Cinj is one 5 by 5 um MIM unit,
       about 53 fF), each level through 1 kOhm.
   * - IN
     - analog input
     - DC from 0.52 V (ss_cold) to 1.14 V (ff_hot)
     - Strip input. Positive charge into IN gives a positive pulse on OUT. The benches
       inject an 8 ns current pulse with 1 ns edges in parallel with the detector
       capacitance, referenced to ground.
   * - OUT
     - analog output
     - baseline from 0.89 V (ff_hot) to 1.14 V (ss_cold)
     - Shaped pulse. The load is the pipeline's write switch, nfet_01v8_lvt W = 8 um,
       L = 0.15 um (nf = 2) and pfet_01v8_lvt W = 16 um, L = 0.35 um (nf = 4) with gates
       driven through 100 Ohm, into one 1 pF cap_mim_m3_1 cell (22.2 by 22.2 um).

The IN and OUT levels are the operating points of ``signoff sim signoff/khasp.toml
vddi_step --samples 0`` before its step, on the extracted core.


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
the phase margins, and the 20 mismatch samples for gain_mismatch. The peaking time counts
from the moment half the strip charge has entered, and a negative spill-over is an
undershoot 50 ns after the peak. Rows marked project are the project's own additions to
the specification's rows.

.. include:: datasheet_results.rst


Pulse
-----

.. image:: datasheet_pulse.png
   :alt: OUT for 24,000 e at tt, ss_hot and ff_cold

The pulse for 24,000 e at 10 pF on the extracted core, at the two ends of the peaking
time (ff_cold and ss_hot) and at tt. The slow undershoot after the pulse is the
preamplifier's own decay through Mfp, passed by the shaper. The plot is made by ``make
datasheet``, which runs ``signoff sim signoff/khasp.toml pulse --corner tt,ss_hot,ff_cold
--samples 0 -j 2 --out build/datasheet/pulse`` and then ``python3 -m khasp.datasheet
pulse``.


Trim
----

.. image:: datasheet_trim.png
   :alt: OUT for 24,000 e at trim codes 0, 8 and 15, tt and ss_cold

A higher code raises IFS, which lowers the Mfs resistance and shortens the shaper's
differentiation time. The pulse then peaks earlier and lower and returns to baseline
sooner. The Mfs replica keeps at least 0.367 V from VDD at every code (ss_cold, code 15).
The runs are ``make trim`` (``signoff sim signoff/khasp.toml pulse --corner tt,ss_cold
--samples 0 --at code=0,8,15``) on the extracted core, plotted by ``python3 -m
khasp.datasheet trim``.


Linearity
---------

.. image:: records/linearity.png
   :alt: Model linearity record

The model's linearity record gives the peak against charge over plus or minus 96,000 e
in both polarities, with its deviation from the best-fit line. The transistor figures
of the gain and linearity rows are in the results table.


Noise
-----

.. image:: records/enc.png
   :alt: Model ENC against detector capacitance

The model's ENC record gives the equivalent noise charge against detector capacitance
from 0 to 30 pF at each corner, as an intercept in electrons and a slope in electrons per
pF. The ENC row at 10 pF is the .noise estimate of the transistors in the results table.


Pile-up
-------

.. image:: records/pileup.png
   :alt: Model pile-up record

The model's pile-up record follows the channel under random hits at 40 MHz against
occupancy. The pile-up limit, the occupancy at which the preamplifier leaves its
range, is stated by that record.


VDDI disturbance
----------------

The source of the pfet input device is the reference of IN, while the strip returns to
ground through the detector. A step on VDDI therefore moves IN with it, and the detector
capacitance takes a charge that the channel cannot tell from a hit. We measured this with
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
     - 1.012
     - -164.5
     - 2.45
     - 67,080
   * - ss_cold
     - 1.011
     - -152.6
     - 2.24
     - 68,190
   * - ss_hot
     - 1.013
     - -148.9
     - 2.24
     - 66,380
   * - ff_cold
     - 1.012
     - -181.1
     - 2.68
     - 67,560
   * - ff_hot
     - 1.013
     - -168.7
     - 2.55
     - 66,110

A VDDI disturbance is therefore worth about 67,000 e per mV at 10 pF, so 1 uV rms of
VDDI noise in the shaper's band adds about 67 e rms. The figure is about 7% above the
62,400 e that 1 mV across 10 pF holds. A rising VDDI gives a negative pulse. The figures come from ``signoff sim signoff/khasp.toml
vddi_step --samples 0 -j 2 --out build/datasheet/vddi_step`` on the extracted core, which
``make datasheet`` runs.

VDD reaches the input only through the finite rejection of the mirrors and cascodes,
which the supply_rejection row holds. A VSS step is input charge too, like a VDDI step,
and its figure is in the second results table. The design notes give its two paths in
the section Drawn core and corners.


Pipeline write
--------------

The write_error row compares the amplitude written into each of two alternating 1 pF
cells at 40 MHz, read just before the cell's switch opens, with the output into a switch
held closed. The write bench also prints the change that the switch's own opening makes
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
     - 30,620 um2
   * - khasp_shaper
     - 5,199 um2

The areas are those printed by ``signoff run signoff/khasp_preamp.toml --only lvs`` and
``signoff run signoff/khasp_shaper.toml --only lvs`` on the GDS of ``make layout``, which
``make datasheet`` runs. The buffer, the bias block and the injector are not drawn, so
their area is not reported. The pictures show metal, diffusion and poly of each layout,
from ``make pictures``.

.. image:: khasp_preamp.png
   :alt: Preamplifier layout

.. image:: khasp_shaper.png
   :alt: Shaper layout
