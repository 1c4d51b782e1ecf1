Design notes
============

Each entry records a design failure met while building Rancap, its cause and
its fix.

Front-end CMFB switch charge
----------------------------

The first cmfb_sc moved the input common mode by 2.7 mV in every cycle at
the typical corner, against 0.5 mV allowed. Each opening switch on the
control node left nearly all its channel charge on vcmc. Antiphase dummy
transistors of the full tg_small size were added on vcmc, which brings the
step to between -0.14 and -0.35 mV over the corners (``ota_cm`` bench).

OTA tail clamp in power-down
----------------------------

With the power-down clamp of the OTA tail tied to AVDD and the inputs held
low, current flowed through the input pair into the clamped folding nodes.
The tail is now clamped to VSS, and the OTA draws 1.7 nA from AVDD at ff_hot
in power-down.

VMID buffer loop break
----------------------

The VMID loop closes inside vref, so no bench can break it from the pins.
Lengthening the feedback tap added about 180 pF of resistor parasitic, and an
``.if`` inside the cell cannot select a test circuit because ``signoff sim``
moves every dot-line of a cell to the top of the subcircuit. The tap is now
scaled by the parameter ``tapscale``, which the stability bench sets to 1000
to open the loop.

Transient stops at clock edges
------------------------------

The first front-end and macro benches stopped with "timestep too small" at or
just after a CLK edge, with the trouble reported on the node of a kit buffer
or on AVDD. The sequencer gate netlist alone, driven by an ideal pulse through
a kit buffer, stopped the same way with the trapezoidal rule at both relative
tolerances tried, so the cause lies in the kit's 1.2 V cells driven by an
ideal edge, not in the analog blocks. Every bench generator now has 1 kohm of
output resistance and 0.5 pF of cable, every long transient uses Gear
integration with ``reltol=1e-4``, and ``rshunt=1e12`` gives the
switched-capacitor nodes, which have no DC path by design, a path for the
operating point. The shunt leaks 1.5 pA from a 1.5 V node, a charge error far
below 0.01 % of a sample.

Two runs still stop this way. The active bench, averaged over two chop
periods, stopped at 62 us in the whole sign-off run, so it now averages one
whole chop period (30 to 46 us), which the row allows, and reads 184.5 uA.
The unequal-parasitic offset bench stopped at 16 us in its second order at
ss_hot. It no longer stops since the front-end benches were restructured
(see the entries below).

Clock generator run time
------------------------

The first clk_nonoverlap set its gaps with rppd and MIM delays. Their slow
ramps into long-channel inverters cost about 390 time points for every
microsecond of simulated time, 2.5 s of CPU time per microsecond for the clock
path alone at the typical corner. The delays are now chains of starved
inverters with fast edges between stages, which halves the CPU time of the
clock path, and the gap and lead follow the gate delay of the corner. A
20 us run of the clock path alone gave non-overlap gaps and early leads of
12.0 to 13.6 ns at tt, ss_cold and ff_hot and 9.2 ns at the slow-cold 3.6 V
crossing, and every chop edge after start-up fell inside phase 1.

Merged sequencer outputs
------------------------

Yosys merged the AZ and LRST registers, so both ports shared one net and the
SPICE conversion left AZ unconnected inside the gate netlist. AZ then floated
near 0.7 V, and the power-down bench read 37 uA, mostly DVDD crowbar current
in the level shifter. The conversion now drives a port that shares its net
with another through a kit buffer, and the power-down current fell to 0.61 uA
at ff_hot.

Sequencer counting both clock edges
-----------------------------------

In the macro benches READY rose 12.7 us after PD fell, half the designed
delay. The d_cosim input bridge had separate low and high thresholds, so a
CLK edge from a real buffer passed through the unknown level, and the logic
counted the steps 0 to X and X to 1 as two rising edges. The bridge now has
one threshold, and READY rises 24.7 us after PD falls.

Sensor base capacitance
-----------------------

The gain bench was run once at the typical corner with the sensor's common
capacitance at 0.9 pF and at 1.1 pF instead of 1 pF (``signoff sim`` of the
gain bench with ``cbase`` set in the sensor instance), so that the reference
capacitors no longer cancel the common-mode charge. The results are in the
table. No design change was needed.

.. list-table::
   :header-rows: 1

   * - Sensor base
     - Gain change, 2 to 10 pF
     - Phase-2 input common-mode step at 10 pF
     - Phase-2 input common-mode step at 2 pF
   * - 0.9 pF
     - 0.113 %
     - -0.01 mV
     - 0.17 mV
   * - 1.0 pF
     - 0.121 %
     - -0.17 mV
     - 0.13 mV
   * - 1.1 pF
     - 0.131 %
     - -0.34 mV
     - 0.09 mV

Operating point of the whole macro
----------------------------------

The DC operating point of every bench that held the clock generator, the
level shifters and the bias failed in gmin and source stepping, and ngspice
reached the transient only through its transient fallback. With PDA low at
DC the clock is stopped with the analog powered, so the control nodes of the
switched-capacitor CMFB loops (vcmc of the front end and of the filter) and
the held plates of the filter branches have no DC path but the 1 Tohm shunt,
and their voltages are set by switch leakage alone. In the macro benches the
d_cosim sequencer gives PDA low at DC even with PD high. Power-down now
reaches the analog from the PD pin through one OR gate as well as through
the sequencer, so PD high gives a defined DC state of the clock latch and the
clamps. Even so, the operating point in power-down needed gmin stepping and
failed again after small circuit changes, because many nodes are still held
only by leakage. The macro benches therefore start from the supply ramp
(``tran ... uic``) with PD high, as the chip does. Only the power-down bench
keeps its DC start, because it measures the DC leakage. Gmin stepping
reaches that operating point at tt, and at another corner of the CI run
only the transient fallback did, which signoff notes. A wake run that started from the
gmin-stepped operating point later stopped with 'timestep too small' at
50.1 us, while the same run from the ramp finished.

Transient stops at phase and chop edges
---------------------------------------

Runs of the whole macro stopped with 'timestep too small' 20 to 100 ns after
a CLK edge, where the phase and chop edges fall, with the trouble named on
AVDD (ngspice names the first node when no node failed to converge). Raising
the transient iteration limit to 40 left the run unchanged to the last
iteration, so the step was not cut by a failed Newton solve but by the
truncation-error test, which kept rejecting ever smaller steps. The cause is
in the kit's sg13_hv MOS model card, which puts each source and drain
junction charge behind a series resistance of 5000 ohm times L/W (RJUNS,
RJUND). At the stopping instants nodes sit beyond a rail and bias those
junctions forward: the floating stack nodes of the NAND gates 0.2 to 0.3 V
below VSS, and the outputs of the 4 um delay stages kicked 0.2 to 0.4 V past
a rail by their own gate-drain capacitance.

The clock path (clock bench, 10 us) was run at four corners with four
values of the CLK cable capacitance (0.50 to 0.53 pF), 16 runs for each
setting. The model changes were made in a copy of the kit's model card, only
to find the cause.

.. list-table::
   :header-rows: 1

   * - Setting
     - Runs that stopped
     - Time points per us
   * - reltol 1e-4, the kit's model
     - 0 of 16
     - 520
   * - reltol 3e-4
     - 1 of 16, 0 of 16 with the chop delay after the latch
     - 360
   * - reltol 1e-3
     - 5 of 16
     - 215
   * - reltol 1e-3, chgtol 1e-13 or 1e-15
     - 6 of 16 each
     - 215
   * - reltol 1e-3, abstol 1e-9 or 1e-10
     - 4 and 5 of 16
     - 215
   * - reltol 1e-4 with trtol 70 (reltol 1e-3 step sizes)
     - 3 of 16
     - 215
   * - reltol 1e-3, 1 Gohm on every stack node
     - 5 of 16
     - 215
   * - reltol 1e-3, gate resistance of the model at zero
     - 4 of 16
     - 215
   * - reltol 1e-3, junction series resistances at zero
     - 0 of 16
     - 215
   * - reltol 1e-3, junction series resistances at most 5 kohm
     - 2 of 16
     - 215

The stops therefore follow the step size whenever a junction behind its
series resistance is biased forward, and every hv device has such a
resistance, so no change of a few gates removes them. The kit's model can't
be changed, so every transient bench keeps Gear integration with
``reltol=1e-4``, which gave no stop in these runs. The wake bench with PD
falling at 1.3 us instead of 5.3 us still stopped at ss_cold at 38.05 us in
an earlier CI run, so it keeps the 5.3 us timing.

The CI run of the commit that added the model stopped three runs this way
after the filter OTA was autozeroed: the wake bench at ss_cold at 47.0 us,
the active bench at 19.0 us, and the clock bench with its planted fault at
ss_cold at 1.03 us. These three benches now run with ``reltol=8e-5``, with
which the wake bench at all four corners, the active bench and the clock
bench with and without its fault at all four corners finished. The stops
stay a matter of chance at any tolerance, so a later change of the netlist
can bring one back.

