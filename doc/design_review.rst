Design review
=============

The plan was reviewed against the specification and the kit's models before
circuit design began. Each finding below gives the failing case, its
severity, the fix now in the design and the run that covers it. No limit of
the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The planning look-up read the pnp's base-collector junction, so Vbe was
       taken as 0.51 V at 27 C. With the resistors sized from it the branch
       carries 1.12 uA, tap 15 sits at 0.72 V and transition 1 lands near
       1.54 V.
     - serious
     - Resistors sized from the kit's Vbe of 0.66 V at 27 C. R2/R1 of 7.3
       (95 and 13 units), Rref of 48 units, all of one res_high_po unit.
     - Record run of the reference alone at 0, 27 and 70 C (``make
       records``), then the tempco and transfer_typ rows.
   * - R2
     - Sensing the emitters leaves the amplifier's output floor at 0.51 V at
       sf, 0 C, above the 0.53 V less margin that the mirror gate needs at
       1.3 V, so the core drops out just under transition 1.
     - serious
     - The amplifier senses taps at 75 of the 95 R2 units. At least 80 mV
       between the output floor and the mirror gate at 1.3 V and 0 C, and at
       least 0.1 V across the tail at 70 C.
     - Floor margin and tail voltage printed by the loop bench; recorded DC
       sweep of lands_ref from 1.2 V to 1.45 V at ss and sf, 0 C, low
       resistance (``make records``).
   * - R3
     - A current-level bias flag let a sagging reference report a good
       supply: code 5 at 1.25 V and 14 at 1.22 V at ss, 0 C.
     - serious
     - REFOK follows loop regulation through a detector pair with a built-in
       offset across the amplifier inputs. It is synchronised like the
       comparator outputs and forces code 0 while low.
     - The sag row (code minus ideal at most 2 below 1.36 V) and the ramp row
       from a sag to 0.6 V.
   * - R4
     - The OTA's low level at tap 15 is 0.44 V at ff, 70 C, where an
       nfet_01v8_lvt switch still conducts, so the second stage read "below"
       in half the samples.
     - serious
     - Two current-starved stages that trip from the VDD side, PMOS starve
       current five times the NMOS one, the PMOS switch at the load's
       density.
     - The cmp_high and cmp_low rows at tap 1 and tap 15 in both directions,
       then transfer_corners at ff_hot, 70 C.
   * - R5
     - A core that never starts leaves tap 15 at its final value of 0 V, so
       the start-up settle time reads 0 and the ramp row sees the forced
       code 0.
     - serious
     - The startup and ramp figures exist only once the top tap regulates
       (and, for ramp, REFOK is high). The startup bench adds sags to 0 V,
       0.6 V and 1.0 V.
     - Planted fault that ties the kicker's gate low, which must fail the
       startup row.
   * - R6
     - Releasing the kick at 20 to 30 % of nominal current hands control to
       the amplifier's offset, and the core can fall back.
     - moderate
     - The kick is held by the tap 15 voltage until it is near 60 % of its
       regulated value, and acts at DC.
     - The startup bench at every corner, the startup_mismatch row (30
       fixed-seed samples at tt), and the start-up release record
       (``make startup-release``, doc/records/startup_release.txt, 30
       samples at ss_cold, sf at 0 C and ff_hot, lands_ref extracted).
       Every sample starts and regulates after every ramp and sag. After
       the 10 us ramp and the sags to 0 V the kick releases at 63 % to
       82 % of the regulated current. On the 1 ms ramp it releases at
       34 % to 54 % while VDD is still 0.55 V to 0.83 V and limits the
       current, and four ss_cold samples release at 16 % on the recovery
       from the 0.6 V sag, with KICK falling two or three times. The
       60 % aim is therefore not met on slow ramps, and the kick's action
       at DC is what brings these cores into regulation.
   * - R7
     - The mismatch budget left out the amplifier load and the PTAT gain of
       an M1 to M2 mismatch, summing 24 to 26 mV against 30 mV.
     - moderate
     - Loads at mirror density with 320 um2 a side, mirrors of 400 um2,
       resistor units 0.69 um wide.
     - The mismatch rows, and the sensitivity record (``make
       sensitivity``, doc/records/sensitivity.txt). On the schematic at tt
       it predicts 19.9 mV for threshold 15 from the reference alone,
       with M2, M3 and the amplifier pair the largest terms. The mirrors
       of 400 um2 and an amplifier gain of 5.7 to tap 15 (not 4.5) put the
       reference about 3 mV over its budget line, and the whole chain at
       about 24 mV against the 21.5 mV measured by the mismatch row.
   * - R8
     - The corner budget omitted centring and sweep lag and summed to 71 mV.
     - moderate
     - Reference designed for 60 ppm/C, bringing the sum to 63 mV.
     - transfer_corners, and the tempco_stretch row.
   * - R9
     - The model row had no budget, and one threshold a corner misses how
       the taps move with VDD.
     - moderate
     - Each threshold fitted at its own VDD, crossings interpolated, sweep
       of 1 mV/us near each transition, 4 mV budget.
     - The model row, not built yet.

