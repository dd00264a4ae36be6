Design failures
===============

Each failure met while designing LANDS, with its cause and its fix. Figures
come from schematic runs at the corner named.

Amplifier tail latched off
--------------------------

The amplifier tail is biased from the mirror gate line. In the first
start-up cell the pull-up on the kicker's gate was a ten-device pfet stack
with its gate on VSS, so it kept about 100 nA flowing and the kicker held
the gate line low after the core had started. The tail then read the wrong
current and the loop settled with the amplifier starved. The pull-up gate
now sits on tap 15, so the pull-up weakens as the reference comes up, and
the release is sensed on tap 15 as well.

Gate line dragged to the tail
-----------------------------

With the tail bias device at four times the load's current density, the
mirror gate line could be pulled down to the tail node at 1.3 V. The tail
bias (M5) now runs at the load's density.

Systematic offset from short loads
----------------------------------

Amplifier loads of W/L 2/80 put the pair at 0.45 mV of systematic offset,
about 2 mV on tap 15. The loads now run at the mirror's current density
(four W 4, L 20 devices in series).

Tap 15 high with R2 of 94 units
-------------------------------

With 94 units in each R2 the top tap sat 3.5 mV high at typical. R2 is now
95 units, with the amplifier taps at unit 75 of each.

Loop gain read with the wrong sign
----------------------------------

The first loop bench combined the voltage and current injection runs of
Tian's method with their roles swapped, which gave a loop gain of exactly
-1 at every frequency. The return ratio is now taken as
T = -(Vx + Ix) / (1 + Vx + Ix), with Vx read from the voltage run and Ix
from the current run.

Comparator shoot-through
------------------------

A single current-starved stage drove a plain inverter with a slow edge,
which drew crossover current for microseconds on every transition. A second
starved stage now sits between the first stage and the output inverter.

Unknown codes at 0.6 V in the sag bench
---------------------------------------

In the first sag runs the encoder's reset followed VDD through a resistor,
so at 0.6 V the comparator outputs and REFOK sat between the bridge's
logic levels and the code went unknown (7.5 in the sag run at tt). No
CMOS logic in the always-on domain works at 0.6 V, and that domain's
power-on reset holds it there. The whole-circuit benches that take VDD
below 1 V (sag and ramp) now drive RST_N from a power-on reset of the
domain that is released above 1.0 V.

Stale codes in the fast sag
---------------------------

In the 20 us sag VDD falls by 138 mV/us, and the sag row allows the code to
trail VDD by the converter's 4 us latency. The first design read 9 codes too
high at tt (10 at ss_cold). Two causes were found in a step run of the
whole circuit.

Tap 15 fell by 42 mV while VDD fell, with the mirror gate line tracking VDD
exactly. The start-up pull-up had ten gates on tap 15 over an n-well at VDD,
about 0.5 pF of coupling into a 640 kohm node. The pull-up gates now sit on
VSS and the release device MD is widened (W/L 4/1), so that it outruns the
pull-up once tap 15 passes about 60% of its value. The droop fell to about
15 mV and the sag run gave 8 codes.

SENSE trailed VDD/3 by 1.7 us, because the divider's 800 kohm drove the
fifteen comparator inputs (a pole at 92 kHz), and the comparators took about
2 us to switch at 80 nA of OTA tail. The divider is now 1.8 Mohm, the
comparator pair 2/5 in place of 4/5, and the bias copy to lands_bias 200 nA
in place of 100 nA. The sense pole moved to 305 kHz, the supply current at tt
rose from 4.8 uA to 6.3 uA, and the sag run gave 3 codes at tt.

The remaining droop of taps 1 and 15 is 2.7% over the 7 us fall, the same
share on every tap, so it is the branch current. A 3 pF lvt MOS capacitor
from the mirror gate line to VDD was tried, and it moved tap 15 by less than
1 mV in the same step run, so the loss is the mirrors' drain-voltage
dependence, which the loop corrects only at its 19 kHz crossover. The
capacitor was not kept, and the row stays open with its best figure.

Code 15 during power-up
-----------------------

REFOK came from one detector pair with a 10 mV built-in offset, so it rose
as soon as the loop current was near its value. At power-up the comparator
bias and the taps were still settling and the reference overshot, and a
10 us ramp to 1.3 V read code 15 for several cycles (ramp bench, tt and
ss_cold). REFOK now needs the amplifier inputs inside a window of about
3.5 mV in both directions and a supply comparator on the comparators' own
bias lines, and the encoder holds the code at 0 for 48 cycles after the
sampled REFOK rises. The excess codes of the ramp bench are 0 at tt,
ss_cold and ff_hot.