That happened with the common-mode amplifier of the front end: a run of the
whole configuration stopped the INL bench and the model bench's front-end
transient at ss_cold at 25.03 us, and the gain bench at the ss_cold_rc_low
crossing at 11.03 us, each 27 ns after a CLK edge. The INL, gain and model
front-end benches now run with ``reltol=8e-5`` as well, and the stopped runs
finished with it.

The clock-bench runs in the table above held every corner at 3.3 V and
1.2 V, because the harness deck repeated the typical supplies after the
corner header, so their stop counts belong to the typical supplies.

Clock path within the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock bench was run again at reltol 1e-3 to test whether the stops go
away once every clock-path node stays within the rails, with 16 runs per
setting at the corner supplies and 16 at 3.3 V and 1.2 V. The present cells
stop in 1 and 6 of 16. Three changes were tried. The NAND and NOR inputs
were reordered so that the input that falls first drives the device at the
rail (A). Hold devices were added on the six NANDs whose rail-side input
changes while the other input is low (B). On top of B, the delay stages
were made 1 um long and each was loaded with a 7 um MIM capacitor, and the
level shifter got skewed lv input stages so that each pull-down releases
only after the other side has fallen (E). The level-shifter kick came from
the opposite node falling through the gate-drain capacitance of the long
load pmos, so slowing only the pull-down gates did not remove it.

.. list-table::
   :header-rows: 1

   * - Cells
     - Stops at 1e-3, corner supplies and 3.3 V
     - Worst node past a rail
     - Worst gap, lead and chop edge, ns
   * - present
     - 1 and 6 of 16
     - 0.91 V
     - 12.06, 11.54 and 23.40
   * - A
     - 1 and 2 of 16
     - 0.91 V
     - 12.08, 11.48 and 23.40
   * - B
     - 3 and 2 of 16
     - 0.91 V
     - 12.09, 11.48 and 23.48
   * - E
     - 3 and 3 of 16
     - 0.34 V
     - 13.46, 13.12 and 26.33

No setting stopped at reltol 1e-4. E cut the overshoot to 0.34 V but not
the stops, and one of its runs stopped at a delay chain's restoring edge
with no node more than 50 mV past a rail. With the junction series
resistances at zero in a diagnostic copy of the model, the present cells
gave 0 of 16 and E gave 1 of 16. The stops therefore follow the kit's
junction series resistance at fast edges, whether or not a junction is
biased forward, and no clock-path change was adopted. The looser tolerance
would have cut the time points per simulated us from 482 to 206 in these
runs.

Simulation speed
----------------

The wake bench (56 us, tt, one thread) was used to compare each faster
setting against the one before, on the front-end sample at the end of phase
2. Circuit A had the first chop-latch delay and no wire loads, circuit B has
the chop delay of two 4 um chains and the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Circuit, setting
     - CPU time, s
     - Front-end sample, V
     - Against the reference
   * - A, reltol 1e-4, trtol 1 for XSPICE, DC start
     - 673
     - 0.749110
     - reference
   * - A, ``xtrtol=7``, DC start
     - 335 to 50.1 us
     - stopped
     -
   * - A, ``xtrtol=7``, ramp start
     - 372
     - 0.749116
     - +6 uV
   * - A, ``xtrtol=7``, ramp start, ``chgtol=1e-13``
     - 220
     - 0.749121 to 0.749134
     - +11 to +24 uV
   * - B, ``xtrtol=7``, ramp start
     - 384
     - 0.748030
     - reference
   * - B, as above with ``reltol=1e-3``
     - 190
     - 0.748036
     - +6 uV
   * - B, as above with KLU
     - 341
     - 0.748025
     - -5 uV

Every setting stays within 0.01 % FS (75 uV) of its reference. Only
``xtrtol=7`` and the ramp start were kept, because ``chgtol=1e-13``,
``reltol=1e-3`` and KLU each stopped at least one corner or case (see the
entry above). About 80 % of the time points fall within 100 ns of a CLK
edge. Across one CLK edge the step follows each gate of the path in turn
(the bench driver, the level shifter, the phase cores, the delay stages and
the drivers), 15 to 40 points for each, and the analog settling of the
front end, VMID and the filter adds about 150 points over the next 200 ns.

Two changes of the netlist then cut the cost without a change of tolerance.
The extracted ota_fc held one PSP instance for every finger and dummy, 130
against the schematic's 33, and both OTAs use the cell, so a quarter of the
macro's 736 MOS instances were fingers of the same devices. The simulations
now take Magic's netlist with the parallel fingers merged and the 20 shorted
dummies dropped (``make layout``), with every wiring capacitance kept. The
core's gain row read 79.746 dB both ways at tt, and its unity-gain frequency
33.517 against 33.521 MHz. The chop delay chains toggled on every phase
change, 12 stage edges in each half period, although the chop state changes
once in eight samples. The delay now follows the chop latch instead of its
enable (see the entry on chop edges), so it switches only with CHOP.

.. list-table::
   :header-rows: 1

   * - Netlist, wake bench at tt
     - CPU time, s
     - Front-end sample, V
   * - Circuit B, extracted ota_fc with every finger
     - 458 (56 us), 57.7 (14 us)
     - 0.7469671
   * - Merged fingers, chop delay after the latch
     - 378 (56 us), 40.7 (14 us)
     - 0.7469595 (-7.6 uV)

The 56 us runs ran with about six other runs on the machine, the 14 us runs
side by side. The cost per Newton iteration fell from 3.9 to 3.1 ms and the
time points by 10 to 14 %. The whole macro now takes about 6.8 CPU seconds
per simulated microsecond on a loaded machine, still three times the 2 s
aimed for. The rest would need looser tolerances, which the kit's junction
model rules out (see the entry on transient stops), so the chain bench stays
outside CI.

The common-mode amplifier of the front end made the front-end bench at tt
about 9 % slower (146 against 159 s, two runs side by side on an otherwise
idle machine). In the CI run of 1ccec03 the wake bench took about 7.3 CPU
seconds per simulated microsecond, against 5.6 in the CI run of a7c9205, and
a second CI run on an otherwise idle machine gave the same, so the rest of
that rise has not been traced.

Clock generator counted in serial transitions
---------------------------------------------

The clock path set the time-point rate of the whole macro. Every CLK edge
ran through up to 26 transitions in series from the level-shifter input
(two phase cores, each behind a delay of five 4 um stages and a restoring
stage, and two inverters in every line driver), and each transition costs
15 to 40 accepted points whatever its speed. The clock bench alone took
532 points per simulated microsecond, more than the whole macro.

The generator was redrawn around that count. Each phase core feeds a delay
of three 4 um stages, and the phase line is driven straight from the last
stage. The lines that move with phase 2 (p2, pa2, pb2, pamp) are driven in
parallel from the node that drives p2, and the early phase 2 (pa2e, pb2e)
falls with the phase-2 core, three stages ahead of them. The autozero phase
falls with the phase-1 core, three stages before phase 1. The phase-1 core
takes the falling CLK edge from the level shifter's latch node, which a wide
pull-down drives, so that edge skips the shifter's weak pull-up and its
output inverter. The chop latch opens with phase 1 and needs no clear,
because the sequencer holds CHOP low while PD is high and phase 1 is forced
then. Its delay is five 4 um stages, each loaded with a 20 fF MIM capacitor,
which sets the chop edge with half the transistors of the former two
six-stage chains.

.. list-table::
   :header-rows: 1

   * - Figure
     - Former generator
     - Present generator
   * - Serial transitions from the level-shifter input, CLK rising (last line to move)
     - 23 (p1b, pazb, prstb)
     - 14 (paz, prst)
   * - Serial transitions, CLK falling
     - 26 (pa2eb)
     - 15 (pa2e)
   * - Serial transitions to the last chop line, on the CLK edges that change CHOP
     - 43
     - 26
   * - MOS instances in clk_nonoverlap
     - 206
     - 140 (and 5 MIM capacitors)
   * - Circuit equations of the wake bench
     - 4128
     - 3638
   * - Clock bench at tt: points per us, iterations per point, ms per iteration
     - 532, 4.81, 2.46
     - 414, 4.68, 1.97
   * - Clock bench at tt: CPU-s per simulated us
     - 6.30
     - 3.82
   * - Wake bench at tt: points per us, iterations per point, ms per iteration
     - 429, 4.66, 5.97
     - 366, 4.52, 5.22
   * - Wake bench at tt: CPU-s per simulated us
     - 11.93
     - 8.62

The four runs of the last four rows ran side by side on this machine
(`rusage all` after ``tran``, commit d791d85 against a504f2f), with one
model-bench run of another task on the machine for their first two
minutes. This machine evaluates an iteration about 1.5 times slower than
the one of the earlier CI runs (the former clock bench took 48.6 s at tt
alone here, against 35 s a run on average in the CI run of 1ccec03), so the figures compare the two
generators, not the machines. The counts of serial transitions were read
from the netlists, gate by gate, from the shifter's input to the last
phase line to move.

