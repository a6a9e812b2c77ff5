cusp-receiver
=============

cusp-receiver is the differential line receiver of the wired management port
on an optical-link transceiver chip. It is a SKY130 hard macro that receives a
multidrop bus (A, B) over common modes from -2 V to +7 V and gives one 1.8 V
logic bit (RO) at 25 Mb/s. It powers down to well under a microamp and wakes
under the control of its own sequencer in a defined time.

Design
------

Each bus wire drives a res_high_po divider of about 13 to one toward a common
node (VCM), which a class-AB source-follower pair holds near VDDA/2. A pull-up
leg lifts each input node about 0.3 V above VCM, so the NMOS input pair of the
preamplifier works over the whole bus range. Two resistively loaded
differential pairs amplify the difference and set the common mode at the centre
of the comparator's input window. A self-biased complementary (Bazes)
comparator decides, and two inverters behind it give the loop the gain to fold
exactly at the network's threshold. The comparator's two outputs drive a level
shifter to RO and a pair of resistive feedback tees back into the input nodes.
The hysteresis is therefore a resistor ratio times VDDA, and it follows neither
temperature nor process. The network, preamplifier and comparator form one
drawn core.

::

   A --[Rin 54k]--+-- INP --> preamp --> Bazes comparator --+--> OUT/OUTB --> level shifter --> RO
                  |  (stage 1, stage 2)   + 2 inverters, nor |                 + hold gate
       VDDA-[sw]-[Rup 24k]                                  |
                  |-[Rg 6.2k]- VCM <-- class-AB follower     +--> feedback tee (120k, 120k, 2k) --> INP/INN
   B --(mirror image to INN)
   IBIAS --> bias, EN level shifter, power-down switches, VCM pre-charge
   CLK, RST_N, PD --> cusp_wake sequencer --> EN, HOLD, READY

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - A, B
     - input
     - bus, -2 V to +7 V
     - Bus wires. Each pin touches only res_high_po bodies.
   * - RO
     - output
     - VCCD
     - High when A - B is above the rising threshold. High in power-down and during the wake, with or without VDDA. If VDDA is lost while the receiver runs, RO keeps its last state, so it stays low if the bus was low.
   * - EN
     - input
     - VCCD
     - Enable from the sequencer, high to run. Read as power-down when VCCD is absent.
   * - FS
     - input
     - VCCD
     - Fail-safe mode while high and CAN is low.
   * - CAN
     - input
     - VCCD
     - ISO 11898 mode while high, whatever FS.
   * - HOLD
     - input
     - VCCD
     - Forces RO high.
   * - IBIAS
     - input
     - VDDA
     - 10 uA reference current sunk by the macro, opened in power-down.
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - Analog supply.
   * - VCCD
     - supply
     - 1.62 to 1.98 V
     - Logic supply.
   * - VSS
     - ground
     -
     - One ground for both domains.

The sequencer ``cusp_wake`` has the ports CLK (25 MHz management clock), RST_N
(active low), PD (power-down request, active high), EN, HOLD and READY.

Power states and supply order
-----------------------------

.. list-table::
   :header-rows: 1

   * - State
     - Entered by
     - EN
     - HOLD
     - READY
     - RO
   * - Off
     - PD high or RST_N low, at once and without a clock
     - low
     - high
     - low
     - high
   * - Waking
     - PD and RST_N released, two clock edges later
     - high
     - high
     - low
     - high
   * - On
     - HOLD_CYCLES (32) clock edges after EN rose
     - high
     - low
     - high
     - follows A - B

In Off every bias mirror, the follower, the pull-up legs and both comparator
tails are opened, VCM is pre-charged to VSS, and the sequencer's clock is
stopped by a kit clock gate, so only the gate's own clock pin toggles. A stopped
CLK freezes the wake where it is, and the count resumes on the next clock edge.

PD must be held high (or RST_N low) until VDDA is within its range. RO stays
high while VDDA is absent and PD is held. If VDDA is lost while the receiver
runs, RO keeps its last state, low included, until PD is asserted. A VDDA ramp
after the sequencer has released RO passes through levels at which the
comparator does not work, and RO can then fall.

Electrical characteristics
--------------------------

