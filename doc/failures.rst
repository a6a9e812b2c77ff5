Design failures
===============

Each entry names the run that showed the failure, its cause and the fix.

Comparator power-down preset drew 154 uA
----------------------------------------

The first power-down run of the whole receiver (powerdown bench, tt, schematic)
read 154 uA. The comparator's self-bias node was preset to VDDA and its output
node to VSS. In power-down the preamp's loads carry no current, so both
comparator inputs sit at VDDA and both NMOS input devices conduct, which made
a path from the bias preset through the two NMOS inputs into the output preset.
Both nodes are now preset to VDDA. The same bench then read 0.55 uA at ff_hot.

Sequencer lost counts with 1 ns time steps
------------------------------------------

With the benches' maximum time step at 1 ns, the wake and function benches
read no READY at ff_hot, and the sequencing bench at tt raised READY 16 clocks
late. The synthesised sequencer alone, with the same stimulus, showed that the
kit flip-flops are simulated wrongly once the step reaches 0.5 ns with the
trapezoidal method, or 1 ns with Gear's method at ff_hot, while 0.2 ns with
Gear's method and 0.1 ns with the trapezoidal method agree with the RTL at tt
and ff_hot. Every bench that holds the sequencer now runs Gear's method with a
0.2 ns maximum step.

Start-up current rang with the trapezoidal method
-------------------------------------------------

The first startup bench read a comparator current with a triangular ripple of
about 10% at the 1 ns step, so the 95% crossing came at the end of the run.
The ripple was trapezoidal ringing on the ammeter's branch current, not the
circuit. The startup and window benches run Gear's method.

RO fell with VDDA absent at ss_cold
-----------------------------------

A run of the sequencing bench with VDDA held at 0 V, the bus high and the
sequencer released (ss_cold) showed RO falling to 0 V when HOLD dropped. The
output stage read RO high only when out and outb were both at 0 V, but with
VDDA absent the bus current through the network lifts out and outb to about
0.77 V, clamped by the comparator's PMOS drain junctions. That is too high for
the minimum thick PMOS pull-up at 1.62 V and -40 C, so the latch kept whatever
state the operating point gave it. The output stage now forces RO high
whenever ENH is low, which covers power-down with or without VDDA, and the
both-low pull-up was removed. The case stays in the supply_sequencing row as
late = 2.

RO kept low when VDDA was lost while running
--------------------------------------------

The documents said RO stays high while VDDA is absent. A run of the extracted
macro outside the project's benches, with the receiver on and the bus low and
VDDA then opened and held to VSS by 1 Mohm, kept RO low; with PD held RO
stayed high. The bus current through the network lifts VDDA, the EN level
shifter's ENH follows it, and the output latch keeps its state. The
supply_sequencing row removes VDDA only from power-up with the bus high, when
RO high is both the latch's preset and the right bit. The documents now state
both cases; no project bench runs the loss, and the planned VDDA monitor is
the remedy.

Soft decision loop read short of the network's hysteresis
---------------------------------------------------------

The design review's runs of the first threshold bench at ff_hot, with ramps
of 4, 16 and 64 us, read 35.8, 32.0 and 30.5 mV of hysteresis. The feedback
network alone gives 48.5 mV there (threshold bench, network_hysteresis_mv). The Bazes output moved at about 15 V/V of the preamp output, so OUTB
began to move and feed back through the tee well before the loop snapped, and
the loop folded early. The swept bench also read past the fold by an amount
that depended on the ramp time. Two inverters now sit between the Bazes
output and the NOR gates, and the benches find each threshold in a coarse
pass and then cross it at 2 mV/us. With one inverter the settled hysteresis
at ff_hot was still 11% short of the network's value; with two it is within
1.6% at every corner (threshold bench, schematic). Crossing at 0.5 mV/us, four
times slower, moved the hysteresis by at most 0.2% at any corner (threshold
bench, schematic, bus at -2, 2.5 and 7 V), and by at most 0.3% once the core
was drawn with its wider input pair (extracted core, commit 8d24732).

Window bench read the gain inverters' current
---------------------------------------------