The front-end samples of the wake bench agree within 33 uV (0.0044 % FS)
between the two generators over the 16 samples after the autozero release
(the same side-by-side runs).
Every clock row holds at the four corners and the four crossings with the
present generator (clock bench, commit d791d85):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap, ns
     - Early lead, ns
     - Chop edge after phase 1, ns
   * - tt
     - 9.76
     - 10.96
     - 28.40
   * - ss_cold
     - 9.30
     - 9.93
     - 28.35
   * - ss_hot
     - 13.77
     - 15.27
     - 43.02
   * - ff_hot
     - 10.06
     - 11.69
     - 27.54
   * - ss_cold_hv
     - 7.65
     - 8.20
     - 23.26
   * - ff_hot_lv
     - 12.17
     - 14.03
     - 33.42
   * - ff_hot_rc_high
     - 10.06
     - 11.69
     - 30.16
   * - ss_cold_rc_low
     - 9.30
     - 9.93
     - 25.81

The gap and the early lead are smallest at ss_cold_hv, where cold devices
at the high supply make the 4 um stages fastest, and keep more than 2.6 ns
of margin there. The former generator gave 10.02, 9.50 and 19.44 ns at the
same crossing.

With the present generator every transient bench of the sign-off
configuration runs with KLU (active, clock, frontend, gain, inl,
model_frontend, model_excitation, model_switches, offset, offset_unequal,
ota_cm, powerdown, vref and wake), and the whole chain does too. In the CI
run of 695281b every run of these benches finished at every corner, the 16
mismatch runs of the offset bench and the three planted faults included. An
earlier try of KLU, with the first cut of the clock path, stopped at least
one corner or case (see the entry on simulation speed). The small-signal benches (ota, stability, bias,
noise and the model's AC benches) take seconds and keep the default solver,
and KLU was not tried there. The headroom and filter_gain benches of
``benches/long.toml`` run outside CI and keep the default solver, and KLU
was not tried there either.

Whole-chain stops with the former generator
-------------------------------------------

The two early stops of the whole chain were run again on the circuits of
a504f2f at reltol 1e-4, as the chain deck had then, with every node saved
over the last 110 ns. Both stopped at the same instants as before: 20.0039
us at ss_hot, 3.9 ns after a CLK rise, and 29.0279 us at ss_cold, 27.9 ns
after a CLK fall. In both the step collapsed while the edge ran down the
five 4 um stages of a phase delay, the phase-1 delay at ss_hot and the
phase-2 delay at ss_cold. The long devices' gate-drain capacitance kicked
each stage output past a rail by its input edge (at ss_cold d2 0.29 V below
VSS, d3 0.25 V above AVDD, d4 0.22 V below VSS). The fifth output, loaded
only by the minimum restoring inverter, stood 0.31 V (ss_hot) and 0.32 V
(ss_cold) above AVDD, which biases the drain junction of that stage's pmos
forward behind the junction series resistance of the kit's model. The stack
nodes of the NAND gates that held still sat 0.22 to 0.30 V below VSS at
both instants. This is the mechanism of the entry on transient stops. The
ngspice message named AVDD in both runs, as it does when no node failed to
converge. The stop at 322 us at ss_hot and reltol 8e-5 was not run again,
because it takes 55 minutes to reach.

The present generator has no minimum stage behind a long one: each long
stage drives another long stage or a line driver. Its phase path holds no
NAND2, only the two NAND3 of the early phase 2 and the chop latch. Its nodes
still pass the rails at fast edges, by less. The clock bench was run for 10
us with every node saved, on both generators (circuits of a504f2f and
70b7abd), and the table gives the worst named node after the first
microsecond.

.. list-table::
   :header-rows: 1

   * - Corner
     - Former generator, worst node past a rail
     - Present generator, worst node past a rail
   * - tt
     - 0.81 V (first stage of the chop delay)
     - 0.61 V (first stage of the phase-1 delay)
   * - ss_cold
     - 0.70 V (first stage of the chop delay)
     - 0.62 V (level-shifter latch node, below VSS)
   * - ss_hot
     - 0.70 V (first stage of the chop delay)
     - 0.58 V (level-shifter latch node, below VSS)
   * - ff_hot
     - 0.91 V (first stage of the chop delay)
     - 0.69 V (first stage of the phase-2 delay)

Every first 4 um stage is kicked about 0.5 to 0.7 V past a rail by the fast
edge of the gate before it, in both generators, so the present one lowers
the chance of a stop by having fewer such edges in series, not by removing
them. The chain therefore runs at the reltol 8e-5 of the other macro
benches, with KLU, and its runs at every corner are the test (see the next
entry).

Whole chain at every corner
---------------------------

``make chain-corners`` ran the chain on the circuits of 70b7abd (the present
generator, reltol 8e-5, KLU) in two variants at the four corners: the base
deck (CLK cable 0.50 pF, step at 40.3 us) and ``chain_cable`` (0.53 pF).
Every run finished and met chain_function (at most 3 % FS). The third
variant came later and is described below the table. The runs shared
the machine, eight or twelve at a time, so the CPU times come from ``ps``
samples of each process, taken every 5 s near its end (for the two ss_hot
runs, from one sample 8 and 10 minutes before the end, at one core each),
and are good to about a minute. The ngspice time figures of these runs are
wall-clock time and are not used.

.. list-table::
   :header-rows: 1

   * - Corner, variant
     - Response error, % FS
     - CPU minutes
     - Points per us, iterations per point
     - ms per iteration, CPU-s per simulated us
   * - tt, chain
     - 0.7584
     - 158
     - 402, 4.71
     - 5.94, 11.2
   * - tt, chain_cable
     - 0.7584
     - 160
     - 403, 4.73
     - 5.94, 11.3
   * - ss_cold, chain
     - 0.5538
     - 161
     - 406, 4.71
     - 5.95, 11.4
   * - ss_cold, chain_cable
     - 0.5539
     - 162
     - 407, 4.71
     - 5.97, 11.4
   * - ss_hot, chain
     - 0.5532
     - 150
     - 380, 4.69
     - 5.96, 10.6
   * - ss_hot, chain_cable
     - 0.5532
     - 151
     - 380, 4.69
     - 6.01, 10.7
   * - ff_hot, chain
     - 1.039
     - 158
     - 399, 4.75
     - 5.92, 11.2
   * - ff_hot, chain_cable
     - 1.039
     - 157
     - 400, 4.75
     - 5.85, 11.1
   * - tt, chain_late
     - 0.8505
     - 132
     - 405, 4.70
     - 4.92, 9.37
   * - ss_cold, chain_late
     - 0.6804
     - 136
     - 409, 4.71
     - 4.98, 9.61
   * - ss_hot, chain_late
     - 0.6798
     - 126
     - 382, 4.69
     - 4.98, 8.93
   * - ff_hot, chain_late
     - 1.142
     - 132
     - 402, 4.75
     - 4.88, 9.32

The ss_hot runs are the first whole-chain runs that finished at that
corner. The base deck and chain_cable of a corner differ in their accepted points (321321
against 321388 at ss_hot) and agree in the figure to 1e-4 % FS, as the
response should not depend on the CLK edge. About 28 % of the time points
were rejected in every run.

The third variant, ``chain_late`` (step at 46.3 us, three samples later),
ran to its end at the four corners in ``make chain-corners`` of 0186ca0,
whose circuits and benches are those of 70b7abd, the four runs side by side
with up to four other single-thread runs of this work for part of their
time. The
runs were stopped for the 40 minutes of a CI run and went on afterwards;
their CPU times come from ``time`` (user and system time of each
``signoff sim``), so the stop does not enter them. Every run finished and
met chain_function. They ran at the same points per us and iterations per
point as the other two variants, at about 4.9 ms per iteration against
5.9. That fits the lighter load of the machine (four to eight runs instead
of eight to twelve), but the speed of this machine also varied by up to
29 % between two CI runs of the same benches, so the lower times are no
figure of the deck. The figures are
0.09 to 0.13 % FS higher than those of the other two variants at every
corner. The step falls at another place in its chop state, and the filter
takes one sample from each chop state, which may set the lag against the
ideal response; that cause has not been checked.

One chain run takes 126 to 162 CPU minutes on this machine, so the chain at
the four corners takes 525 to 630 CPU minutes, more than twice the 240 that
the whole of CI may take, and the chain stays outside CI.

After the common-mode preset of the front end (entry below), the base deck
ran again at the four corners on the circuits of 0d95025, four at a time
with a CI run on the machine for the last 50 minutes: tt 0.7584, ss_cold
0.5538, ss_hot 0.5532 and ff_hot 1.039 % FS, the same figures as before,
in 127 to 134 CPU minutes a run at 383 to 409 accepted points per us. The
preset acts only while AZ is high, six samples before the chain's reads.

Chop edges at the start of phase 1
----------------------------------

The chop edges fell 0.6 ns after phase 1 started, together with EXC, the
C_R bottoms and the autozero, and one NMOS cascode of the front-end OTA was
cut off for 100 ns. The chop edges now fall two 4 um delays after phase 1
rises, 23 to 36 ns over the corners (clock bench), once EXC is within about
three time constants of its phase-1 level. The first version delayed the
latch enable, later the latch output, which gives the same edge (25.5 and
26.8 ns at tt against 25.4 ns) and moves the delay chains only when CHOP
changes. A first version with 10 um
stages put the edge 74 ns in, but ngspice stopped on its slow ramps. One run
at ss_cold (schematic core, +250 fF, 10 pF parasitic, chop edge 23 ns after
phase 1) read the phase 1 with the chop edge against the one before it. The
input nodes fell to 1.42 and 1.40 V, against 1.44 and 1.45 V without a chop
edge, and the phase-2 samples before and after it all read 0.68059 V. The
smallest gate drive of an NMOS cascode of the OTA (vbnc against its source)
was 0.05 V in the phase 1 with the chop edge and -0.13 V in the one before,
so the cascode is still cut off briefly at the start of phase 1, now by the
return of EXC and the C_R bottoms to VMID, and it recovers within the
autozero.

Filter sampling on the release edge
-----------------------------------

The filter took FEOUT on the edge that released it. pamp, pa2 and p2 fell
within 0.1 ns, so the charge on the filter input capacitors was 2.5 mV off
FEOUT at full scale (3.006 V/pF, INL 0.06 % FS at +125 fF). The
reference-side switch of each input branch now opens on pa2e or pb2e, 11.5
to 17.9 ns before the input switch and the front-end release over the
corners. The held charge at tt gives 2.9963 V/pF against 2.9965 V/pF on
FEOUT and 0.0042 % FS of INL (filter_inl bench). Note that the voltage
across a capacitor read after the input switch opens is 1.7 mV off the
transferred charge, because the switch charge swings both floating plates
and the bottom-plate junction bends their difference. The bench reads 4 ns
before that switch opens.

Filter OTA offset on OUT
------------------------

The chopped filter OTA put its offset on OUT as a 62.5 kHz square wave,
because C3 hangs from summing nodes that carry the OTA offset with the sign
of the chop state. The filter OTA is now unchopped and autozeroed in every
phase 1 on 2 pF offset capacitors, drives OUT through output switches in
phase 2 only, and its common-mode loop senses the OTA side of those
switches. Each filter capacitor dumps in phase 2 of the other chop state.
OUT floats on C3 and the pin load in phase 1, so OUT takes a capacitive load
only.

The first autozeroed version stopped with 'timestep too small' in three of
four mismatch transients. A scan of every node of one run found the filter
nodes beyond a rail only in the first microseconds after power-down. The
OTA outputs met OUT, still at 0 V from power-down, in the first phase 2, and
the offset capacitors turned the slow start-up of the common-mode loop into
common-mode steps at every phase edge. The folding nodes reached 0.45 V
below VSS and 0.18 V above AVDD, and with only the output switches closed
in reset the OTA gates still fell 0.34 V below VSS. The filter reset now
holds OUT and the OTA outputs at VMID and vcmc at vbcm, the settled state
of the common-mode loop, so the offset capacitors store no common-mode
error. After that every filter node stays within 13 mV of the rails from
1 us on. The bias nodes inside ota_fc still pass a rail by up to 0.19 V at
the power-down release, in the front-end OTA as much as in the filter one.

The ``offset`` bench releases the filter reset at 12.5 us and
extrapolates each chop state from three states. In 16 mismatch samples at
tt the offset was 0.116 fF mean and 0.187 fF sigma in each state (0.68 fF
as |mean| + 3 sigma), and the ripple 0.13 to 8.97 aF. The ripple follows the
front end's own difference between the chop states (3.4 mV of FEOUT in
sample 2, which gave 6.4 aF), which the filter passes with Cd/C3. Two
samples run on to 54 us settled 0.04 and 0.07 fF below the value of the
first three states. None of these transients, nor those of the other
benches run with this filter, stopped. The mismatch decks of the first
version, which start from an operating point with ``chgtol=1e-13`` and an
older clock generator, still stop with this filter, 100 ns after a CLK edge
at 10.1, 14.1 and 20.1 us instead of 6.1 us. At the stop at 14.1 us every
filter and front-end node was within 24 mV of the rails, and a node of a
4 um delay stage of the clock generator was 0.89 V above AVDD, which fits
the cause in the entry on transient stops. The offset bench now also reads
the front-end offset, in state A at 14 us and state B at 16 us, so one
mismatch run serves both rows. The filter's DC gain (``filter_gain`` bench,
``benches/long.toml``, outside CI) was 0.99911 at tt, 0.99854 at ss_cold,
0.99890 at ss_hot and 0.99980 at ff_hot at +250 fF, and OUT moved at most
0.017 uV in the last 100 ns of a phase 2 with a dump.