The table gives the least, typical and largest value of each figure over the
four sign-off corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, resistors and
capacitors high), ss_hot (3.0 V, 105 C, high) and ff_hot (3.6 V, 105 C, low),
with VCCD at 1.8, 1.62 and 1.98 V. Typical is the mean of the tt values. Every
figure comes from the CI run on commit 4dae23f (`.ci/run` in a fresh clone,
1039 s on 8 cores). In that run the whole macro (core, follower, bias and
output stage with the wiring between them) is simulated from its Magic
extraction (capacitance only). The sequencer's kit cells and the RO load
buffer are the kit's SPICE netlists. The three model rows come from the
Verilog-A model, fitted at each corner in the same run.

.. include:: characteristics.rst

Offset and mismatch
-------------------

No trim is applied. Over |offset_samples| fixed-seed mismatch samples at tt,
at bus common modes of -2 V and 7 V, the input offset (the mean of the rising
and falling thresholds) has a mean of |offset_mean| and a sigma of
|offset_sigma|. The extreme thresholds over the same samples are
|mismatch_rise| rising and |mismatch_fall| falling, against the
specification's +/-200 mV.

Operating modes
---------------

Two static VCCD-domain pins move the decision point. Each mode drives the
shunt nodes of two tees in the network: a leg from VDDA pulls one tee's shunt
node up and a leg to VSS pulls the other tee's shunt node down. Each tee is one
of the three strings of Rg, a wide arm from the input node to the shunt node
and a shunt of narrow units in parallel to VCM, so both input nodes carry the
same load in every mode. The pair injects about VDDA/R into the difference
whatever the bus common mode, so each mode's thresholds move by a resistor
ratio times VDDA, as the hysteresis does. The current that reaches an input
node is VDDA / (r3 + r1 + r1 r3 / r2), with r1 the leg, r2 the shunt and r3 the
arm. Its largest term is narrow over narrow times wide, so the shift per volt
follows the input resistor's wide unit, and the process corners, which move
the narrow unit about 3% against the wide one, reach it only through r1. The
legs and shunts are drawn side by side with dummies, A side against B side.

.. list-table::
   :header-rows: 1

   * - FS
     - CAN
     - Mode
     - Legs closed
     - Shift per volt of VDDA
   * - 0
     - 0
     - standard
     - none
     - 0
   * - 1
     - 0
     - fail-safe
     - up into the INP tee, down from the INN tee; legs of four narrow units (242 kohm), tees of 18 kohm and 3.2 kohm
     - -33.1 mV/V at tt (-109 mV at 3.3 V), CI run on commit 4dae23f, extracted macro
   * - x
     - 1
     - ISO 11898
     - up into the INN tee, down from the INP tee; legs of one narrow unit (60 kohm), tees of 24 kohm and 8.6 kohm
     - +212 mV/V at tt (+701 mV at 3.3 V), same run

FS and CAN are decoded in the VCCD domain before their level shifters: FS
counts only while CAN is low, so CAN wins, and both count only while EN is
high. In power-down every leg is open. With VCCD absent a weak pull-up in
each shifter holds its mode off, as the enable's holds the macro in
power-down; no bench runs the modes with VCCD absent. The modes may be changed while the receiver runs; RO is
correct within 1 us of the change.

In the fail-safe mode both thresholds lie below zero, so a bus that is idle,
open, shorted or terminated with no driver reads high with no bus biasing. The
idle-bus bench drives the bus low, lets go, and then leaves A and B open,
shorts them, or puts 120 ohm across them. Each pin carries 2 pF of pad and ESD
capacitance in that bench. An open bus settles through the network's 57 kohm
into each wire, so a larger capacitance on the pins delays RO's rise in
proportion. In the ISO 11898 mode the decision lies inside the 0.5 to 0.9 V
band of a CAN receiver.

The tables give the worst value of each row over the bus common modes -2, 2.5
and 7 V at each corner, and the range over 30 fixed-seed mismatch samples at
tt with the bus at 2.5 V.

Fail-safe mode
~~~~~~~~~~~~~~

.. include:: mode_failsafe.rst

ISO 11898 mode
~~~~~~~~~~~~~~

.. include:: mode_iso11898.rst

Crossings
---------