After the inverters were added, the window bench at ss_cold read a window of
1.23 to 1.32 V and a margin of 30 mV. The bench took the window's edges from
the swept comparator's supply current, which now held the inverters'
crossover current as the Bazes output passed their threshold. The bench now
reads the drop on the Bazes PMOS tail switch, which carries the pair's
current alone, and the margin at ss_cold is 195 mV. The startup bench reads
the comparator's current the same way.

Output latch left undriven in power-down
----------------------------------------

The first crossings run read 25.2 uA of power-down current at fs, 3.6 V,
105 C (powerdown bench, schematic), all but 0.36 uA of it from VCCD in the
output stage. With OUT and OUTB both low in power-down, neither pull-down of
the level shifter's latch is on, and leakage held out_vccd near 1.15 V, so
the ro_b inverter conducted from rail to rail. RO still read high through the
hold gate, so only the current showed it. A minimum NMOS now pulls outb_vccd
low whenever live_b is high (ENH low), which holds the latch in its RO-high
state with no static path. The same bench then read 0.37 uA at that crossing
and 0.58 uA at ff_hot.

Start-up bench read a comparator with no current
------------------------------------------------

With the core extracted, the startup bench at ss_cold read a start-up time of
0.53 us from a tail-switch drop of 10 uV. The bus was 0.3 V high, so the
comparator sat fully decided and almost no current flowed in its series pairs
(21 mV of drop at tt against 10 uV at ss_cold), and the 95% point fell on slow
leakage settling rather than on the self-bias loop. The bench now holds the
bus balanced inside the hysteresis band, where the comparator draws its
operating current (24 mV of switch drop at ss_cold), and reads 24 ns there
(startup bench, extracted core). The same bench had first probed the switch's
source node by its schematic name in a B-source, which the extracted core does
not have, and ngspice found a floating node instead, so the probe now uses the
flattened name.

Off-grid contacts and short via2 ends in the first layout
---------------------------------------------------------

The first DRC runs of the drawn core found 38 licon.2, 30 licon.1 and licon.3
and 116 via2.4a errors. Contact and via centres computed as midpoints were off
the 5 nm grid, and snapping each edge made some cuts 0.165 um wide or apart.
The script now snaps each centre before adding the half size. The met2 tracks
also ended 0.06 um past their last via2, short of the 0.085 um enclosure in
one direction, and now run 0.2 um past it.

Long stubs slowed the extracted core
------------------------------------

The first floorplan put short transistor groups in the same bands as the 56 to
64 um tall resistor arrays, so their pins reached the far channel through long
stubs and risers. INP reached 66 fF, and the delay bench at tt read 9.5 ns
against 6.3 ns on the schematic. Every transistor now sits in one short band
between the network and the loads, with each group's gates facing the nets
that drive them, the loads' short tail units at the drain ends and the series
links strapped in met2 over the resistor heads. The same bench then read
8.57 ns. Deleting capacitors from copies of the extracted netlist put about
1.05 ns of the remainder on the resistor strings' own head nodes, 1.0 ns on
INP, INN, D1, OUTP, OUTN and the tails, and 0.7 ns on the comparator's nets.

OUTB beside INP made the extracted loop ring
--------------------------------------------

The core bench on the extracted core failed every run, because OUT rose and
fell within a few nanoseconds at each threshold. A probe run showed INP - INN
kicked by -10 to -23 mV at each OUT edge and ringing for about 30 ns, against
the network's own step of +3.8 mV. The extraction held 4.0 fF from OUTB to INP
against 0.23 fF from OUT, so a falling OUTB pulled INP down, which is negative
feedback three times the size of the hysteresis. PDH and the A-side tee node
also ran beside the inputs. INP and INN, and OUTP and OUTN, now run as pairs
on tracks of their own between VSS shields (VSS, P, VSS, N, VSS), so any net
that crosses them couples to both alike, and each riser is placed where it
adds the least track along the inputs. OUT and OUTB now couple 0.06 fF to
each input, with no imbalance in the extraction, and INP - INN steps cleanly
by +3.78 mV.

Small-signal poles put the model 78% slow
-----------------------------------------