Front-end settling behind the common mode
-----------------------------------------

At tt with 10 pF on the inputs and on EXC, the phase-2 sample was 0.03 % FS
short and still moved 180 uV in its last 100 ns. At each phase-2 start EXC
dumped about 15 pC into VMID, which rose 220 mV for about 300 ns, and EXC and
the C_R bottoms carried that rise into the input nodes. The C_R bottoms also
rose within 1 ns, ahead of the sensor charge. The CMFB pulled the output
common mode down by 200 mV, and the sensor imbalance turned its recovery into
a differential error. EXC now rests at VMID in phase 1 and falls to VSS in
phase 2, and the C_R bottoms swing from VMID to VEX through tg_small
switches, whose time constant of about 10 ns is close to that of EXC with
10 pF. With tg_wide bottom switches the change over the last 100 ns was
38 to 43 uV, with tg_small 14 to 18 uV, against 180 to 237 uV before. The
gain now follows VMID instead of VEX - VMID, which moved it by -0.19 % at tt.

Front-end benches in start-up
-----------------------------

The front-end benches read at 5.97 and 7.97 us while the input common mode
still converged from a transient operating point (41 mV off at 4.97 us).
They now start from the supply ramp in power-down, release PDA at 0.2 us and
AZ at 4 us, and read from 13.97 us on. Two samples of the same chop state
agree within 5 to 43 uV at tt, ss_cold and ss_hot. At ff_hot the two state-B
samples of the unequal-parasitic bench differed by 240 to 255 uV (about
0.08 fF), so state B is not fully settled there, which the row allows.
Since the common-mode preset (entry on the common-mode preset of the front
end) they read from 7.97 us on.

Front-end headroom
------------------

The headroom bench (``signoff sim benches/long.toml headroom``, outside CI,
extracted ota_fc) was run with the sensor's base capacitance at 0.9 and
1.1 pF at both MIM corners, because C_R no longer cancels the common part
exactly and the common-mode charge goes into C_A by design. The transfer
stays linear: the gain step from 250 to 300 fF stays within 0.035 % of the
gain over ±250 fF. At ff_hot the small C_R and the large base add up, so
the output common mode rises 0.32 V, more than it falls at ss_cold with
0.9 pF.

.. list-table::
   :header-rows: 1

   * - Corner, base
     - FEOUT min and max at ±250 fF, V
     - At +300 fF, V
     - Output common mode, V
   * - ss_cold, 0.9 pF
     - 0.888, 1.643
     - 0.820, 1.705
     - 1.230
   * - ss_cold, 1.1 pF
     - 1.152, 1.840
     - 1.083, 1.909
     - 1.499
   * - ff_hot, 0.9 pF
     - 1.077, 1.917
     - 0.994, 2.001
     - 1.502
   * - ff_hot, 1.1 pF
     - 1.268, 2.241
     - 1.191, 2.324
     - 1.822

The chopped single-ended FEOUT pins therefore stay within 0.82 to 2.33 V
from -300 to +300 fF over these cases, which the pin table gives.

Bench cost in CI
----------------

The first CI run of this work summed 252 CPU minutes of bench runs, over the
240 that a 2-core machine allows, because every front-end bench simulated
one transient of 18 to 20 us for each capacitance value and the INL bench
nine of them. The INL, gain and front-end benches now switch bench capacitor
pairs inside one run (``mems_sensor_stair``), in phase 1 while the autozero
holds the input nodes, with the chop state alternating every sample, and the
offset bench reads at 10 and 12 us. The next CI run took 199 CPU minutes.
The gain read this way (2.9878 V/pF at tt) equals the one from separate runs.

The CI run of 00b1300 took 275 CPU minutes on the machine of this work, over
the 240 again. The same benches took 1.0 to 2.3 times as long there as in
the CI run of 1ccec03 (210 CPU minutes on another machine), and the stability
bench, which has no clock path, took twice as long, so most of the rise is
the machine. The model bench repeats the INL bench's transient at every
corner, the same circuit and stimulus with other vectors saved (1644 s of
the run).

Three cuts were then weighed against the CI time, on the circuits of
1142632:

- Shared runs. The model bench repeats the INL bench's transient and the
  front-end bench repeats the 10 pF run of the gain bench, about 2500 s of
  the CI run of 00b1300 together. Each is a bench of its own row, and
  signoff gives benches no shared results, so neither repeat can be dropped
  without dropping the row's own bench. Not made.
