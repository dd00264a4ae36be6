LANDS supply monitor
====================

LANDS is an always-on supply monitor macro for the 1.8 V always-on domain,
in SKY130. It reports its own supply as a 4-bit code in 40 mV steps, from
code 0 below 1.36 V to code 15 above 1.92 V, and keeps working from 1.3 V
to 1.98 V over 0 to 70 C with no trim. A current-summing bandgap feeds a
tapped res_high_po string whose fifteen taps hold the thresholds divided by
three. One third of VDD is compared with every tap at once, and a
registered thermometer-to-binary encoder turns the comparator outputs into
the code. A power controller can read the domain's voltage while the core
sleeps, and a production tester can read all fifteen thresholds through
the ATEST pad without moving VDD.

Block diagram
-------------

::

   VDD ──┬──────────────────────────────────────────────────┐
         │                                                  │
     lands_div ── DIV ──┐                               lands_ref ── TAP1..TAP15, REFOK
         │              ├── lands_mux ── SENSE ──┐          │   └── IBIAS ── lands_bias ── NBIAS, PBIAS
         │ ATEST ───────┘    │    └── TAP15 ── ATEST        │   └── lands_startup ── KICK, PG switch
         │     TM, REFOUT ───┘                   │          │
         │                    15 x lands_cmp (SENSE against TAPk) ── THERM[15:1]
         └── DIVLOW ───────── lands_cmp (TAP1 against DIVLOW) ── SUPPLYLOW ── lands_ref
                                                 │
     EN ── lands_div, lands_startup, lands_bias, every lands_cmp, lands_encoder
                                                 │
     CLK, RST_N, EN, REFOK, THR[3:0] ── lands_encoder (sampling flop, hold-off, ones count, alert, register) ── CODE[3:0], ALERT, READY

The reference (lands_ref) forces the Vbe difference of a 1:24
pnp_05v5 pair across R1 with a subthreshold nfet_01v8_lvt error amplifier
and adds a Vbe current through R2. Its pfet_01v8_lvt mirrors carry no diode
above Vbe and the amplifier senses taps at about 0.8 of each R2, so the
core stays in regulation down to about 1.0 V. R1, R2 and Rref are the same
res_high_po unit in one orientation, so their spread and drift cancel in
the ratio. Each comparator (lands_cmp) is a five-transistor OTA with a
subthreshold nfet_01v8_lvt pair followed by current-starved stages that
trip from the VDD side.

.. figure:: lands_ref_schematic.png

   Reference core as drawn in xschem (xschem/lands_ref.sch, ``make
   schematics``): core, mirrors and amplifier above, regulation window and
   REFOK gate below.