The first fit took every pole from the phase of the open-loop AC run at
balance, and the model bench at tt read a model delay of 16.5 ns against
9.5 ns on the transistors. Crossing times taken stage by stage in a step of
the extracted core showed the network and stage 1 within 0.1 ns, but stage 2
6.8 ns late and the comparator 0.5 ns late. Stage 2's pole at balance (9.7 ns)
is mostly the Bazes input's Miller capacitance, multiplied by the
comparator's gain of 22, which collapses once the comparator limits. Stage 1's
own pole is now taken with stage 2 driven into its limit, and the rest of its
balanced pole becomes a Miller term on stage 2's limited output. Stage 2, the
comparator and the output stage, which slew, take their poles from the
closed-loop step, each driven by the transistors' own input waveform. The
model then read 9.53 ns against 9.50 ns (2.7%).

Voltage-driven output and tanh made the model's operating point fail
--------------------------------------------------------------------

The first compiled model left RO at nan and every operating point failed.
OpenVAF's tanh overflows for large arguments during Newton steps, and the
output was an ideal voltage contribution. The model now clamps tanh's
argument at 30 and drives RO through a 100 ohm output resistance.

Control-block measures ran twice in the wake bench
--------------------------------------------------

Adding a control block with run and wrdata to the wake bench, which still
held its .meas lines, made ngspice evaluate the measures a second time, and
the parameter measures then failed (wake bench, tt). The measures now live in
the control block, and the time to a correct bit is measured only with the
bus low, where RO has the falling edge that it needs. The model bench's delay
decks, which share the delay bench's measures, met the same in the first CI
run with the model (every corner read "measure tplh printed 2 times"). The
model bench now takes each delay when both evaluations agree.

Clock gate left without supplies in the flow
--------------------------------------------

Marking the sequencer's clock gate don't-touch made the flow's power-grid step
skip it with only a warning (ODB-0383), so its VPWR, VGND, VPB and VNB stayed
unconnected in the routed netlist. The flow's keep script now lifts the mark,
connects the supplies and sets the mark again, before floorplanning and after
the power grid.

Hold repair doubled the sequencer
---------------------------------

The first flow run added 12 hold buffers on 8 counter endpoints of a block of
about 20 logic cells, because 0.2 ns of clock uncertainty on hold and a
0.2 ns hold margin stood against about 0.45 ns from clock to data input at
the fast corner. Hold uncertainty is now 0.05 ns with a 0.1 ns margin. No
buffer is added and the hold slack is 0.155 ns.

Slow corner taken at the wrong temperature
------------------------------------------

The flow's first slow corner was the kit's ss library at 100 C. At 1.60 V the
ss library at -40 C is slower (temperature inversion): the routed block's
worst setup slack read 9.07 ns at 100 C and 8.88 ns at -40 C. The slow corner
now uses the -40 C library.

Empty router report read as clean
---------------------------------

The detailed router writes an empty DRC report when it finds no violation, so
the report cannot tell a clean route from a missing one. The flow's reader
takes the count from the route's metrics file and fails when the count is
absent.

Icarus read a known concatenation as unknown
--------------------------------------------

The first reset test counted 351 unknown outputs while every bit was known,
because Icarus 13 returns 1 for $isunknown of a concatenation such as
{en, hold, ready} when all its bits are known. The test now checks the outputs
as one vector and reads 0, and copies of the sequencer with the counter or
HOLD left out of the reset read thousands of unknowns.

Co-simulation ran without its vvp file
--------------------------------------

With the compiled sequencer missing, ngspice warned of mismatched XSPICE and
co-simulator input counts, went on with EN, HOLD and READY at 0 and exited 0
(or hung). The logic bench now copies the vvp file into its run folder first,
so a missing build stops at the copy, and it fails on any error, "unable to
open" or "mismatched" in ngspice's log. ngspice also reads the .spiceinit
beside the deck rather than in the working folder, so the deck, the vvp file
and the compiled model are copied together.

An unknown sequencer output passed as high
------------------------------------------

A copy of the sequencer whose registers had no reset put EN, HOLD and READY at
the bridge's unknown level of 0.90 V. The model then drove RO to 0.90004 V,
just above VCCD/2, which read as held high. The logic checker now counts a
level only above 0.7 VCCD or below 0.3 VCCD.

Bit counts moved with rounding
------------------------------

The logic checker's first placement of bit middles dropped a bit wherever a
bound came out as an exact equality, so the same bus gave 44 or 49 bits. The
checker now rounds the number of bits between two bus crossings.

Bias capacitor too close to the supply rail
-------------------------------------------