- Bench start-up. The front-end benches (front-end, gain, INL, model and
  offset) simulate about 14 us of start-up before their first read, half
  of their run time or more. With every read moved 6 us earlier, one
  front-end run at tt took 5965 time points against 8105, and the five
  benches would have taken about 40 CPU minutes less, scaled from the bench
  times of the CI run of 00b1300. FEOUT had settled by then: at ff_hot with
  -250 fF the state-A samples at 8 and 14 us differed by 17 uV (0.002 % FS),
  and the gain read this way at tt was 2.98799 V/pF against 2.98796. The
  input common mode had not. At ff_hot it stood at 1.3654, 1.4308, 1.4635,
  1.4798 and 1.4879 V at the ends of phase 1 of the samples that end at 6,
  8, 10, 12 and 14 us, and at 1.4951 V at 20 us, halving its distance to the
  settled level in every sample, as the equal refresh and sense capacitors
  of the common-mode loop (cmfb_sc) set; at tt it stood at 1.4392 V at
  8 us and 1.4909 V at 14 us. An autozero release at 2 us instead of 4 us
  left every FEOUT read from 6 to 20 us within 9 uV at ff_hot, ss_hot and
  ss_cold, the reads of the front-end bench at tt within 2 uV, and the
  input common mode at ff_hot within 0.6 mV, so the convergence runs from
  the supply ramp, not from the autozero release. Reads from 8 us on would bring back the review finding
  W4 (reads while the input common mode converges), so the benches keep
  their timing and read from 13.97 us on, where the input common mode is
  about 8 mV from its settled level at ff_hot. A preset of the loop's
  capacitors at start-up would let the benches read earlier; that is a
  change of the front end and was not made.
- Wake bench end. The wake bench ran to 56 us, and its last read falls at
  48 us at the latest. It now ends at 49 us, which left ready_delay and
  wake_sample_error as they were at tt and ss_cold (24.703 us; 0.000213 and
  0.0000933 % FS) and takes about an eighth off its run time. Made.

These figures come from ``signoff sim`` runs of copies of the front-end
deck with extra reads, with the autozero release at 2 us and with the reads
moved, kept outside the repository.

The CI run of f409c2d, with the shorter wake bench, took 269 CPU minutes
and 37.9 minutes on 8 cores, with nothing else running, and printed the
same figures as the run of 00b1300. The wake bench took 1797 s against
2263 s; the benches not changed took between 14 % less and 14 % more than
in the run of 00b1300, so the run-to-run spread on this machine is as large
as the cut. A clean-clone CI run of 0427b23 (documents only changed since
f409c2d) printed the same figures and took 310 CPU minutes and 43.7 minutes,
with each of the six longest benches 5 to 29 % slower. CI stays over the 240
CPU minutes, and the item stays open in signoff/pending.

The common-mode preset of the front end (entry below), a change of the
circuit, then let the front-end benches read 6 us earlier. The clean-clone
CI run of 4c441ca, with nothing else running, took 205 CPU minutes (user
12270 s, system 55 s) and 30.1 minutes on 8 cores, within the 240: the
offset bench took 3535 s against 5078, gain 1272 against 1978, INL 1207
against 1691, offset_unequal 742 against 1116, front end 557 against 827
and the model bench 1230 against 1513 in the run of f409c2d, while the
benches that did not move stayed within 15 %. With a run-to-run spread of
up to about 15 % on this machine, the margin to 240 is about 35 CPU
minutes. An earlier CI run of 0d95025, which shared the machine with the
four chain runs, took 240 CPU minutes and failed the noise bench: the
noise decks, which benches/spice_run.py writes, placed the front end
without the new preset ports, and ngspice stopped with "Too few parameters
for subcircuit". The decks now hold the preset lines off in both phases,
and the noise figures are those of the run before (12.24 aF at tt). That
run is not counted.

With the trim and the drawn fe_caps, two clean-clone CI runs on two
machines printed the same figures: 1e707e2 took 157 CPU minutes and 22.8
minutes on 8 cores, and 859ac3e (the trim_noise row added) 96 CPU minutes
(user 5755 s, system 22 s) and 13.8 minutes, each with nothing else
running. The clock bench, which the trim does not touch, took 67 and 47 s
in them against 143 s in the run of 4c441ca. The benches that the run of
859ac3e shares with that of 4c441ca took 0.42 times as long in sum, and the
clock bench 0.33 times, so the front-end benches, which now hold the trim,
cost about 1.3 times as much work as before, as the side-by-side runs of the
zero-point trim entry found. Scaled by those two ratios, the present CI
would take roughly 230 to 290 CPU minutes on the machine of the run of
4c441ca. That is a projection, not a run, and its upper part lies over the
240 CPU minutes of a 2-core machine.
A clean-clone CI run of 1b2f24b on the machine of the run of 859ac3e
printed the same figures and took 113 CPU minutes and 16.5 minutes, 18 %
more than that run with the same benches.

Common-mode preset of the front end
-----------------------------------

The input common mode of the front end started each run about 0.25 V low
when AZ fell and only halved its distance to the settled level in every
sample, because the sense capacitors of the common-mode loop (cmfb_sc)
charged from the supply ramp and the refresh capacitors are of equal size.
That kept every front-end bench simulating 14 us of start-up (entry on
bench cost in CI) and the real macro's first valid sample close to the
tail of that convergence. The front end now presets the loop while az is
high: two tg_small switches hold the OTA outputs, and through the closed
autozero switches the input nodes, at VMID, and a third holds the loop's
sense node at vbcm, the settled state of the loop, as the filter's reset
already does. The switches sit on the OTA outputs, not on the input nodes,
and open when AZ falls at the start of a phase 1, while the autozero still
ties the input nodes to the outputs. The clock generator drives the preset
lines from az through two inverters (144 MOS instead of 140) and the front
end gains six MOS.

Input common mode at the end of phase 2 (probe copy of the front-end
bench, ``signoff sim`` at tt and ff_hot, schematic ota_fc; before: circuits
of e938744, after: circuits of 0d95025):

.. list-table::
   :header-rows: 1

   * - Sample ending at
     - tt before, V
     - tt after, V
     - ff_hot before, V
     - ff_hot after, V
   * - 4 us
     - 1.2604
     - 1.4966
     - 1.2333
     - 1.4920
   * - 6 us
     - 1.3803
     - 1.4976
     - 1.3657
     - 1.4920
   * - 8 us
     - 1.4397
     - 1.4983
     - 1.4314
     - 1.4944
   * - 14 us
     - 1.4916
     - 1.4989
     - 1.4887
     - 1.4966
   * - 20 us
     - 1.4981
     - 1.4990
     - 1.4959
     - 1.4968

The preset leaves the input common mode 2 to 5 mV from its settled level
when AZ falls (the current that the OTA outputs push into the preset
switches), and the loop halves that in every sample as before: at ff_hot it
is 2.4 mV off at 8 us, where it was 8 mV off at 14 us before. At ff_hot the
state-A sample at -250 fF read -0.830266 V at 6 us and -0.830267 V at 14 us;
before, it read -0.830316 V at 8 us and -0.830274 V at 14 us. So the
front-end benches now read from 7.97 us on, 6 us earlier, with the input
common mode closer to its settled level than at the former first read: the
filter reset, the chop start and the stair steps all moved with the reads
(frontend, gain, inl, model_frontend, offset, offset_unequal and headroom).

With the reads moved, ``signoff sim`` of each changed bench at tt printed
the gain at 2.98796 V/pF as before, a change with parasitic of 0.0847 %
against 0.0850 %, settling within 11.2 uV (59.5 uV at ff_hot against 59.2),
an INL of 0.00123 % FS against 0.00119 and the model agreement at
0.0232 % FS as before. The unequal-parasitic offset moved toward zero at
every corner (tt -0.720 and 0.719 fF against -0.727 and 0.725, ff_hot
-0.494 and 0.493 against -0.520 and 0.525), which fits reads that the
common mode no longer pulls. The wake bench, whose sequencer holds AZ for
six samples, now reads a first-sample error of 0.0000267 % FS at tt against
0.000213, with READY at 24.703 us as before. The clock rows are unchanged
to the last digit at tt, since AZ is low in the clock bench.
At the crossings ss_cold_hv and ff_hot_lv (``signoff sim
benches/crossing.toml`` of the front-end and gain benches, after the CI run
of 4c441ca) the gain was 2.7194 and 3.3153 V/pF, the change from 2 to
10 pF 0.0739 and 0.104 %, the settling within 3.3 and 85.2 uV and the drift
between two samples 1.5 and 4.3 uV, against 2.719 and 3.315 V/pF, 0.0747
and 0.105 %, 3.6 and 90 uV and 2.3 and 2 uV in the crossing table below.
The other crossings and benches were not run again.

The offset bench's extrapolation was checked by running a copy of it to
48 us in two mismatch samples at tt: the filter offset extrapolated from
the three chop states between 32 and 48 us agreed with the one from 8 to
24 us within 0.007 fF in both states (0.0163 and 0.0210 fF, -0.0737 and
-0.0666 fF in state A). Before the preset, two samples run on to 54 us had
settled 0.04 and 0.07 fF below the early value, so the slower start-up
mode noted in the entry on the filter OTA offset was the common mode. The
same copy, with the same netlist and mismatch seed and only the end time of
the transient changed, read the filter's first sample at -7.8 uV where the
bench read -27.9 uV, so its filter offset in the first sample was 0.016 fF
against 0.197 fF, while the front-end offsets agreed within 0.002 fF. The
cause of that difference was not traced; it is well inside the 4 fF row.