.. figure:: lands_cmp_schematic.png

   Comparator (xschem/lands_cmp.sch, ``make schematics``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Always-on supply, measured and powering the macro
   * - VSS
     - ground
     - Ground and substrate
   * - CLK
     - input
     - Conversion clock, 1 MHz
   * - RST_N
     - input
     - Asynchronous active-low reset of the encoder
   * - EN
     - input
     - Enable, active high. Low powers the analog part down and acts on
       the encoder as REFOK low.
   * - THR[3:0]
     - input
     - Alert threshold code, sampled on CLK. 0 disables ALERT.
   * - TM
     - input
     - Test mode: the comparators sense ATEST in place of the divider
   * - REFOUT
     - input
     - With TM high, tap 15 is driven onto ATEST and the comparators sense
       the divider
   * - ATEST
     - analog
     - Test pad, forced or read by the tester. In normal mode it is
       isolated by T switches whose middle nodes are clamped to VSS.
   * - CODE[3:0]
     - output
     - Number of thresholds below VDD, registered on CLK, 0 while the
       reference is not ready
   * - ALERT
     - output
     - High while the code is below THR, with one code of hysteresis
       (none at THR = 15), registered with CODE
   * - READY
     - output
     - Reference ready and hold-off ended, registered with CODE. CODE and
       ALERT read the supply only while it is high.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.3
     - 1.82
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - RST_N held low by the domain's power-on reset below
     -
     - 1.0
     -
     - V
   * - Tester load on ATEST
     - 1
     -
     -
     - Gohm

The power-on reset is an assumption of the pins. Above 1.0 V the code is
kept fail-safe by REFOK and the hold-off alone, and the brown-out bench
checks this with RST_N held high through a sag to 0.9 V.

Transfer function
-----------------

CODE is the number of thresholds below VDD. Threshold k lies at
1.36 V + 40 mV (k - 1), and tap k of the reference at one third of it.

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 10 20 20

   * - k
     - Threshold (V)
     - Tap (mV)
     - k
     - Threshold (V)
     - Tap (mV)
   * - 1
     - 1.36
     - 453.3
     - 9
     - 1.68
     - 560.0
   * - 2
     - 1.40
     - 466.7
     - 10
     - 1.72
     - 573.3
   * - 3
     - 1.44
     - 480.0
     - 11
     - 1.76
     - 586.7
   * - 4
     - 1.48
     - 493.3
     - 12
     - 1.80
     - 600.0
   * - 5
     - 1.52
     - 506.7
     - 13
     - 1.84
     - 613.3
   * - 6
     - 1.56
     - 520.0
     - 14
     - 1.88
     - 626.7
   * - 7
     - 1.60
     - 533.3
     - 15
     - 1.92
     - 640.0
   * - 8
     - 1.64
     - 546.7
     -
     -
     -

.. figure:: plots/transfer.png

   CODE against VDD at tt, 27 C, from the transfer bench, VDD swept up and
   down at 2 mV/us.

Electrical characteristics
--------------------------

The table gives the least, the typical and the greatest value of each
figure over the corners tt (1.82 V, 27 C), ss_cold (1.3 V, 0 C, high
resistance and capacitance) and ff_hot (1.98 V, 70 C, low resistance and
capacitance), and over the supply and temperature points of each row.
Typical is the value at tt of largest magnitude. The table is generated
by ``make characteristics`` from the sign-off run of the ``.ci/run`` of
commit e9fcfba on a clean clone. In every run lands_ref is the extracted
layout (capacitance only) and every other block is its schematic.
Transition errors are referred to VDD.

.. include:: characteristics.rst

The model figure compares the real-number model, fitted at tt from block
runs, with the whole circuit on the same supply sweep.

Threshold noise
~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the threshold noise is an estimate from ``.noise`` of the
reference and of one comparator (``make noise``, recorded in
doc/records/noise.txt, schematic netlists at tt, 1.82 V and 27 C). Over
1 Hz to 1 MHz, the band that the 1 MHz sampling sees, the noise referred
to VDD is 1.49 mV rms at threshold 1 and 1.55 mV rms at threshold 15. Each
is three times the root sum of squares of the tap's noise (289 uV and
401 uV), the comparator's input-referred noise (395 uV and 315 uV) and the
divider's (82 uV). The largest single source is the reference mirror M3,
then the amplifier pair. The res_high_po resistors make thermal noise in
ngspice, 13 % to 15 % of the tap noise power and 90 % of the divider's,
but no flicker noise, because the kit's model has no flicker term. A
transition therefore has an rms uncertainty of about 4 % of a step.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Behaviour
   * - VDD crosses a threshold
     - CODE changes at the second rising CLK edge after THERM changes.
       THERM follows VDD after the sense pole and the comparator delay,
       about 1.5 us for a 30 mV step at tt (a 0.34 us pole and 1.15 us,
       from the model fit in doc/records/model_tt.txt).
   * - REFOK falls
     - CODE is 0 from the first rising CLK edge after REFOK falls.
   * - REFOK rises
     - CODE stays 0 at the edge that first samples REFOK high and at the 48
       edges after it, and takes the count at the 49th.
   * - Power-up or recovery from a sag
     - REFOK rises once the loop regulates, the supply is above 1.166 V
       and the start-up kick has ended. The code is within two codes of
       ideal at most 88.5 us after the start of a 10 us ramp (ramp row,
       ff_hot, 1.98 V).
   * - RST_N low
     - CODE is 0 at once, and the hold-off runs again after release.
   * - CLK stopped
     - CODE holds its last value, through a sag or a REFOK drop-out too.
       The first edge after restart loads the sample taken before the
       stop, or 0 if REFOK fell while CLK was stopped. The code is valid
       from the second edge after restart.
   * - EN falls
     - CODE is 0 and READY low from the first rising CLK edge after EN
       falls. With CLK stopped, CODE, ALERT and READY hold their values.
   * - EN rises
     - The core starts again from zero current. READY rises with the first
       valid code, at most 86.5 us after EN rises (wake row, ff_hot, 1.3 V).
   * - READY
     - Registered with CODE and ALERT. It is high exactly when REFOK and EN
       were sampled high and the 48-cycle hold-off has ended, so CODE and
       ALERT read the supply only while it is high.

The 48-cycle hold-off outlasts the reference's settling after REFOK rises,
because at power-up the comparators are not yet biased and read "above",
and the reference overshoots before it settles.

.. figure:: plots/powerup.png

   Power-up at tt, from the ramp bench: VDD, REFOK and CODE.

Power-down
----------