REFOK blind to the mirror headroom at ff_hot
--------------------------------------------

In a DC sweep of the analog top at ff_hot, tap 15 was 1.4 % low at 0.9 V
while the amplifier inputs differed by only 0.13 mV. M3 drives Rref at
0.64 V, above the emitters at 0.58 V when hot, so it leaves saturation
first and the loop cannot see it. No detector on the loop error can catch
this. A sixteenth comparator now compares tap 1 with a divider tap at 35 of
90 segments and holds REFOK low below 1.166 V, above the drop-out of every
corner (0.87 to 0.98 V in the drop-out bench).

Sag latency
-----------

With two synchroniser flops and the registered code, the converter trailed
VDD by three cycles plus the analog delay, and the 20 us sag read up to
4 codes above ideal (ss_cold). One sampling flop per input brought the
latency to two cycles plus the analog delay, and the sag bench read 1 code
at tt and ss_cold, judged at every instant of both sags. With the
comparator's delay about halved (tail headroom below), it reads 0 at every
corner.

Zero-current state in the block-alone bench
-------------------------------------------

The analog configuration's bench drives lands_ref without lands_startup,
and a 1 uA pull on the gate line for 20 us made the core overshoot (tap 15
near 1.76 V) and fall back to its zero-current state after the release,
ending with tap 15 at 62 mV. The bench now pulls 0.3 uA and fades the pull
out over 50 us, and the extracted core settles at 641 mV at every corner.

Latch-up spacing in the first layout
------------------------------------

The first drawn core had nfet diffusion in the bottom row more than 15 um
from a substrate tap (41 LU.2 markers in the KLayout deck). A substrate tap
strip now runs over that row, broken around the detector's pfet well.

Split amplifier inputs in the first layout
------------------------------------------

The detector's straps on the shared tracks did not reach the core's
segments, so LVS found VA, VB and KS split into separate nets. The straps
now run to the drops of the routing corridor.

Tap 15 switch too resistive at ss_cold
--------------------------------------

The first T switch on the tap 15 path had a standard nfet and a W 2 lvt
pfet next to TAP15, about 1 Mohm at 1.3 V and 0 C, because the pfet's well
at VDD back-biases it and the standard nfet has almost no gate drive at
0.64 V. The atest error reached -1.18 mV. The inner pfet is now W 10 and
the outer W 4, and the error is -0.74 mV.

Slow sense pole with a larger comparator pair
---------------------------------------------

A 20 um2 comparator pair (W 10, L 2) gave the tail headroom at tap 1 but
roughly doubled each comparator's input capacitance, and the sense pole
fell from 300 kHz to 188 kHz. The pair is now W 8, L 1.25 in two fingers
at the old 10 um2, with 31 mV of tail headroom at ss_cold and 1.36 V and
the sense pole at 323 kHz. The mismatch sigmas at tt did not grow.

Comparator bench delay understated
----------------------------------

The comparator bench loaded SENSE with 0.2 pF and fed its taps through
150 kohm, which hid about 0.25 us of delay. It now loads SENSE with 0.7 pF
for the other fourteen inputs and their wire, and takes its taps from a
48-unit res_high_po string.

REFOK high near 0.88 V at sf, 0 C
---------------------------------

In the crossing runs (``make crossings``) the drop-out sweep at sf, 0 C
left REFOK high from about 0.885 V to 0.87 V, where the core sits at about
40 % of its current. The loop error there is under 3 mV, so the window
reads regulation, the supply comparator no longer works, and the kick's
ten-device pull-up is too weak at that supply to raise KICK against the
release device. This lies below the 1.0 V at which the domain's power-on
reset holds the encoder. The pull-up is now four devices (about 290 nA at
1.82 V and 37 nA at 1.3 V, tt), which raises KICK there. The drop-out
sweep at sf, 0 C then shows no point with REFOK high and tap 15 more than
2 % low, and every bench of ``make crossings`` passes at the eight
crossing corners with the changed cell (doc/records/crossings.txt).

Model fit with the loop open
----------------------------

The first reference deck of the model fit left the amplifier output (EAO)
apart from the mirror gate line (PG), which lands_analog ties together.
With the loop open every tap followed VDD (tap 15 at 1.9 V on a 1.93 V
supply), and the comparator deck found no offset. Both fit decks now tie
EAO to PG.

Comparator offset from a dc sweep
---------------------------------