Each block's shortest bench was also run at seven crossings of the
specification's ranges, outside CI: ss cold with low resistors, ff hot at
3.0 V, sf and fs at both ends of the temperature range, and fs hot at 3.6 V.
That run (``make crossings`` on commit ec9d38c) met 91 of 91 rows. It
predates the drawn macro: the core was extracted and the follower, bias and
output blocks were schematics with estimated wire loads. Its largest power-down current, 0.37 uA, is at fs, 3.6 V and 105 C. The
record is in the crossings page of this folder.

Wake timing
-----------

.. list-table::
   :header-rows: 1

   * - Event
     - Time after PD falls
   * - EN rises (second clock edge)
     - 40 to 80 ns
   * - Bias and follower settled
     - under 1 us
   * - HOLD falls, READY rises (32 edges after EN)
     - 1.32 to 1.36 us
   * - RO correct, bus low
     - 1.33 us at every corner

The EN and HOLD times follow from the sequencer's count of 25 MHz clock
edges. The time to a correct bit on RO comes from the wake bench in the CI run
on commit 4dae23f, at the four corners, with the whole macro extracted and the
synthesised sequencer at transistor level (1.330 to 1.331 us). With the bus
high through the wake, RO never dips (same run, every corner).

Sequencer
---------

``cusp_wake`` is co-simulated in Icarus through ngspice's d_cosim with the
receiver's model, a 25 MHz clock and the bus at -2 V and 7 V common mode. The
logic bench checks five wakes: from power-down, after a PD pulse shorter than
a clock, with PD and then RST_N asserted during the count, and with the clock
stopped before EN and during the count. In each it checks the edge on which
EN, HOLD and READY move, that RO stays high until HOLD falls, and that RO
follows the bus afterwards. A reset test in Icarus fails on any unknown on EN,
HOLD or READY after reset by PD or by RST_N, and on any unknown counter bit
once EN is high. Both read zero failures in the CI run on commit 4dae23f, and a copy of the
sequencer whose hold count ends one edge early fails the logic bench.

The sequencer goes through the stock OpenROAD flow on sky130hd (``flow/``) at
40 ns, with the kit's ss library at 1.60 V and -40 C as the slow corner, its
ff library at 1.95 V and -40 C as the fast corner, and a 5% derate. The
figures below come from the flow bench in the CI run on commit 4dae23f, on the
routed block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing violations
     - 0
   * - Worst setup slack
     - 8.91 ns (slow)
   * - Worst hold slack
     - 0.155 ns (fast)

Behavioural model
-----------------

model/cusp_receiver.va is a continuous-time Verilog-A model for OpenVAF, with
no events. Its states are first-order nodes:

.. list-table::
   :header-rows: 1

   * - Node
     - Equation
   * - network
     - tau_network d(x)/dt + x = k_a (A - VCM) - k_b (B - VCM) + k_feedback VDDA d
   * - stage 1
     - tau1 d(y1)/dt + miller1 d(y2)/dt + y1 = limit1 tanh(gain1 (x - offset) / limit1)
   * - stage 2
     - tau2 d(y2)/dt + y2 = limit2 tanh(gain2 y1 / limit2)
   * - comparator
     - tau_comparator d(c)/dt + c = (VDDA/2) tanh(gain_comparator y2 / (VDDA/2))
   * - output stage
     - tau_output d(r)/dt + r = d
   * - RO
     - VCCD (1 + tanh(gain_output r)) / 2

Here VCM = vcm_ratio VDDA, and d = tanh(gain_inverters c / (VDDA/2)) is the
decision that the inverters feed back through the tees, so the hysteresis
comes from the network's feedback fraction times the output swing. The
output pole sets RO's delay and the steep stage behind it sets RO's edge. RO
is held at VCCD while HOLD is high, EN is low or the bias state (time
constant tau_bias) has not settled. Each wire loads the bus with r_bus
to v_bus_open, and VDDA carries i_active once the bias has settled.