Front-end settling at ff_hot
----------------------------

The CI run found the change over the last 100 ns before the sample at
157 to 187 uV at ff_hot with 10 pF, against 150 uV, while tt, ss_cold and
ss_hot stayed within 45 uV and 2 pF within 10 uV. The waveforms at ff_hot
with 10 pF show a slow common-mode loop, not the differential loop. VMID
(within 8 uV), EXC, VEX and the C_R bottoms (within 5 uV of VEX) are still
in the last 100 ns of phase 2. At the cap_bcs corner C_R is 10 % below the
sensor's 1 pF, so EXC and the C_R bottoms leave about 0.15 pC of
common-mode charge on each input node. The input common mode steps 9.3 mV
(5.9 mV at ss_hot, where C_R is 10 % high; the switch edges add about
-1.5 mV at every corner), and the CMFB pulls the output common mode up by
162 mV to return it. With 10 pF the loop settles with 260 ns (243 ns at
ss_hot), because the sense capacitors drive the sink gates with only 0.82 of
the input step and C_A feeds back only about 1/14 of the output common mode.
At the sample the input common mode still rose 160 uV per 100 ns, vcmc
115 uV and the output common mode 2.3 mV, and FEOUT followed at 157 to
187 uV through the 0.5 pF sensor imbalance and the OTA's own common-mode
rejection under the 0.83 V output.

A common-mode amplifier (``cmfb_amp``) between the sense capacitors and
vcmc now closes the loop: a pmos pair against vbcm into a diode of two sink
fingers at their current density, 30 uA from AVDD in all. It takes the sink
gates off the sense capacitors (0.99 of the step reaches the pair) and gives
1.4 into vcmc, so the phase-2 loop settles with about 150 ns at ff_hot. The
input common mode rests below VMID by the amplifier's systematic offset,
4 mV in the stability bench's operating point and 2 to 21 mV in the ota_cm
transient (ff_hot the largest), the same in both phases, so it moves no
charge between them. A first version at half the current stopped the 2 pF
gain run at ff_hot with 'timestep too small' at 4.05 us and left 53 degrees
of common-mode margin at ss_hot.

The first trial of the amplifier was set aside because the stability bench
found no margin at ff_hot. Its operating point had landed on a second
solution of the DC loop that the bench closes through its 1 TH ties, with
the inputs at 3.76 V, vbcm at 4.04 V and the sense node at 6.3 V, all above
AVDD, and the low-frequency loop gain of every front-end loop at 0.05. The
sense node takes its DC level from an ideal source (vbcm plus the input
common mode less VMID), and above AVDD that source drives current through
the junctions of the off sense switches into vbcm, which raises the level
again. Newton reached that solution from zero with the extracted core, and
later in one loop at the slow, cold, 3.6 V crossing. The level is now
clamped to the rails, and every front-end loop lands in its working point,
2 to 4 mV below VMID. The bench prints each loop's input common mode, and a
loop more than 50 mV from VMID prints the failed-measure sentinel as its
margins. The clamp also gives the fast, hot, 3.0 V crossing its operating
point (see the crossing runs).

The runs below were made with ``signoff sim signoff/rancap.toml BENCH
--corner CORNER`` on the present netlist (extracted core with merged
fingers, autozeroed filter OTA) with and without the amplifier. The figures
without it are from the CI run of a7c9205.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, uV, without the amplifier
     - With the amplifier
     - Gain change 2 to 10 pF, %, without
     - With
     - Worst common-mode margin, deg, with
   * - tt
     - 33.4
     - 11.5
     - 0.090
     - 0.085
     - 70.0
   * - ss_cold
     - 25.2
     - 3.8
     - 0.071
     - 0.075
     - 69.2
   * - ss_hot
     - 36.1
     - 13.5
     - 0.074
     - 0.087
     - 67.0
   * - ff_hot
     - 169.7
     - 62.8
     - 0.134
     - 0.103
     - 70.0

With the amplifier the input common-mode step after 0.15 pC (ota_cm bench)
is at most 0.32 mV (ss_hot), the active current rises from 178 to 210 uA at
tt, the power-down current stays 0.60 uA at ff_hot, and the input noise at
ff_hot is 10.4 aF.

Noise bench operating point
---------------------------

The noise bench read 9.9 aF at tt and 12.75 aF at ff_hot in the CI run of
a7c9205 from decks whose operating point was wrong. In the amplify phase
ngspice found no operating point by gmin or source stepping and fell back
to its transient start, which left FEOUT at 3.30 V and the input nodes at
0.72 V with 10 pF, so the OTA was railed and added no noise (the amplify
figure was the kT/C of the 1.25 pF loads). The reset phase converged with
the common mode at 0.17 V instead of VMID. The switched-capacitor CMFB
gives its sense node no DC path, and gmin overpowers the 1 Tohm feedback
resistors that the decks used. The check of the resolution curve against
.noise at several parasitics found it, because the figures jumped with the
parasitic.

The decks now close the feedback with 1 TH inductors and set the sense node
of the common-mode amplifier where its refresh would leave it, clamped to
the rails, as the stability bench does. The bench prints the input common
mode against VMID in each phase and stops with an error beyond 50 mV. The
input noise at 10 pF is now 12.24 aF at tt and 13.81 aF at ss_hot (noise
bench with the common-mode amplifier), within the 20 aF row and further
from the 8 aF stretch.

Crossing runs
-------------

Each block's shortest bench was run once outside CI with
``signoff sim benches/crossing.toml BENCH --corner CORNER`` (``make
crossing``), on the present netlist: the extracted ota_fc (merged fingers),
the chop delay behind the latch, the autozeroed filter OTA and the
common-mode amplifier of the front end. The crossing corners are slow and
cold at AVDD 3.6 V with DVDD 1.08 V (ss_cold_hv), fast and hot at AVDD
3.0 V with DVDD 1.08 V (ff_hot_lv), and the passives against the
transistors: MIM and poly at their high corner with fast MOS
(ff_hot_rc_high) and at their low corner with slow MOS (ss_cold_rc_low). The
locked ss corners already hold high passives with slow MOS, and ff_hot low
passives with fast MOS. The offset bench runs without mismatch here, so its
OUT figures show the filter working at each crossing, not its spread.

No block stopped working or missed a row. The gain bench at ss_cold_rc_low
stopped with 'timestep too small' at 11.03 us on the bench's clock driver
at reltol 1e-4 and finished at 8e-5 (see the entry on transient stops). The
stability bench found no operating point at ff_hot_lv in the earlier
crossing runs, and one front-end loop at ss_cold_hv landed on the second
DC solution described under front-end settling at ff_hot, before the sense
level of the bench was clamped to the rails. With the clamp every loop
lands in its working point at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - Clock gap, ns
     - 10.02
     - 16.39
     - 13.61
     - 12.06
   * - Filter early lead, ns
     - 9.503
     - 16.18
     - 13.4
     - 11.54
   * - Chop edge after phase 1, ns
     - 19.44
     - 32.17
     - 26.73
     - 23.4
   * - OTA gain, dB
     - 80.4
     - 79.18
     - 79.2
     - 80.39
   * - OTA gain-bandwidth, MHz
     - 36.58
     - 31.43
     - 28.72
     - 39.96
   * - Differential phase margin, worst loop, deg
     - 65.84
     - 72.56
     - 71.45
     - 68.8
   * - Common-mode phase margin, worst loop, deg
     - 72.39
     - 68.02
     - 71.59
     - 67.4
   * - VMID error at the end of either phase, mV
     - 0.03267
     - 0.05191
     - 0.05755
     - 0.02675
   * - Front-end gain, 10 pF, V/pF
     - 2.719
     - 3.315
     - 2.717
     - 3.318
   * - Front-end drift between two samples, uV
     - 2.3
     - 2
     - 0.3
     - 2.9
   * - Settling over the last 100 ns, 2 and 10 pF, uV
     - 3.6
     - 90
     - 7.2
     - 26.4 (reltol 8e-5)
   * - Gain change 2 to 10 pF, %
     - 0.07465
     - 0.105
     - 0.08649
     - 0.083 (reltol 8e-5)
   * - Front-end bias against 10 uA, %
     - 0.01998
     - 0.01678
     - 0.03456
     - 0.001777
   * - OUT offset, chop state A, fF
     - 0.1351
     - 0.1689
     - 0.1999
     - 0.05845
   * - OUT offset, chop state B, fF
     - 0.1353
     - 0.1708
     - 0.2007
     - 0.05931
   * - OUT ripple between chop states, aF
     - 0.1866
     - 1.855
     - 0.803
     - 0.8648