The first drawing of cusp_bias placed XCLS's bottom plate 0.3 um under the
VDDA rail and 1.0 um from the IBIAS riser, and both DRC decks failed it
(capm.2b_a in KLayout, capm.11 in Magic): other met3 must keep 1.2 um from a
MIM bottom plate. The capacitor now sits 1.2 um below the rail, with a met4 tab
from its top plate to the rail, and the IBIAS riser jogs away from the plate.

Output stage drawn with the wrong pull-up width
-----------------------------------------------

LVS of the first cusp_output found XMP8 at w = 2 against w = 1 in the
schematic, because it had been drawn with the same generator variant as XMP7.
It now has its own variant. In the same cell two via1 cuts 10 nm apart merged
into one oversized cut (via.1a_b); XMP2's drain line now lands on XMN4's via.

Follower rules at the capacitors and wide rails
-----------------------------------------------

The first cusp_follower failed DRC in five places: met3 fill between the two
MIM bottom plates left part of the 1.2 um bottom-plate spacing uncovered
(capm.2b), met3 ends sat 0.3 um from the VDDA rail where a rail over 3 um tall
needs 0.4 um (met3.3d), the mid wire passed 0.25 um from a wide VSS bar
(met2.3b), a row of contacts started off the 5 nm grid and snapped to
alternating pitches (mcon.2), and a column of tap contacts stopped 0.1 um
short of a met1 pad (met1.2). Each was moved to its rule.

Via3 cuts snapped one by one
----------------------------

The first DRC of the whole macro found 91 via3 pairs 0.195 um apart along the
VSS strap. The shared via routine snapped each cut's centre to the 5 nm grid
on its own, so a 0.4 um pitch became 0.395 and 0.405 um in turn. It now snaps
the first cut and steps the exact pitch from it. The same run found two met3
wires of the bias-to-follower links reaching 0.2 um past their pads towards
the cells' rails; they now end at the pad edges.

OUT loaded with 20 fF by the macro's wiring
-------------------------------------------

The first extraction of the whole macro added 20.0 fF to OUT and 12.5 fF to
OUTB, against a budget of 15 fF each. The output cell's pads were in the
opposite order to the core's risers, so OUT stepped over OUTB and then ran
95 um up beside the VSS strap with a 0.4 um gap (12.9 fF more to VSS than in
the core alone). The output cell's pads now keep the core's order, and OUT
runs 1.5 um clear of OUTB and 2.7 um from the strap: 11.4 fF on OUT and
11.5 fF on OUTB, with the output cell's own 2.5 fF included.

Planted core fault shorted OUTB to the VSS strap
------------------------------------------------

In the CI run on commit 720eb7c the planted fault that draws each tee's shunt
leg from one unit was not caught: the model bench failed in the patched copy
instead of reading a large hysteresis. The patched core assigns its own
channel tracks afresh and put its VSS riser between the OUT and OUTB risers,
so the VSS strap, drawn over the riser, covered OUTB's met4 rise and joined
the two nets. In the same copy the extraction named no inner net, because a
planted layout fault is extracted without the schematic's names, and the model
fit's probes found nothing. The VSS strap now keeps clear of OUT and OUTB and
reaches a riser between them through a tab below their vias, the macro script
stops if one met4 piece carries two nets' names, and the probed nets are
labelled in the macro's top cell. The patched copy then read 128 to 135 mV of
model hysteresis (CI run on commit 43db878).

Macro abstract offset by the core's margin
------------------------------------------

The first LEF of the macro had its origin at x = 1 um and a width of 238.6 um,
because Magic took the outline of the drawn shapes and nothing but the core
reached the left edge. The macro now carries a boundary shape over its full
240 by 204 um.

Function bench past its time-out
--------------------------------

In the CI run on commit 54c4154, made while other simulations shared the
machine, five of the eight function runs had not finished after 30 minutes,
so the function rows gave no value. Two causes added up. The sequencer's kit
flip-flops need 0.2 ns steps, and ngspice in batch mode ran the whole
transient a second time, because the deck had a .meas line and a run in its
control block. The function bench now runs the sequencer's RTL in Icarus
through d_cosim, with bridge edges taken from the kit cells' own edges at tt,
steps of at most 2 ns, and a quit at the end of its control block. A run
takes about a minute on the extracted macro, and its bit patterns and edges
match the transistor sequencer's within 23 ps at tt (schematic). The idle-bus
bench and the model fit's delay decks end with the same quit.