The model bench fits these parameters at each corner from simulations of the
extracted macro at that corner. Operating points with the comparator's outputs
held by sources on the macro's inner nets give k_a, k_b, vcm_ratio, the bus load, k_feedback and the
preamplifier's limits. An open-loop AC run at balance gives the gains and the
network's pole, each pole from its phase lag (an Elmore time constant), and a
second AC run with stage 2 in its limit gives stage 1's own pole, the rest of
its balanced pole being stage 2's Miller charge. Stage 2, the comparator and
the output stage slew, so their poles are fitted to a closed-loop step of the
macro, each driven by the transistors' own input waveform, and the output
stage's steepness is fitted to RO's 10-90% edge on the same step. The model
and the transistors then run the delay bench's drive (+/-1.5 V, 25 Mb/s) at
bus common modes of -2 V and 7 V. The table gives the slower edge of both
runs, the largest error of any edge, and RO's mean 10-90% edge on the fit's
step. Its figures come from the model bench in the CI run on commit 4dae23f:
the transistor columns from the extracted macro, the model columns from the
model fitted in that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ns)
     - Model (ns)
     - Worst edge error
     - RO edge, transistors and model (ns)
     - Model hysteresis
   * - tt
     - 9.93
     - 9.91
     - 3.02 %
     - 0.074, 0.074
     - 47.3 mV
   * - ss_cold
     - 11.61
     - 11.72
     - 3.53 %
     - 0.106, 0.106
     - 46.0 mV
   * - ss_hot
     - 12.95
     - 12.69
     - 1.98 %
     - 0.103, 0.103
     - 45.5 mV
   * - ff_hot
     - 8.68
     - 8.64
     - 2.86 %
     - 0.069, 0.069
     - 46.8 mV

The model reads the FS and CAN pins as the bias block decodes them, and adds
each mode's shift to the network as a fraction of VDDA. The model_modes bench
fits the two shifts at each corner from the transistors' settled thresholds
at 2.5 V common mode, then finds the model's own thresholds on a slow
triangle. The table gives both, in mV, from the same CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standard, transistors / model
     - Fail-safe, transistors / model
     - ISO 11898, transistors / model
     - Worst difference
   * - tt
     - +23.9, -22.8 / +23.6, -23.6
     - -85.3, -131.9 / -85.6, -132.9
     - +724.9, +678.2 / +724.7, +677.4
     - 0.91
   * - ss_cold
     - +22.8, -22.3 / +23.0, -23.0
     - -76.9, -122.0 / -76.8, -122.6
     - +665.1, +620.1 / +665.3, +619.4
     - 0.73
   * - ss_hot
     - +23.1, -21.8 / +22.8, -22.8
     - -76.5, -121.4 / -76.9, -122.4
     - +663.7, +618.9 / +663.4, +618.0
     - 1.02
   * - ff_hot
     - +25.1, -22.5 / +23.4, -23.4
     - -93.4, -141.0 / -95.1, -141.9
     - +783.1, +735.6 / +781.5, +734.8
     - 1.72

On 2032 bits of PRBS-7 at 25 Mb/s and +/-0.3 V, with the bus at -2 V and 7 V,
the model's data-dependent jitter is 0.0008 ns peak to peak at tt. The model
has no difference between its rising and falling paths, so this figure leaves
out the transistors' pulse-width distortion (at most 0.451 ns). On the slower
edge the model lies within 0.26 ns of the transistors at every corner.

Typical curves
--------------

Every plot is drawn by tools/datasheet.py (``make datasheet``) from the CI run
on commit 4dae23f, except the delay against amplitude, which comes from the
delay sweep ``make delay_curve`` run on the same commit. Each plot names its
run.

.. figure:: plots/mode_transfer.png

   RO against A - B in the standard, fail-safe and ISO 11898 modes at tt and
   2.5 V common mode (threshold bench, coarse pass). Extracted macro.

.. figure:: plots/delay_amplitude.png

   Propagation delay of the slower edge against differential amplitude in
   the standard mode, the worse of the bus common modes -2 and 7 V, at each
   corner (delay bench, 25 Mb/s). Extracted macro.

At small drive the network's pole sets the delay, so the delay grows as the
amplitude falls. The delay sweep gave these figures (slower edge, worse of
-2 and 7 V common mode):

.. include:: delay_amplitude.rst


.. figure:: plots/threshold_transfer.png

   RO against A - B at tt and 2.5 V common mode (threshold bench, coarse pass),
   with the settled thresholds. Extracted macro.