With the trim and the drawn fe_caps, the trim, trim_caps and ota_cm benches
were added to the crossing configuration and run at the four crossings
(``signoff sim benches/crossing.toml``, circuits of c6fab2e with the
extracted fe_caps, on one machine with up to eight runs at a time), and the front-end
bench again at ss_cold_hv and ff_hot_lv:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - Trim range through the front end, fF
     - 423.25
     - 359.21
     - 423.5
     - 358.98
   * - Largest and smallest trim step, fF
     - 3.343, 3.323
     - 2.836, 2.817
     - 3.344, 3.324
     - 2.835, 2.816
   * - Trim gain change, code 0 to full code, %
     - 0.0027
     - 0.0040
     - 0.0057
     - 0.0032
   * - Phase-2 input common-mode step, trim bench, code 0 and full code, mV
     - 0.516, 0.521
     - 0.073, 0.073
     - 0.256, 0.259
     - 0.169, 0.172
   * - Phase-2 input common-mode step after 0.15 pC, ota_cm bench, mV
     - 0.052
     - 0.516
     - 0.117
     - 0.230
   * - Front-end gain, 10 pF, V/pF
     - 2.708
     - 3.295
     -
     -
   * - Front-end drift between two samples, uV
     - 1.6
     - 7.1
     -
     -

The trim works at every crossing: its range, step and gain change stay
as at the locked corners. Two common-mode figures pass the 0.5 mV of the
project's rows at the four locked corners and miss it at one crossing
each: the trim bench's phase-2 input common-mode step at ss_cold_hv (0.516
mV at code 0, 0.521 mV at full code) and the ota_cm bench's step at
ff_hot_lv (0.516 mV). The trim adds at most 5 µV to the first, so both
belong to the front end without the trim. The first grows with AVDD at
both process corners (ss 0.208 mV at 3.0 V and 0.516 mV at 3.6 V, ff 0.073
and 0.145 to 0.256 mV), which points at the charge that the switches' gate
swing injects; that was not traced further. No circuit was changed for
it: the front-end gain and drift at those crossings stay as at the locked
corners, and the switches that inject are the ones that the next work
draws. The
misses are listed in signoff/pending.

Zero-point trim
---------------

The trim is a pair of capacitor arrays on INP and INN, on the sensor side
of the input chopper, in the capacitor cell fe_caps together with C_A and
C_R. Each array holds 127 units of 1.3 µm in binary groups of 1 to 64, each
unit an instance of its own so that each draws its own mismatch. The
switches of trim_switch hold every group either at VMID or on a drive node.
The selected groups of the INP array follow the C_R bottom plate (VMID to
VEX in phase 2) and the same groups of the INN array follow EXC (VMID to
VSS), and the sign swaps the two drive nodes. So the differential charge is
VEX times the code's capacitance and the common mode cancels, as reviews N1
and N2 require. The eight TRIM lines are level-shifted by level_shift
cells, whose core node opposite the latch (the new port outb) gives the
complement of each static line without another inverter.

The unit was chosen with both terms of the kit's MIM model. A square of
side s gives 1.5 k s² + 0.16 s fF, where k is 0.9, 1.0 and 1.1 at the low,
typical and high MIM corners and the perimeter term stays put. A range of
250 fF at the low corner needs s of at least 1.15 µm, and a step of at most
4 fF at the high corner needs s of at most 1.51 µm. At 1.3 µm the schematic
unit is 2.49, 2.74 and 3.00 fF and full code 316, 348 and 381 fF. The
drawn cell adds 0.336 fF of wiring to every unit (entry on the drawn
front-end capacitors).

Simulation cost
~~~~~~~~~~~~~~~

The trim adds 128 MOS (eight level shifters and 32 tg_small) and 254 MIM
units to every bench that holds the front end. Side by side on this machine
at tt, the front-end bench took 82.45 s of user time on the circuits of
5adca21 and 106.44 s with the trim (commit 6c0f2a0 before it was
committed), 29 % more. Three copies of the trim deck run at once gave
94.2 s whole, 85.5 s with the trim switches replaced by 1 ohm to VMID and
96.9 s with the trim units removed, so the switches cost about 9 % and the
units nothing that the run-to-run spread shows. The rest was not split up
by these copies, and it belongs to the eight level shifters. The whole trim deck ran 411 accepted points per µs,
4.64 iterations per point and 2.93 ms per iteration, 78 s of load time
over 14 µs.

Each new bench was budgeted in the same product before it landed. The
trim bench runs 18 µs, about 411 × 4.64 × 2.93 ms × 18 = 100 s at tt, and
took 100.6 s there (120 to 123 s at ss_cold and ff_hot with two runs at
once). The trim-search bench runs 10 µs and 8 µs in two transients, and took
102.6 to 122.7 s a corner. The trim_caps bench is 14 AC analyses of the
capacitor cell and its switches, under a second a run, including its 16
mismatch samples. Its fault reruns only that bench. signoff/fe_caps.toml
took 23 s of user time.

Trim figures
~~~~~~~~~~~~

``signoff sim`` of each bench at each corner on commit 7a0cb1b, with the
schematic fe_caps:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Range through the front end, each sign, fF
     - 348.6
     - 380.7
     - 381.0
     - 316.5
   * - Gain change code 0 to full code, worst sign, %
     - 0.0029
     - 0.0026
     - 0.0082
     - 0.0030
   * - Phase-2 input common-mode step, full code, mV
     - 0.271
     - 0.203
     - 0.081
     - 0.148
   * - Same at code 0, mV
     - 0.271
     - 0.205
     - 0.076
     - 0.149
   * - Trim search code and residual, steps
     - 66, 0.059
     - 60, 0.374
     - 60, 0.331
     - 73, 0.373
   * - VMID against VEX/2, %
     - −0.089
     - −0.079
     - −0.100
     - −0.107

With the extracted fe_caps, the CI run of commit 859ac3e gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Range through the front end, each sign, fF
     - 391.2
     - 423.3
     - 423.6
     - 359.2
   * - Range from the trim_caps group weights, fF
     - 390.95
     - 423.06
     - 423.22
     - 358.83
   * - Gain change code 0 to full code, worst sign, %
     - 0.0034
     - 0.0026
     - 0.0090
     - 0.0034
   * - Phase-2 input common-mode step, full code, mV
     - 0.276
     - 0.210
     - 0.103
     - 0.151
   * - Same at code 0, mV
     - 0.273
     - 0.208
     - 0.088
     - 0.145
   * - Trim search code and residual, steps
     - 59, 0.241
     - 54, 0.298
     - 54, 0.263
     - 64, 0.0034
   * - Input noise at full code, aF
     - 12.45
     - 11.35
     - 14.05
     - 13.14

The drawn wiring adds 0.336 fF to each unit, so the range rose by 11 to
13 % and the search's codes fell. The search's probe step read 9.16, 9.02,
9.02 and 9.32 mV. The common-mode step at full code now lies 2 to 15 µV
above the one at code 0, 15 µV at ss_hot; the arrays' bottom-plate wiring
to vss (261 fF each) is drawn alike on both pins, and the difference was
not traced further, because it is 3 % of the 0.5 mV row. The noise at full
code equals the one at code 0 within 0.01 aF, because every unit loads
its pin alike at any code, with its bottom plate on VMID or on a switched
drive node.

The range through the front end agrees with the sum of the group weights
of the trim_caps bench within 0.1 %, and the step of the search's probe
(8.15 to 8.26 mV) is the mean step times the gain. The common-mode step at
full code equals the one at code 0 within 5 µV, so the balanced arrays leave
no common-mode charge. At full code of either sign, with the sensor moved
by 348 fF so that the net input spans ±250 fF, the ``headroom_trim`` bench
(outside CI) read FEOUT within 0.837 to 1.885 V at ss_cold and 1.020 to
2.296 V at ff_hot for a sensor base of 0.9 and 1.1 pF, with the output
common mode at 1.228 to 1.500 V and 1.497 to 1.828 V, as at code 0 in the
entry on the front-end headroom.

The bench was run again with the extracted fe_caps (circuits of c6fab2e).
With the sensor still moved by the fixed 348 fF, it read FEOUT down to
0.775 V at ss_cold, below the 0.82 V of the pin table. The deck had taken
the schematic's full code at typical as the shift, while the drawn full
code is 423 fF at ss_cold, so the net input reached -325 fF on one side
and the bench no longer tested the range it claimed. The deck now takes
the shift as the parameter trim_shift (391 fF, the drawn full code at tt),
set per corner from the trim bench's range with ``signoff sim
benches/long.toml headroom_trim --corner ss_cold --at trim_shift=423f``
(359f at ff_hot). So run, FEOUT stayed within 0.877 to 1.836 V at ss_cold
and 1.066 to 2.231 V at ff_hot, with the output common mode at 1.222 to
1.493 V and 1.489 to 1.817 V, inside the pin table's 0.82 to 2.33 V. Each
corner's eight transients of 12 µs took about 8 minutes of one thread with
up to eight runs on the machine.

The trim's planted fault wires group 6 of the INN array to the INP drive
node, a slip in the trim switches that cancels the largest group. It is
aimed at the monotonic row of the trim_caps bench, an AC bench of seconds,
and a copy with the fault read a step of -156.9 fF at code 64 at ff_hot.
The planted model fault of the feedback capacitors patched the C_A lines
that moved into fe_caps, whose layout the benches now simulate, so it was
replaced by a VMID divider leg drawn 6 % long (review P3). That moves the
excitation step that the model measures and the transistor gain alike, and
a copy with it read 2.888 V/pF in the front-end bench at tt, below the
2.94 V/pF of the typical row.

