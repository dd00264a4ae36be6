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