.. figure:: plots/delay_common_mode.png

   Propagation delay of the slower edge against bus common mode at each
   corner (delay bench). Extracted macro.

.. figure:: plots/hysteresis_temperature.png

   Settled hysteresis at -40, 27 and 105 C, at 3.0, 3.3 and 3.6 V, at the tt,
   ss and ff corners (drift bench). Extracted macro.

.. figure:: plots/wake.png

   Wake from power-down at tt with the bus low (wake bench), with the
   synthesised sequencer at transistor level. Extracted macro.

.. figure:: plots/model_transistors.png

   RO of the model and of the transistors on the same drive at tt, with the
   bus at -2 V common mode (model bench). Extracted macro against the fitted model.

.. figure:: plots/model_jitter.png

   Histogram of the model's edge delays on the long PRBS at tt (prbs bench).
   Model.

Device voltages
---------------

With A and B at +7 V and -2 V, either way round, the overstress bench reads
every MOSFET's terminal voltages at the operating point in four states:
running, powered down, and VDDA absent (held to VSS by 1 Mohm) with VCCD
present and EN high or low, each in the standard, fail-safe and ISO 11898
modes and with both mode pins high. No device is past its rating (thick oxide 5.5 V
from gate to source, drain or bulk and 10.5 V from drain to source, thin oxide
1.98 V) at any corner. The largest thick-oxide stress is 3.77 V at ff_hot, and
the thin-oxide devices see no more than VCCD (CI run on commit 4dae23f, 215
devices of the extracted macro).

Layout
------

The macro ``cusp_receiver`` is 302.7 by 178 um (53,881 um2) with its origin
at the lower-left corner. Every signal pin is at the boundary, and the
supplies are met4 straps across the whole height for the chip's grid to drop
vias on. build/layout/cusp_receiver.lef is its abstract, written by Magic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - x (um)
   * - A
     - bottom
     - met2
     - 4.255 to 4.655
   * - B
     - bottom
     - met2
     - 7.585 to 7.985
   * - HOLD
     - top
     - met3
     - 207.595 to 208.495
   * - RO
     - top
     - met3
     - 213.425 to 214.325
   * - IBIAS
     - top
     - met3
     - 257.79 to 258.79
   * - EN
     - top
     - met3
     - 259.09 to 260.09
   * - FS
     - top
     - met3
     - 260.39 to 261.39
   * - CAN
     - top
     - met3
     - 261.69 to 262.69
   * - VSS
     - strap, full height
     - met4
     - 106.5 to 109.5 and 258.29 to 261.29
   * - VDDA
     - strap, full height
     - met4
     - 132.0 to 135.0 and 261.79 to 264.79
   * - VCCD
     - strap, full height
     - met4
     - 265.29 to 268.29

The core fills the left of the macro with the bus pins under its input
network. The VCM follower sits beside the core's VCM end at the bottom right
and the bias block above it, and the output stage sits in the core's empty
top-right corner, over the ends of the OUT and OUTB tracks. Each cell is drawn
by its own script in layout/ with devices from the kit's Magic generators.
The core's script draws its wiring from a track plan written out by net, and
layout/cusp_receiver.py places the cells and writes every wire between them
by net. The mode nets from the bias block reach the core's mode switches
through a five-track met2 channel above the core.

The wiring between the cells stays inside its budgets: VCM reaches the core
over 1.13 ohm of met3 (sheet resistance times squares, from the layout
script), and OUT and OUTB gain 5.2 and 3.7 fF over the core alone.
The whole macro passes Magic's DRC, the kit's KLayout DRC, LVS and
signoff's check of its LEF, and its extraction holds 2,064 fF of wiring
capacitance (CI run on commit 4dae23f). The delay on the whole extraction is
13.01 ns at ss_hot in the standard mode. The opened mode legs cost 0.05 ns of
delay on the schematic at ss_hot (9.42 against 9.37 ns with the legs and their
switches left out and the tees kept, delay bench, 7 V common mode, private
runs on commit 4dae23f).

.. figure:: plots/macro_layout.png

   The macro, 302.7 by 178 um, from layout/cusp_receiver.py: the core on the
   left, the VCM follower and the bias block in the right column, the output
   stage in the core's top-right corner, and the met4 supply straps.
