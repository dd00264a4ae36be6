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
       │              ├── lands_mux ── SENSE ──┐          │   └── IBIAS ── lands_bias ── NBIAS, PBIAS
       │ ATEST ───────┘    │    └── TAP15 ── ATEST        │   └── lands_startup ── KICK, PG switch
       │     TM, REFOUT ───┘                   │          │
       │                    15 x lands_cmp (SENSE against TAPk) ── THERM[15:1]
       └── DIVLOW ───────── lands_cmp (TAP1 against DIVLOW) ── SUPPLYLOW ── lands_ref
                                               │
   EN ── lands_div, lands_startup, lands_bias, every lands_cmp, lands_encoder
                                               │
   CLK, RST_N, EN, REFOK, THR[3:0] ── lands_encoder (sampling flop, hold-off, ones count, alert, register) ── CODE[3:0], ALERT, READY
```

## Results

Every figure below was made by the `.ci/run` of commit e9fcfba on a clean
clone with an empty HOME, with `signoff run signoff/lands.toml` at tt
(1.82 V, 27 C), ss_cold (1.3 V, 0 C, high resistance) and ff_hot (1.98 V,
70 C, low resistance) and the rows' own supply and temperature points. In
that configuration lands_ref is the extracted layout (capacitance only)
and every other block is its schematic. The verdict is SIGNOFF PASS, with
all 44 rows met and the five planted faults of signoff/lands.toml caught.
`signoff run signoff/lands_ref.toml` (the drawn core alone) gave SIGNOFF
PASS in the same run. The run took 17 minutes on 8 cores and printed
107.6 CPU-minutes, under the 120 that CI is held to while the leaves other
than lands_ref are schematics (180 once every leaf and the macro are
extracted), so that a 2-core machine lands within 120 minutes. The full
table with least, typical and greatest values is in the datasheet
(doc/datasheet.rst).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| transfer_typ, each transition minus nominal | within 20 mV | 4.93 mV | tt | met |
| transfer_corners | within 70 mV | 11.94 mV | ss_cold, 70 C | met |
| ramp, settling after a 10 us ramp | 150 us | 88.5 us | ff_hot, 1.98 V | met |
| excess_ramp, code above the ideal code of the last 4 us | 2 codes | 1 | ss_cold, 1.98 V | met |
| sag, the same through sags to 0.6 V in 2 ms and 20 us | 2 codes | 1 | ss_cold, 1.98 V | met |
| brownout, the same through a sag to 0.9 V with RST_N high | 2 codes | 1 | tt, 1.98 V | met |
| mismatch, sigma of each transition (30 samples) | 30 mV | 20.1 mV (transition 15) | tt | met |
| tempco, box method on tap 15 | 120 ppm/C | 59.1 ppm/C | ff_hot, 1.98 V | met |
| tempco_stretch | 60 ppm/C | 59.1 ppm/C | ff_hot, 1.98 V | met |
| line_stretch, tap 15 from 1.36 V to 1.98 V | within 5 mV | 0.15 mV | ff_hot | met |
| loop_stability, phase margin | at least 45 deg | 51.1 deg | ss_cold, 1.98 V | met |
| startup, settling after the supply ramp | 100 us | 69.3 us | ff_hot, 1.98 V | met |
| startup_mismatch (30 samples) | 100 us | 67.4 us | tt | met |
| current, mean while converting | 8 uA | 6.66 uA | tt | met |
| atest, ATEST in REFOUT mode minus tap 15 in normal mode, 1 Gohm load | within 2 mV | -0.74 mV | ss_cold | met |
| model, model transition minus transistor transition | within 5 mV | -0.47 mV | tt | met |
| logic_bench, failed checks of the testbench around the model | 0 | 0 | | met |
| logic_reset, unknown or wrong output bits after reset | 0 | 0 | | met |
| flow_setup, worst setup slack, 5 % derate | at least 0 | 484.2 ns | ss_n40C_1v28 | met |
| flow_hold, worst hold slack, 5 % derate | at least 0 | 0.191 ns | ff_n40C_1v95 | met |
| flow_route, detailed-route violations and unrouted nets | 0 | 0 | | met |
| dropout_vdd, VDD with tap 15 1% low | at most 1.25 V | 0.981 V | ss_cold | met |
| dropout_refok, REFOK's fall above the tap's 2% point | at least 0 | 203 mV | ss_cold | met |
| dropout_false, points with REFOK high and tap 15 2% low | 0 | 0 | every corner | met |
| cmp_tail, tail headroom at tap 1, 1.36 V | at least 0 | 31.2 mV | ss_cold | met |
| cmp_high, comparator high level | at least 90% of VDD | 100% | every corner | met |
| cmp_low, comparator low level | at most 10% of VDD | 0.0004% | ff_hot | met |
| tester, ATEST-ramp transitions times three minus nominal | within 70 mV | 6.0 mV | ff_hot | met |
| off_current, supply current over the last 50 us of each 100 us with EN low | at most 20 nA | 6.35 nA | tt | met |
| wake, EN rise to a settled code with READY high | at most 150 us | 86.5 us | ff_hot, 1.3 V | met |
| excess_enable, code above ideal through EN cycles | 2 codes | 0 | every corner | met |
| alert_hysteresis, THR = 7 | 30 to 50 mV | 43.25 mV | tt | met |
| startup_idle, start-up cell current with the core running | at most 50 nA | 32.4 nA | tt | met |
| tap15 of the drawn core alone (signoff/lands_ref.toml) | 633.6 to 646.4 mV | 641.4 mV (least 640.7 mV) | ff_hot | met |

The planted faults, each applied to a copy by signoff, were caught as
follows: disable_startup (the kicker's gate on VSS) by the startup row,
divider_leg_short (the divider's lower leg one segment short) by
transfer_typ at 48.9 mV, ones_count_short (THERM[15] left out of the ones
count) by logic_bench with 247 failed checks, alert_no_hysteresis (ALERT
cleared as soon as the code reaches THR) by logic_bench with 85 failed
checks, kick_hold_vss (KICK's hold-down device gated by VSS) by
off_current at 1374 nA, and r1_unit_short (R1 one unit short in the
layout) by LVS of signoff/lands_ref.toml.

The off current at the other corners, printed by the same bench, is at
most 35 nA at ff_hot, 1.98 V, 12.9 nA at ff_hot, 1.3 V and under 1 nA at
1.3 V at tt and ss_cold. The atest row's reference tap is taken with TM
and REFOUT low, which is stricter than the row's wording, so that leakage
in REFOUT mode counts. The mismatch sweep runs from 1.26 V to 2.02 V,
because one sample's transition 15 lies near 1.96 V, where the comparator
delay carries its upward trip past a 1.98 V peak.

The benches use ngspice's KLU solver. The transfer and tester sweeps run
at 2 mV/us, which the 1 MHz clock reads in 1 mV steps, and the start-up,
ramp, sag, brown-out and mismatch benches run at ngspice's default reltol
of 1e-3 in place of the project's 1e-4. The figures that these choices
moved are given in doc/failures.rst, under CI over its CPU budget.

The record runs in doc/records (``make records``, schematic) give tap 15
at 0.6396, 0.6410 and 0.6422 V at 0, 27 and 70 C at tt (reference alone),
a shift of tap 15 from 1.8 V to 1.3 V of 0.013% at ss and 0.010% at sf
(0 C, low resistance), no measurable threshold shift from the ATEST pad at
either rail at ff, 70 C (under 1 uV), 0.07 pA through the gate-line
switch at ff, 1.98 V, 70 C, moving tap 15 by 0.0003 mV, and a start-up
after an EN rise within 64.1 us to 70.2 us over 30 mismatch samples at tt
(lands_ref extracted). The crossings (``make crossings``, doc/records/crossings.txt, EN held
high) were rerun on this design, and every row held there is met at every
crossing corner, with dropout_false 0 at sf, 0 C. The model records (doc/records/model_*.txt,
doc/records/thresholds.txt) were made before the power-down devices and
were not rerun. The model row above fits the model afresh in its own run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | Always-on supply, measured and powering the macro, 1.3 V to 1.98 V |
| VSS | ground | Ground and substrate |
| CLK | input | 1 MHz conversion clock |
| RST_N | input | Asynchronous active-low reset of the encoder |
| EN | input | Enable, active high. Low powers the analog part down and acts on the encoder as REFOK low |
| THR[3:0] | input | Alert threshold code, sampled on CLK. 0 disables ALERT |
| TM | input | Test mode, the comparators sense ATEST in place of the divider |
| REFOUT | input | With TM high, tap 15 is driven onto ATEST and the comparators sense the divider |
| ATEST | analog | Test pad, forced or read by the tester, isolated by clamped T switches in normal mode |
| CODE[3:0] | output | Number of thresholds below VDD, registered on CLK, 0 while the reference is not ready |
| ALERT | output | High while the code is below THR, with one code of hysteresis (none at THR = 15), registered with CODE |
| READY | output | Reference ready and hold-off ended, registered with CODE. CODE and ALERT read the supply only while it is high |

RST_N is assumed to come from the always-on domain's power-on reset, which
holds it low while VDD is below 1.0 V. Above that, REFOK and the hold-off
alone keep the code fail-safe, which the brown-out bench checks with RST_N
held high through a sag to 0.9 V.

The code follows VDD with a latency of two clock cycles plus the sense and
comparator delay (about 1 us). REFOK is high only while the amplifier
inputs of the reference sit within a window of about 6.5 mV of each other,
the supply is above 1.166 V as read by a sixteenth comparator on the
comparators' own bias lines, and the start-up kick has ended. REFOK low
clears the hold-off at once and forces code 0 from the next clock edge.
The code stays 0 until the sampled REFOK has been high for 48 cycles,
which outlasts the reference's settling after power-up and sags. With CLK
stopped the code holds, and it is valid from the second edge after CLK
restarts.

With EN low the mirror gate line is pulled to VDD, the start-up pull-ups
are cut and KICK is held low, NBIAS and PBIAS go to their rails, and the
divider is cut from VDD by a series switch. Each comparator's DRIVE node is
pulled to VSS, so its output inverter holds OUT high with nothing to fight.
SUPPLYLOW is then high too, and inside lands_ref it clamps the regulation
window's output (MSL), so the REFOK gate cannot drift through its threshold
while the core is off. The encoder treats EN low as REFOK low, so the hold-off is
cleared at once and the code is 0 from the next clock edge. After EN rises
the core starts again from zero current and READY returns once REFOK has
been high for the hold-off.

ALERT is registered on the same edge as CODE. It rises at the edge where
the new code is below THR and falls at the edge where the new code is
THR + 1 or more, which gives one code (40 mV) of hysteresis. THR = 0 holds
ALERT low. At THR = 15 there is no code above the threshold, so ALERT falls
at code 15 and has no hysteresis: with VDD near 1.92 V it follows the code
as it alternates between 14 and 15. READY is the encoder's ready (REFOK and
EN sampled high and the hold-off ended). While it is low, CODE is 0 and
ALERT is high for any THR above 0, so neither says anything about the
supply.
After reset CODE, ALERT and READY are 0.

## Blocks

| Cell | Entry | Contents |
|---|---|---|
| lands_ref | xschem, drawn in Magic | pnp_05v5 pair 1:24, R1 of 13 units, two R2 of 95 units tapped at 75, subthreshold nfet_01v8_lvt error amplifier, pfet_01v8_lvt mirrors, 48-unit Rref with TAP1 to TAP15, 200 nA bias copy, regulation window with its power-down clamp (MSL) and the REFOK gate |
| lands_startup | xschem | Kicks the mirror gate line low until tap 15 rises, through a weak pull-up gated by tap 15 that latches a strong one on. In power-down it holds the gate line at VDD and KICK low |
| lands_bias | xschem | NBIAS and PBIAS for the comparators from the 200 nA copy, 100 nA a branch, clamped to their rails in power-down |
| lands_div | xschem | Three equal res_high_po legs of 0.6 Mohm, 1 uA at 1.82 V, with DIVLOW at 35 of 90 segments, cut from VDD by a series pfet in power-down |
| lands_mux | xschem | Transmission gates with their own gates and inverters for TM and REFOUT, ATEST behind T switches clamped to VSS in normal mode |
| lands_cmp | xschem | Five-transistor OTA with a subthreshold nfet_01v8_lvt pair, two current-starved stages tripping from the VDD side, output inverter, OUT held high in power-down |
| lands_analog | SPICE | Analog top with fifteen threshold comparators, the supply comparator for REFOK and estimated wire loads between the blocks |
| lands_encoder | SystemVerilog | One sampling flop an input, hold-off counter, ones count, alert with hysteresis, registered CODE, ALERT and READY |

The leaf cells are drawn in xschem with wires, the resistor strings, the
pnp pair and the series stacks as bus instances. Every resistor is res_high_po_0p69, one unit 0.69 um by 27.2 um (the
divider uses 40.8 um segments).

## Layout

lands_ref is drawn by layout/lands_ref.tcl, a Magic script run in batch
(`make layout`, output in build/layout). It measures 301.1 um by 96.2 um
(28,969 um2). The 255 resistor units (251 and two dummies at each end) lie
in one row in one orientation, with R1, both R2 and Rref spread evenly and
mirrored about the centre, so that their centroids agree within 0.03 um.
The pnp units form a 5 x 5 array with Q1 at the centre. The mirrors are
placed M1 M2 M3 M4 M3 M2 M1 behind a dummy, and the amplifier pair and
loads in ABBA order. The core passes DRC in both decks and LVS in
signoff/lands_ref.toml, and every bench of signoff/lands.toml simulates it
extracted (capacitance only).

![lands_ref as drawn](doc/lands_ref.png)

The plot is rendered by layout/render.py with KLayout's Python module
(`make doc/lands_ref.png`).

The encoder goes through the kit's stock OpenROAD flow on sky130hd
(flow/config.mk, flow/lands_encoder.sdc, `make flow`). In the sign-off run
named above it takes 1612.8 um2 of placed standard cells (109 cells from
synthesis, 28 flops), with 484.2 ns of setup slack and 0.191 ns of hold
slack at the worst of
ss_n40C_1v28 and ff_n40C_1v95 under a 5 % derate, and no route violation.
The other analog blocks are not drawn.

## Running

The kit is read from `$PDK_ROOT/sky130A`. The tools used are ngspice 45 with
its d_cosim code model and Icarus Verilog (the encoder runs under d_cosim in
the whole-circuit benches), xschem, Magic, Netgen and KLayout, Tcl 8.6 and
GNU make. The sign-off command `signoff` is a tool that the project needs.
It judges every row of the specification, and only its verdict SIGNOFF PASS
is signed off.

On a fresh machine two commands do all the set-up:

```
make transfer     # VDD sweep at typical, 27 C: the fifteen transitions and the code
.ci/run           # build, signoff run on each configuration, pending list, own tests
```

`make all` writes the netlists, the encoder's Icarus image and the drawn
core's GDS. signoff/lands.toml judges the whole macro (kind models, with
lands_ref extracted), and signoff/lands_ref.toml the drawn core alone (kind
analog: DRC, LVS and tap 15 at each corner). The project's own tests are
`make test`: the measurement scripts against known cases in tests/cases,
the encoder under d_cosim through the benches' bridge harness, the flow's
report readers, the logic runner's summary reader, the model fit's
procedures and the datasheet's table generator.

Longer runs outside CI are recorded in doc/records, each file saying which
target wrote it:

| Target | Runs |
|---|---|
| `make records` | The reference alone over temperature at tt, its drop-out from 1.45 V to 1.2 V at ss and sf, 0 C, low resistance, the mux leakage and the gate-line switch's pull on tap 15 at ff, 70 C (schematic), and the start-up after an EN rise over 30 mismatch samples at tt (lands_ref extracted) |
| `make crossings` | The cmp, atest, line, loop, startup, dropout and ramp benches at ss and ff at 1.3 V, passives against transistors, and sf and fs at 0 C and 70 C (lands_ref extracted) |
| `make doc/lands_ref.png` | The plot of the drawn core |
| `make model CORNER=tt` | The model fitted at one corner and held against the whole circuit; writes doc/records/model_CORNER.txt (tt, ss_cold and ff_hot are recorded) |
| `make thresholds` | The model fitted at tt, ss_cold and ff_hot over 0 to 70 C in 5 C steps, each on a VDD sweep from 1.3 V to 1.98 V |
| `make sensitivity` | Each reference device's 1 mV threshold step and each resistor group's 1 % change, referred to VDD, with the mismatch sigma they predict (schematic, tt) |
| `make startup-release` | Start-up over 30 mismatch samples at ss_cold, sf at 0 C and ff_hot, with the core current at the kick's release |
| `make refok-bias` | The sixteenth comparator unbiased at the corners, and the bias settling against REFOK at power-up |
| `make noise` | The threshold noise estimate from `.noise` of the reference, a comparator and the divider (schematic, tt) |
| `make datasheet` | The plots of doc/datasheet.rst, from bench runs outside CI, the mean current against the enable period through scripts/duty.tcl |
| `make schematics` | The schematic figures of the comparator and the reference core |

The logic has its own targets: `make logic` fits the model at tt from
the transistor netlists, then runs the self-checking testbench around it
and the encoder's reset test in Icarus, and
`make flow` takes the encoder through the kit's OpenROAD flow on sky130hd
and times it at ss_n40C_1v28 and ff_n40C_1v95. Both are command benches of
signoff/lands.toml too.

## Open items

signoff/pending, which CI prints, holds no row of the specification:
every row is met in the sign-off run named above. It holds one item of
the project. Rref's taps are not yet centred in the resistor row (the
design review's D3), a layout repair for lands_ref.
The datasheet is doc/datasheet.rst. Design failures met on the way are in
doc/failures.rst and the design review's findings, with the test or run
that covers each, in doc/design_review.rst.