After the review, the divider was lowered to 1.8 Mohm (1 uA at 1.82 V) and
the comparator bias doubled, to shorten the sense and comparator delay in
fast supply sags. This change has not had a review of its own.

First whole circuit
-------------------

The first whole circuit was reviewed from its netlists, benches,
measurements and logs, with mutations of the measurement code and extra
whole-circuit runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A 10 us power-up to 1.3 V read code 15 for several cycles at tt and
       ss_cold, because REFOK rose before the comparator bias and the taps
       had settled and the reference overshot.
     - serious
     - REFOK needs the loop inside a regulation window of about 3.5 mV
       between the amplifier inputs in both directions, and a sixteenth
       comparator on the same bias lines to read the supply above 1.166 V
       (an unbiased comparator reads a low supply). The encoder holds the
       code at 0 until the sampled REFOK has been high for 48 cycles.
     - The excess_ramp, sag and brownout rows (code minus the ideal code
       of the last 4 us, every instant, at most 2).
   * - L2
     - REFOK fell only when tap 15 was 12 % low, and never at ff_hot, where
       tap 15 sags through M3's drain headroom while the loop still
       regulates.
     - serious
     - The supply comparator trips at 1.166 V, above the drop-out of every
       corner (0.87 to 0.98 V), and the window catches a loop that loses
       gain below that.
     - The dropout_vdd and dropout_refok rows of the drop-out bench.
   * - L3
     - The comparator tail had 25 to 29 mV of drain voltage against 41 mV
       of saturation voltage at tap 1, ss_cold, 1.36 V.
     - serious
     - Pair W/L from 0.4 to 6.4 at the same 10 um2 (W 8, L 1.25, two
       fingers) and tail W 10, L 4 at 100 nA, which gives 31 mV of
       headroom there and keeps the sense pole at 323 kHz.
     - The cmp_tail row at 1.36 V.
   * - L4
     - Three clock cycles plus the sense and comparator delay exceeded the
       sag row's 4 us window.
     - serious
     - One sampling flop in place of two. At 1 MHz the flop has about
       990 ns to resolve against a clock-to-output time of about 2 ns at
       the slow corner, so a second stage adds a cycle and no measurable
       safety. The latency is two cycles plus the analog delay.
     - The sag row, with its 4 us window and every instant judged.
   * - L5
     - An input inside the bridge's undefined band carried X to CODE.
     - serious
     - Every whole-circuit bench uses one harness whose bridges switch at
       half the supply with no undefined band.
     - The transfer benches and the cosimulation test with an input edge
       on a clock edge.
   * - L6
     - With ATEST at VDD, off pfet switches leaked into TAP15 and SENSE and
       moved threshold 15 by 1.57 mV at ff_hot.
     - serious
     - T switches with their middle nodes clamped to VSS in normal mode.
     - The mux leakage record run at ff_hot (``make records``) and the
       atest row.
   * - L7
     - 13 of 41 single-line changes of the measurement code survived the
       tests, and the cosimulation test checked only code 3.
     - moderate
     - Cases on both sides of each window, band and limit, and codes that
       tell every bit apart.
     - ``make test``; misses are listed in tests/misses.txt.
   * - L8
     - The loop margin took the first 0 dB crossing, so a second crossing
       with 8.6 degrees of margin read 95.7 degrees.
     - moderate
     - The smallest margin over every crossing.
     - The loop cases of ``make test``, worst crossing first and last.
   * - L9
     - The current bench had no clock or encoder, the comparator bench fed
       its taps through 150 kohm, and the loop bench's floor margin was a
       formula.
     - moderate
     - The current bench converts with the encoder running, the
       comparator bench takes its taps from a res_high_po string, and the
       drop-out bench replaces the floor formula.
     - The current, cmp and dropout rows.
   * - L10
     - Documents named runs that did not exist, and an environment variable
       could widen the sag window of a gating row.
     - moderate
     - Documents corrected, unbuilt runs listed in signoff/pending, the
       variable removed.
     - This table and signoff/pending.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The benches' power-on reset held RST_N low below 1.0 V, where the
       core's drop-out lies, so a REFOK that never falls passed every
       excess-code figure.
     - serious
     - RST_N low below 1.0 V is an assumption stated with the pins. The
       brown-out bench keeps RST_N high through a sag to 0.9 V and a 10 us
       recovery to 1.98 V.
     - The brownout row.
   * - P2
     - A T switch with its middle node at VDD keeps the leak of L6, and the
       atest bench cancelled the leak of REFOUT mode by taking its
       reference in that mode.
     - serious
     - Middle nodes clamped to VSS, and the atest reference taken with TM
       and REFOUT low.
     - The atest row and the mux leakage record run.
   * - P3
     - No sky130hd library reaches 1.98 V. The fastest are at 1.95 V, and
       at high supply the cold one is about 4 % faster (dfxtp_1 clock to
       output 0.166 ns at -40 C against 0.172 ns at 100 C).
     - moderate
     - The flow's fast corner is ff_n40C_1v95 and its slow corner
       ss_n40C_1v28, each with its reason in flow/config.mk. The 5 %
       derate covers 1.95 V to 1.98 V.
     - The flow_setup and flow_hold rows, each printed at both corners.
   * - P4
     - A logic bench around a model that re-implements the encoder cannot
       catch a fault in the RTL.
     - serious
     - The model covers the analog part only and instantiates
       rtl/lands_encoder.sv. The bench's expected code is written apart
       from the RTL.
     - The logic_bench row, and the planted fault ones_count_short, which
       the row must catch.
   * - P5
     - With CLK stopped, CODE is a frozen register. A sag while the clock
       is stopped leaves the last code in place, and the first edge after
       restart loads a stale sample.
     - moderate
     - The datasheet states that the code holds while CLK is stopped and
       is valid from the second edge after restart.
     - The logic_bench row, whose bench stops the clock with and without
       a supply change and checks exactly that rule.