ISO 11898 delay measured from the wrong crossing
------------------------------------------------

The first delay run in the ISO 11898 mode (delay bench, tt, schematic, A - B
between 0 and 2 V) read 40.6 ns rising and 3.6 ns falling, where RO switched
about 7 ns after each bus edge. The measure still triggered on A - B crossing
0 V, which the 0 to 2 V drive only touches at its floor. The bench now
triggers on the middle of its two levels, and read 6.1 and 9.1 ns.

Bus pin shorted to a fail-safe leg
----------------------------------

The first LVS of the macro redrawn with the mode legs (macro configuration,
private run) joined B to the fail-safe leg. The leg's met2 track in the core
passes under the B head, and the macro's B pin ran straight down from the
head to the bottom edge across it. Both bus pins now step 1.5 um left of the
heads before running down.

Mode shifts outside their budget at ff_hot
------------------------------------------

In the CI run on commit b480abd the shift of the thresholds' middle per volt
of VDDA read -32.98 mV/V (fail-safe) and 211.4 mV/V (ISO 11898) at tt, but
-31.98 and 204.9 mV/V at ff_hot, outside the budgets of -33.3 and +212 mV/V
within 3% (model_modes bench, from the transistors' settled thresholds). The
shift is the ratio of the input resistor, nine wide units, to the leg, which
is made of the narrow tee-arm unit. Over temperature and the kit's resistor
corners alone that ratio holds at 10.08, but the process corners move the
narrow unit against the wide one: 9.79 at ss and 10.39 at ff, with the
corners' own headers (an operating point of one unit of each). That 6.1%
spread nearly fills the budget's 6.2% band, and the switches' on-resistance
adds to it, so no centring of these legs meets the budget at every corner.

Attempt 1: 27 narrow units a fail-safe leg and 4.2 an ISO 11898 leg, straight
into the input nodes, centred at tt. The corners span -33.97 to -31.98 mV/V
and 204.9 to 217.9 mV/V. The thresholds themselves kept their margin at every
corner and common mode.

Legs of the 0.69 um unit would have cut the spread to 2.5% (its ratio to the
wide unit is 4.73 at ss and 4.84 at ff), but a fail-safe leg would take 56 of
them, over twice the array width. Wide legs would take over 100 units. Narrow
units in the input resistor would have spoiled its matching, which the common
mode rejection rests on.

Attempt 2 (this design): each mode now drives the shunt node of a tee. Two of
the three strings of rg on each side became the wide arms of a fail-safe tee
(three units) and an ISO 11898 tee (four units), each with a shunt of narrow
units in parallel to VCM (19 and 7). The leg, four narrow units (fail-safe)
or one (ISO 11898), pulls the shunt node, and the current into the input node
is VDDA / (r3 + r1 + r1 r3 / r2). Its largest term is narrow over narrow
times wide, so the narrow unit's move only reaches the shift through r1
alone, 15% and 23% of the sum. An analysis of the network alone (its
operating point at the four corners, with the comparator's output held in
each state) gave the same shifts as the transistors' settled thresholds to
0.01 mV/V, and was the design loop. On the extracted macro the shifts read
-32.91 to -33.23 mV/V and 210.6 to 214.1 mV/V over the four corners, inside
both budgets (model_modes bench, CI run on commit 4dae23f). The array takes
64 narrow units instead of 74, and rg keeps its nine wide units a side.

Macro supply bars on the core's new risers
------------------------------------------

The core redrawn for the tee-driven mode legs has met3 risers (fsu, fsd and
VCM) over the network, where the macro had run its VSS and VDDA bars from the
follower on met3. The bars now run on met2. Their first cuts into the
follower's rails overlapped the follower's own via stack at its VSS rail
(Magic DRC via2.1a); the bars now run 1.5 um into the rail and the cuts sit
0.9 um in.

VCM cut beside the core's riser
-------------------------------

The macro feeds VCM along the core's bottom track with a via2 cut every 2 um.
After the core gained a VCM riser, one of those cuts landed 0.13 um from the
core's own via2 under it (Magic DRC via2.2). The macro's script now leaves out
any cut within 0.45 um of a core via2 on that track.