EN low powers the analog part down. The mirror gate line is pulled to VDD
by a standard-threshold pfet (0.42/4) whose off current at ff, 1.98 V,
70 C draws 0.07 pA and moves tap 15 by 0.0003 mV (doc/records/gate_switch.txt, ``make
records``, schematic). The start-up pull-ups are cut and KICK is held low
by its own nfet. NBIAS and PBIAS go to their rails, and each comparator's
DRIVE node is pulled to VSS, so that its output inverter holds OUT high
with nothing to fight. SUPPLYLOW is then high, and inside lands_ref it
clamps the regulation window's output, so the REFOK gate cannot drift
through its threshold while the core is off. The divider is cut from VDD
by a series pfet (40/0.5 in four fingers), sized well under the 0.8 kohm
that would move threshold 15 by 1 mV. The transfer rows include its
effect.

The encoder treats EN low as REFOK low: the hold-off is cleared without a
clock, CODE is 0 and READY low from the next edge. After EN rises the core
starts from zero current through the start-up cell, as at power-up.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply current, EN low
     - 0.15
     - 6.35
     - 34.99
     - nA
   * - Wake-up, EN rise to settled code with READY
     - 60.5
     - 82.5
     - 86.5
     - us
   * - Start-up after an EN rise, 30 mismatch samples at tt
     - 64.1
     -
     - 70.2
     - us

The first two rows come from the enable bench in the ``.ci/run`` of commit e9fcfba on a clean clone, at tt,
ss_cold and ff_hot and at 1.3 V and 1.98 V (lands_ref extracted, the
other blocks schematic). The row off_current holds the figure at tt,
1.82 V, 27 C to 20 nA. At ff_hot the off current is 35 nA at 1.98 V and
12.9 nA at 1.3 V, and at 1.3 V it is under 1 nA at tt and ss_cold. The start-up row is the record
doc/records/enable_startup.txt (``make records``). The enable bench (benches/enable.sp) powers the whole circuit up with EN
high, takes EN low for 100 us, then low again 5 us into a wake-up for
100 us more, and gives two 2 us low pulses. Off current is the mean
supply current over the last 50 us of each 100 us low period. Wake-up
time runs from each EN rise followed by at least 150 us high until the
code stays within two codes of ideal with READY high.

A power controller can duty-cycle EN. With EN high for the wake-up and ten
conversions in each period, the mean supply current falls with the period
as shown below. The curves are computed by scripts/duty.tcl from the first
wake-up and the first power-down of enable bench runs at tt (``make
datasheet``): the charge drawn while waking, the converting current and
the off current.

.. figure:: plots/duty.png

   Mean supply current against the enable period at tt, 27 C, from the
   enable bench (lands_ref extracted, the other blocks schematic).

At tt, 1.82 V a wake-up takes 74.5 us and draws 595 pC, the macro draws
6.67 uA while converting and 6.3 nA while off (scripts/duty.tcl on the
enable run at tt of the ``.ci/run`` named above). Enabled for the wake-up
and ten conversions once a millisecond, it draws 0.67 uA on average, and
once every 100 ms 12.9 nA, against 6.66 uA always on.

Alert
-----

ALERT compares the registered code with THR[3:0], which is sampled on CLK
like THERM. It rises at the edge where the new code is below THR and falls
at the edge where the new code is THR + 1 or more, so it has one code
(40 mV) of hysteresis. THR = 0 holds ALERT low. At THR = 15 no code lies
above the threshold, so ALERT falls at code 15 and has no hysteresis. With
VDD near 1.92 V the code alternates between 14 and 15 (about 1.5 mV rms of
threshold noise) and ALERT follows it. While READY is low the code is 0,
so ALERT is high for any THR above 0 and must be ignored.

The alert bench (benches/alert.sp) sweeps VDD at 0.25 mV/us through
thresholds 7 and 8 with THR = 7 at tt. In the ``.ci/run`` of commit e9fcfba on a clean clone ALERT rose at
1.6021 V on the way down and fell at 1.6453 V on the way up, 43.3 mV of
hysteresis against the row's 30 mV to 50 mV (lands_ref extracted, the
other blocks schematic).

Test mode
---------

With TM high and REFOUT low, SENSE is taken from ATEST. The tester holds
VDD, ramps ATEST slowly over 0.433 V to 0.66 V (1.3 V to 1.98 V divided by
three, 2 mV/us referred to VDD) and reads each transition from CODE. Each
transition is the mean of the ATEST levels at which CODE steps on the way
up and on the way down, times three. The tester bench (benches/tester.sp)
runs this procedure on the whole circuit at every corner, and the tester
row prints the result beside the transitions found by sweeping VDD.

