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
     - The startup bench at every corner; the 30-seed start-up run is not
       built yet.
   * - R7
     - The mismatch budget left out the amplifier load and the PTAT gain of
       an M1 to M2 mismatch, summing 24 to 26 mV against 30 mV.
     - moderate
     - Loads at mirror density with 320 um2 a side, mirrors of 400 um2,
       resistor units 0.69 um wide.
     - The mismatch rows; the per-device sensitivity run is not built yet.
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
fast supply sags. The analog supply current at tt is now 6.25 uA against
the 5.9 uA of the reviewed plan and the 8 uA limit. This change has not yet
had a review of its own.
