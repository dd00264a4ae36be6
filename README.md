LANDS
=====

LANDS is an always-on supply monitor macro for SKY130. It measures its own
supply, 1.3 V to 1.98 V, with a 4-bit flash converter whose fifteen
thresholds run from 1.36 V to 1.92 V in 40 mV steps, over 0 to 70 C and with
no trim. One third of VDD is compared with fifteen taps of a resistor string
fed by a current-summing bandgap, so tap k sits at (1.36 V + 40 mV (k - 1)) / 3,
from 453 mV to 640 mV. The reference keeps working at 1.3 V, where a classic
1.2 V bandgap has no headroom, because its PMOS mirrors carry no diode above
Vbe and its error amplifier senses taps at about 0.8 of each R2.

```
 VDD ──┬──────────────────────────────────────────────────┐
       │                                                  │
   lands_div ── DIV ──┐                               lands_ref ── TAP1..TAP15, REFOK
                      ├── lands_mux ── SENSE ──┐          │   └── IBIAS ── lands_bias ── NBIAS, PBIAS
 ATEST ───────────────┘    │    └── TAP15 ── ATEST         │   └── lands_startup
              TM, REFOUT ──┘                   │
                            15 x lands_cmp (SENSE against TAPk) ── THERM[15:1]
                                               │
        CLK, RST_N, REFOK ── lands_encoder (synchronisers, ones count, register) ── CODE[3:0]
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and
was made by `signoff run signoff/lands.toml` at tt (1.82 V, 27 C), ss_cold
(1.3 V, 0 C, high resistance) and ff_hot (1.98 V, 70 C, low resistance),
with the rows' own supply and temperature points. The verdict of that run
is SIGNOFF OPEN, because the rows and parts in signoff/pending are open.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| transfer_typ, each transition minus nominal | within 20 mV | 3.4 mV | tt | met |
| transfer_corners | within 70 mV | 9.9 mV | ss_cold, 70 C | met |
| ramp, settling after a 10 us ramp | 150 us | 38.5 us | ff_hot, 1.98 V | met |
| mismatch, sigma of each transition (30 samples) | 30 mV | 18.5 mV (transition 13) | tt | met |
| tempco, box method on tap 15 | 120 ppm/C | 59.1 ppm/C | ff_hot, 1.98 V | met |
| tempco_stretch | 60 ppm/C | 59.1 ppm/C | ff_hot, 1.98 V | met |
| line_stretch, tap 15 from 1.36 V to 1.98 V | within 5 mV | 0.15 mV | ff_hot | met |
| loop_stability, phase margin | at least 45 deg | 55.9 deg | ss_cold, 1.98 V | met |
| startup, settling after the supply ramp | 100 us | 64.4 us | ff_hot, 1.3 V | met |
| current, mean while converting | 8 uA | 6.25 uA | tt | met |
| atest, ATEST minus tap 15 into 1 Gohm | within 2 mV | -0.52 mV | ss_cold | met |
| tester, ATEST-ramp transitions times three minus nominal | within 70 mV | 5.0 mV | ff_hot | met |
| cmp_high, comparator high level | at least 90% of VDD | 100% | every corner | met |
| cmp_low, comparator low level | at most 10% of VDD | 0.0004% | ff_hot | met |
| sag, code above ideal below 1.36 V | 2 codes | 4 codes | ss_cold, 20 us sag | open |
| model, logic_bench, logic_reset, flow rows | | not built | | open |

The loop bench also prints the amplifier's output-floor margin (260 mV at
ss_cold, 1.3 V) and its tail voltage (142 mV at ff_hot). The record runs
in doc/records (`make records`, schematic) give tap 15 at 0.6397, 0.6410
and 0.6422 V at 0, 27 and 70 C at tt, and a shift of tap 15 from 1.8 V to
1.3 V of 0.013% at ss and 0.010% at sf, both at 0 C with low resistance.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | Always-on supply, measured and powering the macro, 1.3 V to 1.98 V |
| VSS | ground | Ground and substrate |
| CLK | input | 1 MHz conversion clock |
| RST_N | input | Asynchronous active-low reset of the encoder, held low by the domain's power-on reset while VDD is below 1.0 V |
| TM | input | Test mode, the comparators sense ATEST in place of the divider |
| REFOUT | input | With TM high, tap 15 is driven onto ATEST and the comparators sense the divider |
| ATEST | analog | Test pad, forced or read by the tester |
| CODE[3:0] | output | Number of thresholds below VDD, registered on CLK, 0 while the reference is out of regulation |

The code follows VDD with a latency of three clock cycles plus the
comparator delay. REFOK from the reference's regulation detector is
synchronised like the comparator outputs and forces code 0 while low, so a
reference that has dropped out never reports a good supply.

## Blocks

| Cell | Entry | Contents |
|---|---|---|
| lands_ref | xschem | pnp_05v5 pair 1:24, R1 of 13 units, two R2 of 95 units tapped at 75, subthreshold nfet_01v8_lvt error amplifier, pfet_01v8_lvt mirrors, 48-unit Rref with TAP1 to TAP15, 200 nA bias copy, regulation detector |
| lands_startup | xschem | Kicks the mirror gate line low until tap 15 rises |
| lands_bias | xschem | NBIAS and PBIAS for the comparators from the 200 nA copy |
| lands_div | xschem | Three equal res_high_po legs of 0.6 Mohm, 1 uA at 1.82 V |
| lands_mux | xschem | lvt transmission gates with their own gates and inverters for TM and REFOUT |
| lands_cmp | xschem | Five-transistor OTA with a subthreshold nfet_01v8_lvt pair, two current-starved stages tripping from the VDD side, output inverter |
| lands_analog | SPICE | Analog top with fifteen comparators and estimated wire loads |
| lands_encoder | SystemVerilog | Two-flop synchronisers, ones count, registered code |

The schematics are written by xschem/generate.tcl and committed beside it.
Every resistor is res_high_po_0p69, one unit 0.69 um by 27.2 um (the
divider uses 40.8 um segments).

## Running

The kit is read from `$PDK_ROOT/sky130A`. The tools used are ngspice 45 with
its d_cosim code model and Icarus Verilog (the encoder runs under d_cosim in
the whole-circuit benches), xschem, Tcl 8.6 and GNU make. The sign-off
command `signoff` is a tool that the project needs. It judges every row of
the specification, and only its verdict SIGNOFF PASS is signed off.

On a fresh machine two commands do all the set-up:

```
make transfer     # VDD sweep at typical, 27 C: the fifteen transitions and the code
.ci/run           # build, signoff run on each configuration, pending list, own tests
```

The project's own tests are `make test`: the measurement scripts against
known cases in tests/cases, and the encoder's port order under d_cosim.
Longer runs outside CI are `make records` (the reference alone over
temperature, and its drop-out at ss and sf, 0 C, low resistance), recorded
in doc/records.

## Open items

Rows not met yet and parts not built yet are listed in signoff/pending,
which CI prints. Design failures met on the way are in doc/failures.rst and
the design review's findings in doc/design_review.rst.