With TM and REFOUT high, tap 15 is switched onto ATEST for a DC reading
through a 1 Gohm load, and SENSE returns to the divider. A transition more
than 70 mV from its nominal fails the part. The tap 15 reading is for
characterisation only. Mismatch alone spreads it by about 6.6 mV (one sigma,
from the sensitivity record of ``make sensitivity``, schematic, tt), so the
633.6 mV to 646.4 mV range that the drawn core holds over the corners is no
pass limit for a single part.

Supply current
--------------

The analog blocks draw 6.66 uA at tt, 1.82 V and 27 C while converting
(current row, the ``.ci/run`` of commit e9fcfba on a clean clone), against 8 uA. The reference core and its
mirrors take about 3.4 uA, the divider 1 uA, and the sixteen comparators
100 nA each with their bias. Once the core runs, the start-up cell draws
32.3 nA through its weak pull-up (startup_idle row, at most 50 nA). Its
weak pull-up grows with the supply, to 52 nA at 1.98 V in the current
bench runs of ``make datasheet`` (tt, lands_ref extracted, the other
blocks schematic), where no row holds it.

.. figure:: plots/current.png

   Analog supply current against VDD at tt, 27 C, from the current bench.

Reference
---------

.. figure:: plots/tap15_temperature.png

   Tap 15 against temperature at the three corners, from the tempco bench.

.. figure:: plots/threshold_temperature.png

   Threshold error against temperature at the three corners, from the
   model fitted at each corner and temperature (``make thresholds``).

Logic
-----

lands_encoder samples THERM[15:1], REFOK and EN with one flop each,
counts the ones of the sampled thermometer (which absorbs any bubble),
compares the count with THR and registers CODE, ALERT and READY. EN is
asynchronous like REFOK and clears the hold-off without a clock. THR is
sampled on CLK and timed like THERM. Through the kit's OpenROAD flow on
sky130hd (``make flow``) it takes 1612.8 um2 of placed standard cells
(109 cells from synthesis, 28 of them flops). At the 1 MHz clock with a
5 % derate the setup slack is 484.2 ns at ss_n40C_1v28 and 498.8 ns at
ff_n40C_1v95, the hold slack 2.577 ns and 0.191 ns, and the routed block
has no detailed-route violation and no
unrouted net. The slow library lies below the macro's 1.3 V and 0 C. The
fast one is the fastest in the kit, because no sky130hd library reaches
1.98 V and at high supply the cold library is the faster, and the derate
covers 1.95 V to 1.98 V.

Layout
------

The reference core is drawn in Magic by layout/lands_ref.tcl and measures
301.1 um by 96.2 um (28,969 um2). The 255 resistor units lie in one row in
one orientation, with R1, both R2 and Rref spread evenly and mirrored about
the centre. The pnp units form a 5 x 5 array with Q1 at the centre. The
mirrors are placed M1 M2 M3 M4 M3 M2 M1, and the amplifier pair and loads
in ABBA order. The other blocks are not drawn yet.

.. figure:: lands_ref.png

   lands_ref as drawn (``make doc/lands_ref.png``).

Model
-----

model/lands.sv holds the analog part as equations: the sense node follows
the divider ratio times VDD through one pole, comparator k switches when
the sense node exceeds tap k plus its offset after a fixed delay, tap k is
a straight line in VDD about the supply at which it was fitted, the core
current falls linearly below drop-out, and REFOK rises a fitted delay
after VDD passes its trip. Until REFOK rises the comparators read
"above", as unbiased ones do. With EN low the comparators read "above"
and REFOK is low, the sense node falls to 0, and after EN rises REFOK
waits its full fitted delay again. Supply current is not modelled. Module lands wraps it with
rtl/lands_encoder.sv, so that the model's code comes from the RTL that
goes through the flow. Its parameters for one corner are read from a file
given as ``+parameters=FILE``. The fitted files for tt, ss_cold and ff_hot
are in doc/records (``make model CORNER=...``).

Not yet met
-----------

Every row of the specification and every row of the project is met in the
sign-off run named under Electrical characteristics. The tempco stretch
goal is met with only 0.9 ppm/C to spare (59.1 ppm/C at ff_hot, 1.98 V).
Only the reference core is drawn. The divider, mux, comparators, bias and
start-up cells, the encoder's placed block and the macro's top level have
no layout yet, so their wiring is estimated. The skewed corners sf and fs
are covered by crossing runs outside sign-off (doc/records/crossings.txt),
not by the sign-off run. The power-down current at ff_hot, 1.98 V (35 nA)
is printed but not held to a limit, as the off_current row holds the
typical corner only.