A dc sweep of the comparator input in 0.1 mV steps needed gmin stepping at
nearly every point and took about four minutes a common mode. The fit now
ramps the input 10 mV either side of the tap and back through the
divider's 0.4 Mohm and 0.7 pF, and takes the mean of the two crossings,
which cancels the delay. It runs in seconds.

Fit output in the project root
------------------------------

ngspice writes its tables into its working folder, so the first fit runs
left reference.dat and the offset tables in the project root. The fit
script now changes into the run folder before it starts ngspice.

No dead-core point above 0.5 V
------------------------------

The fit first placed the model's dead core where tap 15 falls to 5 % of
its value, which the sweep never reaches above 0.5 V (8.7 mV at 0.51 V,
tt). The model's fall below drop-out is now a line through the 1 % point
and the point where tap 15 is at half its value.

Model reader in Icarus
----------------------

Icarus 13 rejected a case statement on a string and an associative array
indexed by string inside a task. The parameter reader uses an if chain and
counts the values read, so a missing or repeated name stops the run.

Flow port buffers
-----------------

The stock flow's buffer_ports picked sky130_fd_sc_hd__clkdlybuf4s50_1, a
delay cell of 3.9 ns at the slow corner, for all 21 ports. The config now
names buf_2 (BUFFER_PORTS_ARGS), which also cut the area from 1500 um2 to
1391 um2. The timing script treats a check_setup report of unconstrained
inputs as an error, so a missing input delay cannot show up as good slack.

Logic bench forces
------------------

Icarus rejected a force from inside a task onto the model's internal
nets, so the logic testbench forces the encoder's THERM and REFOK ports,
which are the same nets. A check that the fitted thresholds were in order
stopped the bench on a valid model, because the expected code only counts
the thresholds below VDD; it was removed.

Schematic export without a display
----------------------------------

xschem refused PNG export without an X server, and its SVG export used a
fixed view. ``make schematics`` frames the SVG from the sheet's bounding
box and converts it with rsvg-convert. While the cells were redrawn, a
gate line run straight through a row of kit transistors would also have
joined each bulk pin on the same line, because xschem connects a pin
anywhere along a wire; the gate line now runs above the sources with
short drops to each gate.

REFOK following a low supply in the fit
---------------------------------------

At ff_hot the fit stopped with REFOK rising before the supply reached its
trip. Below about 0.3 V the REFOK gate's output follows the supply, so its
first crossing of half the supply came within the first microsecond of the
ramp. The fit now seeks REFOK's rise only after the supply has passed the
trip, and fails if REFOK is already high there.

Model bench time-out in CI
--------------------------

In two CI runs the model bench's whole-circuit run made no progress after
its operating point and was stopped at the time-out, while the same deck
finished in 3 minutes in other runs. The log of the second, the CI run of
commit 318acdb, showed the cause, and the first had the same symptom.
ngspice lowercases the d_cosim model card, so the path to the encoder
image failed wherever the clone's path held capital letters, as a mktemp
folder does. Icarus could not open the
image, the co-simulator came up with no ports and ngspice hung. The fit
script now reaches the image through a link named encoder.vvp in the run
folder, and fails at once when the image is missing. ngspice and the
image also get /dev/null as stdin, which was the first repair tried.

REFOK gate drawing current after a short enable
-----------------------------------------------

With EN taken low 5 us into a start-up, the window's output OKHIGH was
left undriven and drifted through mid-supply over hundreds of
microseconds, so the REFOK gate drew up to 5.9 uA by the end of a 100 us
power-down (enable bench, tt, 1.82 V). The comparators now hold OUT high
in power-down, so SUPPLYLOW is high, and a 0.42/1 nfet in lands_ref (MSL)
clamps OKLOW from SUPPLYLOW. The core's layout script places MSL beside
the window's small devices. It first sat 1 um further left, where its
drain line broke the metal-2 spacing to MDLD's drain line although the
script's own clearance check passed it by 5 nm, so it was moved.

Weak start-up pull-up unable to kick at low supply
--------------------------------------------------

The always-on 290 nA pull-up of the start-up cell was replaced by a weak
pull-up gated by tap 15 that latches the strong one on through an
inverter on KICK. With high-threshold devices in the weak pull-up the core
was no longer kicked below about 0.8 V, and REFOK read high at ss_cold
from 0.78 V to 0.80 V (dropout bench, six false points). Low-threshold
devices cleared ss_cold, but at sf, 0 C the kicker's release device still
outran the weak pull-up near 0.88 V, with tap 15 at 0.19 V, and REFOK read
high at three points (dropout bench, crossings configuration). The
inverter on KICK is now skewed (pfet 0.42/4, nfet 2/0.5), so the weak
pull-up need only lift KICK a little before the strong one latches on,
which gave no false point at sf, 0 C. A narrower release device (2/1 in
place of 4/1) alone left two.

