GAMUX datasheet
===============

GAMUX is one channel of a 3.3 V data-acquisition front end on SKY130 g5v0d10v5 devices. It
selects one of four single-ended sensor inputs with a transmission-gate multiplexer and amplifies
the selected input by 1, 2 or 4 into a fast ADC. The gain stage is a rail-to-rail class-AB
second-generation current conveyor (CCII+). Y follows the selected input, X copies Y onto a
switched resistor R_X, and Z delivers the X current into a fixed R_Z, so the gain is R_Z/R_X.
Only R_X changes with the gain, so the Z-node pole stays where it is and the bandwidth holds
above 20 MHz at every gain. A second copy of the same conveyor cell buffers the Z node into the
load. There is no trim, and every figure in this datasheet is untrimmed.

Block diagram
-------------

::

    in0..in3 ──► mux4 ──ym──► Y  CCII  Z ──zg──► Y  CCII  X ──► out
                  ▲            (gain)  X          (buffer) Z┘    (10 kohm ‖ 2 pF to vcm)
                  │                    │
     sel1:0 ─► ctrl ─► on/off          x ──► R_X units A, B, C, D ──switch──► vcm
     gain1:0 ─►     ─► gb, gcd         zg ─► R_Z unit ───────────────switch──► vcm
     ib ──► bias ──► ib_gain, ib_buf

The decoder (ctrl), the multiplexer and the bias block are simulated from their schematics. The
gain conveyor and the resistor array are drawn, and every figure below that names the extracted
core comes from their extracted layouts (capacitance only).

.. figure:: plots/gamux_ccii.png

   The drawn conveyor, gamux_ccii (147.9 x 141.8 um), drawn by ``make plots-layout`` from the
   layout that ``make layout`` writes.

.. figure:: plots/gamux_rarray.png

   The drawn resistor array, gamux_rarray, drawn by ``make plots-layout``.

Pins
----

===================  =========  ===========================================================
Pin                  Direction  Function
===================  =========  ===========================================================
in0, in1, in2, in3   input      Sensor inputs, 0.3 V to vdd - 0.3 V
out                  output     Channel output about vcm, into an ADC input of 10 kohm ‖
                                2 pF returned to vcm, the load of every figure but the gain-1
                                overshoot row into 2 pF alone; with a much lighter load (0.5 pF
                                or none) the gain-1 bandwidth falls under 20 MHz at ss_hot
sel0, sel1           input      Channel select, static 3.3 V CMOS
gain0, gain1         input      Gain select, static 3.3 V CMOS
vcm                  input      Mid-rail reference for R_X, R_Z and the load
ib                   input      10 uA bias current into the pin
vdd, vss             supply     3.0 to 3.6 V
===================  =========  ===========================================================

Operating conditions
--------------------

=============================  ===============================================================
Condition                      Value
=============================  ===============================================================
Supply vdd                     3.0 to 3.6 V
Temperature                    -40 to 125 C
Bias current into ib           10 uA. The pin sits one NMOS gate-source drop above vss
                               (1.07 V at tt, 1.13 V at ss_cold), so a current source from vdd
                               keeps at least 1.6 V at 3.0 V.
vcm reference                  vdd/2 from a source under 10 ohm up to 100 MHz. R_X, R_Z and
                               the load return up to 0.4 mA peak to it at full scale.
Signal source                  Characterized through 1 kohm in series with 2 pF to ground
Load                           10 kohm in parallel with 2 pF, returned to vcm
Control pins                   Static 3.3 V CMOS levels, characterized through 1 kohm with
                               2 ns edges
=============================  ===============================================================

The control pins are 3.3 V inputs. When they are driven from the 1.8 V core (vccd, 1.6 to
1.95 V), for example by a scan sequencer, you must pass them through the four-bit level shifter
gamux_lshift, which is placed beside the channel. A 1.60 V core high applied directly reads as a
low at slow process and 3.6 V.

The characterization corners are these:

=========  =======  ======  ===========  =====================
Corner     Process  Supply  Temperature  Resistors, capacitors
=========  =======  ======  ===========  =====================
tt         tt       3.3 V   27 C         typical
ss_hot     ss       3.0 V   125 C        high
ss_cold    ss       3.0 V   -40 C        high
ff_cold    ff       3.6 V   -40 C        low
=========  =======  ======  ===========  =====================

Gain and channel selection
--------------------------

===========  ====  =============
gain1 gain0  Gain  R_X units on
===========  ====  =============
0 0          1     A
0 1          2     A, B
1 x          4     A, B, C, D
===========  ====  =============

===========  =======
sel1 sel0    Channel
===========  =======
0 0          in0
0 1          in1
1 0          in2
1 1          in3
===========  =======

Using GAMUX in a scanning ADC front end
---------------------------------------

Set the channel and the gain, wait for the output to settle, and then sample. Channel changes
are break-before-make: the new channel's gates start to turn on only after every other channel's
gate drives have turned off, so two sensors are never shorted together. The least gap in the
scan is given in the results table.

Allow the settling time below, plus the ADC's own acquisition, between a change of sel1:0 or
gain1:0 and the sample strobe.

Settling
--------

The channel's output slews at the tail current of the conveyor's X loop over its compensation
capacitance, and after the slew its Z copy carries a tail that decays with a time constant of
about 20 ns at tt and 23 ns at ss_hot (block deck of the model bench, gain 1, in the sign-off
run of 5f3e8ac). A full-scale channel change at gain 1 (in0 at vcm - 1.2 V, in1 at vcm + 1.2 V,
sel0 rising and then falling) is therefore the slowest case. It is simulated on transistors at
every corner (bench change), and the model runs the same change at the same corner (bench model).
The table gives the slower of the rising and the falling change, to 0.1% of the 2.4 V step, from
the select edge.

.. include:: tables/settling.rst

The model takes its slew rate and tail from full-scale steps of the gain stage and buffer in its
own block deck, not from this change. Its error against the transistors is the project's row
model_settling_agreement, at most 20% at every corner.

For every other state of a scan, the settling comes from the Verilog-A model of the channel.
``make model-scan`` steps the model through every channel and gain state at tt and writes one
settling time a state. The plot ``plots/scan.png`` is drawn by ``make plots-scan`` from that run,
and its title gives the slowest state.

.. figure:: plots/scan.png

   Channel scan on the model (``make model-scan`` at tt, then ``make plots-scan``).

Settling to 0.1% of each step on the model at tt, in ns:

.. include:: tables/scan.rst

The model was not run for these records at the other corners. The model's slew and tail were
fitted on full-scale steps, and the smaller steps of the scan were not compared with the
transistors.

Results
-------

The table gives each row of the specification and the project's own rows with its limit, its
value at tt and its worst corner, from the sign-off run of ``.ci/run`` (``make check``) that
``make datasheet`` read. The transistor figures come from the extracted core (gamux_ccii and
gamux_rarray from their drawn layouts, capacitance only) with the multiplexer, the decoder, the
bias block and the level shifters from their schematics. The source column names the bench and
says whether a figure comes from the model. Every figure table of this datasheet is written into
``doc/tables`` by ``make datasheet`` (``scripts/datasheet_tables.tcl``), which fails rather than
leave a figure out.

.. include:: tables/results.rst

The gain error is the slope between inputs of vcm - 0.3 V and vcm + 0.3 V against the nominal
gain; taken between the end points of the whole 2.4 Vpp output, it exceeds 2% at gain 2 at
ss_hot.

Start-up reads 0 us because every bias output is within 2% of its final value before the supply
reaches 90% of its end value, where the bench starts its clock. The rows that are not met are
listed with their reasons in ``signoff/pending``.

Frequency response
------------------

.. figure:: plots/gain.png

   Gain from the ideal source ahead of the 1 kohm to out at each gain, tt solid and ss_hot
   dashed, extracted core. The dotted line marks 20 MHz. Drawn by ``make plots-gain`` from the
   runs of bench ac at tt and ss_hot.

The response is taken from the source, so the pole of the 1 kohm and 2 pF source network
counts in the bandwidth. The lowest bandwidth of each gain is in the results table.