The hold-off count comes from the startup bench at the three corners
(schematic core, runs made while sizing the window). The last rise of
REFOK after a supply ramp or sag is followed by up to 33 us (tt, 1.98 V,
after a sag to 0 V) before tap 15 stays within 1 % of its final value, so
48 cycles cover it with 15 us to spare. With the hold-off, the ramp row
reads at most 93.5 us (ff_hot, 1.98 V, the sign-off run named in the
README), within its 150 us.

Fail-safe code
--------------

The REFOK qualification and the encoder's hold-off were reviewed from the
specification, the architecture and a description of the change, with
single-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With a 10:11 pair the window's built-in offset was 3.0 mV at sf,
       0 C against a detector sigma of about 1.5 mV (the lvt load's
       13.9 mV um and the amplifier's own offset), so about 6 % of parts
       would hold REFOK low at 1.3 V while the loop regulates.
     - serious
     - A 5:6 pair (W 16 and 19.2 um), about 6.5 mV of built-in offset.
       The supply comparator, not the window, sets where REFOK falls in a
       slow drop-out, so the wider window costs no drop-out margin.
     - The startup_mismatch row (30 samples at tt), and the start-up
       release record at ss_cold, sf at 0 C and ff_hot, whose least window
       margins over 30 samples are 3.96 mV and 4.58 mV (ss_cold),
       3.38 mV and 3.98 mV (sf, 0 C) and 9.15 mV and 9.78 mV (ff_hot),
       each side of the window, with the loop in regulation.
   * - F2
     - The window pairs add about 1.1 pF to each amplifier input and can
       cost loop phase margin.
     - moderate
     - None needed.
     - The loop_stability row on the extracted core with the detectors
       drawn.
   * - F3
     - No row saw REFOK between the supply comparator's release and the
       kick, where only the window holds it low.
     - moderate
     - The drop-out bench counts every point down to 0.7 V where REFOK is
       high while tap 15 is more than 2 % low.
     - The dropout_false row.
   * - F4
     - With CLK stopped, a drop-out left the hold-off count at 48, and the
       code came back at the second edge after the clock restarted.
     - moderate
     - REFOK low clears the sampling flop and the count at once, and the
       clear is released through the sampling flop.
     - The cosimulation test's REFOK dip between two clock edges.
   * - F5
     - With no bias current the sixteenth comparator's output is set by
       leakage, and at 70 C (ff and fs) it settles at "supply fine" within
       50 us. On the analog top REFOK pulses high for 0.2 us to 2.8 us
       before the bias settles at tt, ff_hot and sf at 0 C, 1.98 V and at
       ff_hot, 1.3 V.
     - moderate
     - None in the circuit. REFOK low clears the hold-off at once, so a
       pulse cannot release the code, and a hold-off started at REFOK's
       first rise still has at least 32 us to run once the bias has
       settled.
     - The REFOK bias record (``make refok-bias``,
       doc/records/refok_bias.txt, lands_ref extracted), and the
       excess_ramp and sag rows.

Built specification
-------------------

The design was reviewed again once every row was met, from its
schematics, layout script, benches and scripts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The logic bench read a committed parameter file, so logic_bench
       kept passing on a stale model after any change to the sense pole,
       the comparator delay, the REFOK delay or the thresholds.
     - moderate
     - The logic bench lists its cells, fits the model at tt in its own
       run folder through the same procedures as the model bench, and
       fails when the fit fails.
     - The logic_bench row, whose bench now simulates the cells it lists.
   * - D2
     - The start-up cell's pull-up was always on and drew about 0.29 uA
       while the core ran, and the kick's release level moved with supply
       and corner.
     - moderate
     - A weak pull-up gated by tap 15 starts a dead core at DC and latches
       the strong pull-up on through a skewed inverter on KICK. Once the
       core runs, only the weak pull-up conducts. The review asked for at
       most 20 nA. The project's row holds 50 nA, and the cell draws
       32.3 nA in the ``.ci/run`` of commit e9fcfba.
     - The startup_idle row (``startup_na`` of the current bench), with
       the startup, startup_mismatch, ramp, sag, brownout and dropout rows
       and dropout_false at sf, 0 C in the crossings.
   * - D3
     - Rref's taps are not centred in the resistor row, because each
       string's units are numbered from left to right. A 1 % gradient
       across the row moves tap 1 by about 2 mV at VDD.
     - moderate
     - Each string's units ordered alternately from the two halves of the
       row. This is a layout repair, made when the remaining leaves are
       drawn.
     - Open, in signoff/pending.
   * - D4
     - A stale comment on the encoder's latency in the measurement code,
       missing blank lines before the README's headings, and capitalised
       sentence comments in the flow set-up, the SDC and the RTL.
     - minor
     - Corrected.
     - Read in this change.

Power-down, alert and ready
---------------------------

The power-down and alert modes were reviewed from the architecture before
they were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - EN falls 5 us after rising, before the kick is released. With the
       pull-up cut and tap 15 at 0 V, KICK keeps its charge for
       milliseconds and the kicker sinks microamps from the gate-line
       switch.
     - serious
     - KICK is held low by its own device while EN is low.
     - The off_current row, whose second low period follows a 5 us EN
       pulse, and the planted fault that leaves KICK free.
   * - M2
     - A hold device on the comparator output fights the unstarved
       output pfet, and a floating DRIVE node draws crossover current in
       the output inverter.
     - serious
     - The review proposed DRIVE pulled to VDD, holding OUT low. DRIVE is
       instead pulled to VSS by a small nfet gated by the cell's own ENB,
       so the output pfet holds OUT high with nothing to fight. SUPPLYLOW
       is then high, which lands_ref uses to clamp its regulation window's
       output while the core is off (doc/failures.rst).
     - The off_current row.
   * - M3
     - At ff, 1.98 V, 70 C, 1 nA into the mirror gate line moves threshold
       15 by about 14 mV.
     - moderate
     - A standard-threshold, narrow and long gate-line switch, with an
       off-current budget of 50 pA at that corner.
     - The record of tap 15 at ff, 1.98 V, 70 C with and without the
       switch (``make records``).
   * - M4
     - ALERT cannot tell a low supply from a monitor that is not ready,
       and code 0 is just as ambiguous.
     - moderate
     - A READY output, registered with CODE. CODE and ALERT read the
       supply only while it is high.
     - The logic_bench row (READY through power-up, hold-off, drop-out and
       EN cycles) and the logic_reset row.
   * - M5
     - THR = 15 has no hysteresis, so ALERT follows the code as it
       alternates between 14 and 15 near 1.92 V.
     - moderate
     - The exception is stated in the pin tables of the README and the
       datasheet.
     - A logic_bench case with the code alternating between 14 and 15 at
       THR = 15.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A zero-volt source between VDD and the start-up cell inside
       lands_analog_core, which no layout can hold.
     - minor
     - Removed. The current bench sums the drain currents of the cell's
       four pfets on VDD.
     - The startup_idle row.
   * - L2
     - The datasheet failed a part whose tap 15 read outside 633.6 mV to
       646.4 mV, about one sigma of mismatch.
     - moderate
     - Tap 15 is read for characterisation only.
     - The datasheet's test mode section.