Simulator limits on long pfets at ss
------------------------------------

Standard-threshold pfets of L = 20 um and high-threshold pfets of L of
8 um or more stopped the simulation at ss with "Pclm not positive". The
power-down devices use L of at most 15 um (standard threshold) and 6 um
(high threshold).

Reset test left on the old ports
--------------------------------

The encoder's reset test still connected only the old ports, so EN and THR
floated and ALERT and READY were never checked. It now drives EN and THR
and counts ALERT and READY among the outputs that must be known after
reset.

Logic bench on a stale model
----------------------------

The logic bench judged the committed parameter file of the model fitted at
tt, and while the leaves gained their power-down devices the fitted REFOK
delay moved from 36.1 us to 29.2 us. The bench now fits the model in its
own run folder through the model bench's procedures, and fails when the
fit fails.

CPU time of CI read as zero
---------------------------

The CI script first printed its CPU time with ``times`` in a pipeline,
where the shell runs it in a subshell whose own times are zero. It now
writes ``times`` to a file from the script's own shell and reads that.

CI over its CPU budget
----------------------

The clean-clone ``.ci/run`` of commit 8e237b8 printed 192.7 CPU-minutes,
against 120 while the leaves are schematics. Contention was first blamed,
because a start-up run inside CI took about 64 s against 35 s alone, and
CI was cut to four runs at a time. That comparison set runs at 1.82 V
against one at 1.3 V. At 1.82 V the comparators switch through the slow
ramp, and at four runs at a time the thirty mismatch start-up runs at tt
took 67 s to 84 s each, against 28 s to 32 s for the runs at 1.3 V.
Thirty mismatch runs took 3.2 CPU-minutes at four at a time and 3.3 at
eight, so CI is back to signoff's default.

The ``signoff run`` of signoff/lands.toml alone took 201.5 CPU-minutes at
commit 6b9dad6. Most of it went to the start-up runs (42 minutes) and to
the clocked whole-circuit benches, where the 1 MHz clock's edges force
about 34 time points a microsecond against about 7 with the clock held.
These changes bring it down:

- The KLU solver, which gives the same figures in 65 % to 75 % of the
  time of ngspice's own sparse solver.
- Transfer and tester sweeps at 2 mV/us in place of 1 mV/us.
- Shorter holds between events in the ramp bench (860 us to 570 us), the
  sag bench (2700 us to 2430 us) and the brown-out bench (500 us to
  410 us).
- ngspice's default reltol of 1e-3 in the start-up, ramp, sag, brown-out
  and mismatch benches, which halves the start-up and mismatch runs.
- The line bench's DC sweep in 20 mV steps in place of 10 mV, with 1.36 V
  and 1.98 V still on the grid, because each point needs gmin stepping.
- Steps of up to 50 ns in place of 10 ns in the model fit's sense deck,
  which moved the fitted sense pole by 0.2 %.

A 5 us step limit on the start-up bench was tried and dropped, because it
moved the settling time at ff_hot, 1.98 V from 68.95 us to 74.71 us, while
reltol 1e-3 with 1 us steps gave 69.33 us. A 0.5 us step limit on the
mismatch bench moved no transition by more than 0.01 mV and is kept. The
enable bench keeps reltol 1e-4, because 1e-3 moved the off current at tt
from 6.35 nA to 6.46 nA. Against the run of commit 6b9dad6, the worst
transfer_corners figure moved from 11.44 mV to 11.94 mV and the tester's
from 5.5 mV to 6.0 mV, because the clock reads a 2 mV/us sweep in 1 mV
steps, and the worst mismatch sigma from 20.11 mV to 20.14 mV. The
clean-clone ``.ci/run`` of commit e9fcfba printed 107.6 CPU-minutes.

Ideal source inside the analog top
----------------------------------

lands_analog_core fed the start-up cell through a zero-volt source so that
the current bench could read the cell's current. It was a short and moved
no figure, but no layout can contain it and the drawn top would fail LVS
against it. The cell is now wired to VDD, and the current bench sums the
drain currents of its four pfets whose sources sit on VDD. The current
bench at tt (``signoff sim``, lands_ref extracted, the other blocks
schematic) gave 32.350 nA this way against 32.354 nA through the source.
The difference is the n-well leakage of the stacked pull-ups, which is
left out.
