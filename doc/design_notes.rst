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
The unequal-parasitic offset bench stops at 16 us in its second order at
ss_hot, and that corner stays on the pending list.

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

The DC operating point of every bench that holds the clock generator, the
level shifters and the bias together fails in gmin and source stepping, and
ngspice reaches the start of the transient only through its transient
fallback, which signoff notes for the gain, inl, offset, offset_unequal,
frontend and wake benches. Each block alone (bias and reference, front end,
filter, clock path) converges, and initial conditions on the two CMFB
control nodes did not help, so the cause is not found yet. The benches
measure only after the first sample, by which time the autozero has set
every node, and the first-sample row of the wake bench holds at every
corner. This stays open for the corner work.