Distortion
----------

.. figure:: plots/thd_gain2.png

   THD spectrum at gain 2, 1 MHz, 2.4 Vpp at the output, 3.0 V. The blue lines are the long
   record of the Verilog-A model (``make model-thd``) and the green and red lines the second to
   fifth harmonics of the transistor thd bench at tt and ss_hot, extracted core. Each line is
   drawn up from the floor of the plot, -120 dBc. Drawn by ``make plots-thd``.

The transistor thd bench keeps four periods after two of settling, and its THD is in the
results table. The model's record (``make model-thd`` at tt and 3.0 V, 64 periods) reads these:

.. include:: tables/thd.rst

The third harmonic dominates on transistors and on the model. The model's soft clipping is
shaped from the swing run alone, so its harmonics are an estimate of the shape, not a figure
that replaces the thd row.

Supply rejection
----------------

The supply rejection is referred to the input, 20 log10(gain / \|v(out)/v(vdd)\|), with an AC
source on vdd and on every control pin that is held high (its driver runs from the same supply).
The vcm reference is driven from the testbench's own mid-rail source through 10 ohm and does not
follow vdd, so the figures assume that your vcm reference is quiet. Ripple on vcm is not
covered here. The bias current into ib is ideal in the bench.

.. include:: tables/psrr.rst

All are from bench psrr on the extracted core.

Noise
-----

The noise comes from ngspice's ``.noise`` analysis at the operating point with the input at
vcm, channel 0 selected. ngspice has no periodic noise analysis and its devices are silent in
transient, so no figure here includes the noise of a switching event. The densities are
input-referred to the source ahead of the 1 kohm. The integrated figure is the rms output noise
from 100 Hz to 100 MHz, and the signal-to-noise ratio is that of a 2.4 Vpp sine at the output
over it. The noise of the testbench's own resistors (the 1 kohm source, the 10 kohm load, the
10 ohm vcm source) is left out, so the figures are those of the channel.

The kit gives a fully-on g5v0d10v5 NMOS negative thermal noise, so the simulated share of an
on-switch is wrong. The shares of every MOS in the multiplexer and in the resistor array are
therefore removed, and each on-switch is replaced by an **estimate** of 4kT·Ron, where Ron is
the switch's small-signal resistance that the same bench measures on a copy of the block at
zero current. The multiplexer switch is in series with the input. Each R_X unit's switch reaches
Z through R_Z over R_X, and the R_Z switch is in series with Z, so these two are divided by the
gain once referred to the input. The units B, C and D are taken equal to unit A, which is the
same device with the same gate drive. The capacitor switches of the array reach Z only
through their capacitors and are left out of the estimate, which no run has checked. The
second table gives the estimate's share of the noise density. The bench also checks that the
array's res_high_po units make their thermal noise in ``.noise``, and fails when their share
lies outside 0.5 to 2 times that of ideal 10 kohm units.

.. include:: tables/noise.rst

.. include:: tables/switches.rst

All are from bench noise on the extracted core. The gain conveyor dominates the noise, so the
input-referred density falls as the gain rises while the output noise grows.

Input and output ranges
-----------------------

The range is read from a slow ramp of the input (20 us, rail to rail at gain 1, 1.5 times the
full-scale input at gains 2 and 4). The incremental gain at each point is the chord over ±20 mV
of output, and the reference is the chord over ±0.3 V of output about vcm. The **linear range**
ends, on each side, where the incremental gain departs by more than 1% from the reference and
stays out to the end of the ramp. The **swing** ends where it departs by more than 10%, which is
where the output stops following. A departure inside the linear range, for example where the
complementary input pairs of the conveyor hand over, does not end the range, and its largest
value is given in the last column.

.. include:: tables/range.rst

All are from bench range on the extracted core. The input pins' range is 0.3 V to vdd - 0.3 V,
which the gain-1 input range must cover. The output ranges at gains 2 and 4 are to be read
beside the copy error at full scale that bench copy prints (a block target that is still
missed). The swing column shows how far the output follows before its incremental gain falls by
10%.