Two benches failed on their first run. The vref bench printed no VMID
ratio, because v(vexpin) was not among its saved nodes; it is saved now.
The first trim_caps bench named its sources as ``vt$&group``, which
ngspice does not expand inside a device name; it loops with foreach and
``{$group}`` now.

Offset bench and its end time
-----------------------------

A copy of the offset bench run to 48 µs had read the filter's first sample
differently from the bench (entry on the common-mode preset). Run again
(two mismatch samples at tt, committed circuits of 5adca21, ``signoff sim``
in a separate tree), the deck gave the same 9124 time points up to 24 µs
and the same figures to the last digit with ``tran 20n 24u`` and
``tran 20n 48u``: 0.196658 and 0.201317 fF in the two chop states of
sample 1 and -0.039747 and -0.038193 fF in sample 2. ngspice caps the step
at tstep whenever tstop/50 is larger, and every transient bench meets that
by a wide margin, so the benches' step control does not depend on their end
time. A maximum step of 10 ns moved the figures by at most 0.0005 fF and
cost 14 % more CPU time, so it was not adopted.

The figure depends on its first read instead. That read comes 1.45 µs
after the filter reset and still carries a start-up step of the filter
that halves in every sample, and the extrapolation multiplies the
difference of the first and third reads by 1/(1 - a²), about 50. The same
extrapolation from later triples of the 48 µs runs agreed within 0.003 fF
from 24 µs on and came out 0.21 and 0.08 fF below the bench's figure, so
the bench's figure of the OUT offset is good to about 0.2 fF, inside the
4 fF row. Reading at 16 to 32 µs would remove that error for about 20 CPU
minutes more in CI, which the CI budget does not leave. The earlier copy is
not in the repository. Its first read of -7.8 µV is the level that OUT
holds at the end of a state B, so it most likely started one state later.

Whole chain against the 200 Hz reference
----------------------------------------

``benches/chain_post.py`` holds the chain's OUT against a first-order
200 Hz response of unity gain that starts at the first read after the
step and moves at every read. The filter takes only the last FEOUT sample
of each chop state and dumps it in the first phase 2 of the next one, so it
updates once per state (125 kHz) and holds OUT for four reads in between, a
zero-order hold at the chop rate. A step reaches OUT three reads after the
step at 40.3 µs (the base deck) and four reads after the step at 46.3 µs
(chain_late), because the chop state toggles at 14 + 8k µs.

The model's filter recurrence (``model/rancap_model/chain_step.py``,
``python -m rancap_model.chain_step``) gives both figures from the base
deck's. After the same number of dumps OUT is the same in both decks, but
their reads lie one read apart on the reference, so chain_late adds one
read of its slope at the end of the record, A d³⁹⁸ (1 - d) with
d = exp(-2π · 200 Hz · 2 µs), 0.0925 % of the FEOUT step A. At ss the step
is smaller, so chain_late's lag of three reads just after the step,
A (1 - d³) = 0.680 % FS, is larger than its error at the end and sets its
figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - FEOUT step, V
     - Expected late minus base, % FS
     - Measured, % FS
     - Predicted late, % FS
     - Measured late, % FS
   * - tt
     - 0.747
     - 0.0919
     - 0.0921
     - 0.8503
     - 0.8505
   * - ss_cold
     - 0.680
     - 0.1270
     - 0.1266
     - 0.6808
     - 0.6804
   * - ss_hot
     - 0.679
     - 0.1268
     - 0.1266
     - 0.6800
     - 0.6798
   * - ff_hot
     - 0.829
     - 0.1020
     - 0.1030
     - 1.1410
     - 1.142

The steps are the front-end gain at 10 pF times 250 fF, at ss_cold from
the ss_cold_hv crossing (2.719 V/pF), and the measured figures those of
``make chain-corners`` on the circuits of 70b7abd. The recurrence alone,
with the drawn capacitors (pole at 201.09 Hz) and the DC gain of the
filter_gain bench, peaks right after the step (0.4994 % FS for the base
deck at tt). The transistor chain adds a deficit of OUT that grows to the
end of the record, which is why its error peaks at the last read. A lower
corner frequency with the DC gain held does not fit that shape: it puts
the peak at 486 to 654 µs and predicts differences of 0.136 to 0.151 %
FS.

Drawn front-end capacitors
--------------------------

``scripts/layout_fe_caps.py`` draws fe_caps on the kit's MIM PCells,
194.8 by 130.8 µm. The 16 units of C_A and C_R (12.86 µm) form a 4 by 4
Latin square, each of Ap, An, Rp and Rn once in every row and column, in a
ring of 20 dummies. The trim arrays sit beside it in 7 by 19 places each,
the INN array the mirror of the INP array, group 0 at the centre and every
other group in pairs through the centre, with dummies at the row ends. The
script computes the centroid of Ap against An, Rp against Rn, C_A against
C_R, each INP group against its INN group and each group against its
array's centre, and stops if any pair differs by more than 5 nm. Every
dummy has both plates on vss, which LVS drops as shorted. signoff/fe_caps.toml
holds the cell to the kit's DRC, LVS and a capacitance-only extraction, and
to one row that its wiring can move: the coupling from each input plate to
the other side's feedback plate, at most 100 aF, because 1.7 fF of it would
move the model row by 0.2 % FS.

Two drawings failed before this one. The first had 0.59 and 0.49 fF of
that coupling, because Magic counts the fringe from a TopMetal1 edge onto
lower metal out to 8 µm, and a Metal5 shield between them took off only
about 30 %. The rows were moved 8.5 µm apart, the bottom-plate tracks run
under the unit rows, each feedback track leaves toward its own pair's side
and the trunks sit under the dummy columns. The remaining 62.6 aF comes
from the xp and xn trunks in the middle channel.

The second drawing put each trim array under one TopMetal1 sheet, and the
trim was no longer binary. Every group's Metal2 track saw the sheet, and
end and top-row units saw less fringe than inner ones, so the groups gained
0.636, 0.659, 0.653, 0.540, 0.556, 0.518 and 0.524 fF of wiring per unit.
At the major carry (code 63 to 64) the step fell to 1.5 fF against a mean
step of 3.3 fF, and the step error of the trim_caps bench reached 0.46 to
0.57 step under mismatch at tt against the 0.5 step of its row. In the
present drawing each row has its own TopMetal1 strip over its plates,
every plate has Metal5 at 0.8 µm on every side (its neighbour, a vss
shield over each channel or a dummy block at the row ends), and a vss
Metal4 plane under the array hides the tracks and stubs from the strips.
Every group now gains 0.3351 to 0.3363 fF per unit, and the step error is
0.0032 to 0.0041 step without mismatch.

.. list-table::
   :header-rows: 1

   * - trim_caps on the extracted cell
     - tt
     - ss_cold
     - ff_hot
   * - Range, fF
     - 390.95
     - 423.06
     - 358.82
   * - Largest and smallest step, fF
     - 3.090, 3.070
     - 3.342, 3.323
     - 2.837, 2.817
   * - Step error, steps
     - 0.0037
     - 0.0032
     - 0.0041

These are ``signoff sim`` runs of the drawing of commit b4620ba. With 16
mismatch samples the step error runs from 0.033 to 0.112 step at
tt. The extracted cell holds 1545 fF of wiring. It adds 94 fF from each
pin to vss and 261 fF from each array's bottom plates to vss, which the
drive nodes carry, and it raises C_A and C_R by about 0.5 % over the
schematic, so the front-end gain at tt falls from 2.987 to about
2.973 V/pF (model bench, tt).

Front-end settling with the trim
--------------------------------

The settling row rose from 59.5 µV at ff_hot before the trim (commit
5adca21) to 68.1 µV with the trim and the schematic fe_caps and 77.1 µV
with the extracted fe_caps, against 150 µV. A copy of the gain deck with
10 pF alone and more nodes saved (``signoff sim`` at ff_hot on commit
22369cb, once with each fe_caps, kept outside the repository) read the
drift over the last 100 ns of each of its four samples:

.. list-table::
   :header-rows: 1

   * - Node, drift over the last 100 ns
     - extracted fe_caps
     - schematic fe_caps
   * - FEOUT, differential
     - -67.9, -69.6, 69.5, 77.1 µV
     - -60.9, -61.2, 61.8, 68.1 µV
   * - OTA input nodes, differential
     - -2.8, 2.9, 3.0, -3.2 µV
     - -2.4, 2.5, 2.5, -2.6 µV
   * - FEOUT common mode
     - 467 to 572 µV
     - 459 to 558 µV
   * - VMID, EXC, C_R bottom, trim drive nodes
     - at most 3 µV
     - at most 3 µV

The differential drift follows the sign of each sample's output, and the
references and drive nodes stand still, so it is the tail of the
differential loop's own settling and not a reference. The trim's 127 units
on each pin, and then the 94 fF of wiring that the drawn cell adds to each
pin, load the sensor side of the chopper, lower the loop's feedback factor
and slow that tail. The common mode still moves by about half a
millivolt, which the differential read does not see. No change was made,
because the row holds with half its limit to spare.
