Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown with a failing case,
and the plan was changed before any circuit was drawn. The first cut of the
circuit was then reviewed in the same way, by reading its netlists and
running its benches with changed sweep times and extra probes (R1 to R4).
The built specification was reviewed once more, by reading the netlists,
the layout script, the model and the datasheet and by running benches under
conditions that no row names (R5 to R10). The plan for the fail-safe and
ISO 11898 modes was reviewed by hand arithmetic on the kit's resistor model,
with no simulation (P1 to P5).
The last column names the run that covers the case. A project row is a ``[[spec]]`` row of
``signoff/cusp_receiver.toml`` outside the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Stage 2 of the preamp sat near VDDA - 0.4 V, above the Bazes
       comparator's input window (about 1.2 to 1.6 V at ss_cold), so the
       comparator's PMOS pair was off.
     - serious
     - Each preamp stage is sized by its drop. The tail current is
       (VDDA - VGS) / R from a res_high_po replica leg, so each drop is a
       resistor ratio times that.
     - Project row comparator_window (window bench, margin at least 100 mV,
       every corner); the delay and function rows.
   * - DR2
     - Nine clocked registers cost about 5.6 uA at ff_hot in power-down, and a
       co-simulated sequencer draws no current.
     - serious
     - PD is an asynchronous reset with synchronised release, and a kit clock
       gate stops every register's clock in power-down. The benches simulate
       the synthesised sequencer as kit cells.
     - powerdown_current (powerdown bench with CLK running).
   * - DR3
     - The follower's VDDA/2 divider and replica were left on in power-down.
     - serious
     - Both are opened by the enable.
     - powerdown_current.
   * - DR4
     - With bodies on the rails the follower stack needs about 3.4 V at
       ss_cold, so VCM drifts before the PMOS sinks the bus current.
     - serious
     - Follower and replica bodies are tied to their sources (VCM, and the
       divider's mid point).
     - Project row follower_shift (follower bench, at most 100 mV).
   * - DR5
     - Gates fed from diode replicas make VCM's output impedance inductive,
       peaking 12 to 30 dB.
     - serious
     - MIM capacitors on both follower gates, over five times Cgs.
     - follower_stability (stability bench).
   * - DR6
     - One 6k unit for Rg matched the divider ratios to 0.9%, not 0.5%.
     - moderate
     - Rg is nine units, three strings of three.
     - threshold_rising_mismatch and threshold_falling_mismatch.
   * - DR7
     - Network delay from Rin's distributed capacitance was underestimated.
     - moderate
     - 1.6 ns budgeted.
     - delay.
   * - DR8
     - With the bus high through a wake RO has no edge to time.
     - moderate
     - t_wake_us is taken with the bus low; a second case counts any dip of
       RO with the bus high.
     - wake_up; project row wake_bus_high (wake bench, bus high, zero dips).
   * - DR9
     - IBIAS sunk to VSS in power-down costs 10 uA of the reference's supply.
     - moderate
     - A series switch opens IBIAS in power-down, and the benches feed IBIAS
       from a kit PMOS mirror and count its current.
     - powerdown_current.
   * - DR10
     - With VDDA absent, out and outb both sit at 0 V and the output level
       shifter keeps an undefined state.
     - moderate
     - The output stage forces RO high whenever ENH (the VDDA-level enable)
       is low, which covers power-down with or without VDDA, and the EN
       level shifter reads power-down without VCCD. A first version that
       read out and outb both low as RO high failed at ss_cold, because the
       bus lifts both to about 0.8 V through the network with VDDA absent.
     - Project row supply_sequencing (sequencing bench, VDDA late, VCCD
       late and VDDA absent with the sequencer released, no low glitch on
       RO).
   * - DR11
     - VCCD up, PD low and the sequencer running while VDDA is still 0 V:
       READY rises and HOLD falls before the analog blocks can work, so a
       late VDDA ramp can pull RO low while READY claims a valid bit.
     - moderate
     - PD must be held high (or RST_N low) until VDDA is within its range,
       a rule given with the ports. While VDDA is absent and PD is held RO
       stays high (the DR10 fix), but during the ramp itself the analog
       blocks are outside their range.
     - Project row supply_sequencing: VDDA late with PD released after the
       ramp (late = 0), and VDDA absent with the sequencer released
       (late = 2).
   * - R1
     - Threshold bench at ff_hot, bus at -2 V. The Bazes output moved at
       about 15 V/V of the preamp output, so the decision loop was soft and
       folded before the input reached the network's threshold. Settled
       hysteresis was 59% to 87% of the network's own value, and the swept
       reading depended on the ramp time (35.8, 32.0 and 30.5 mV with 4, 16
       and 64 us ramps at ff_hot).
     - serious
     - Two inverters between the Bazes output and the NOR gates raise the
       loop gain. The threshold, drift and core benches cross each threshold
       at 2 mV/us after a coarse pass, which reads the settled fold.
     - Project rows hysteresis_settling (threshold bench, every corner) and
       hysteresis_settling_temperature (drift bench, -40, 27 and 105 C at
       3.0, 3.3 and 3.6 V), each at most 5%; hysteresis,
       hysteresis_temperature and core_hysteresis read settled thresholds.
   * - R2
     - Thirty mismatch samples at tt gave an offset sigma of 34 mV at the
       bus, nearly all from the preamp's first pair (24 by 1 um).
     - moderate
     - First pair 72 by 1.5 um and second pair 16 by 1 um.
     - Project row offset_sigma (threshold bench, 30 samples, sigma at most
       25 mV).
   * - R3
     - The sequencer's synthesis script and netlist writer named this
       machine's kit folder, so a machine with the kit elsewhere would fail.
     - minor
     - Both take the kit from ``$PDK_ROOT``, and fail when it is unset.
     - The clean-clone CI run; the netlist writer's tests.
   * - R4
     - Power-down current is worst at fs, 3.6 V, 105 C (0.65 uA against
       0.58 uA at ff_hot), where PMOS leakage leads.
     - minor
     - The crossings run at that case read 25.2 uA, not 0.65 uA: the output
       level shifter's latch was left undriven in power-down (see the design
       failure notes). A preset on the latch brought it to 0.37 uA.
     - The crossings run (``make crossings``, fs_hot_3v6).
   * - R5
     - With ``PDK_ROOT`` unset, the gm/ID table script fell back to this
       machine's kit folder without a word.
     - minor
     - The script fails with a message when ``PDK_ROOT`` is unset or holds
       no sky130A.
     - The table script's tests (a missing kit and the kit nokit).
   * - R6
     - The core bench repeated the seven circuit includes that the
       receiver's include file holds, so a new block had to be added twice.
     - minor
     - The core bench includes the receiver's include file.
     - The core's configuration (core bench).
   * - R7
     - Delay at small drive: 15.6 ns at ss_hot with a +/-0.3 V bus, against
       12.4 ns at +/-1.5 V, because the network's pole (about 5 ns) dominates
       once the overdrive is small. No row binds it.
     - moderate
     - None needed against the specification. The datasheet gives the delay
       against differential amplitude.
     - The datasheet's curve of delay against amplitude (``make delay_curve``
       on commit 4dae23f): 17.6 ns at +/-0.2 V and 13.0 ns at +/-1.5 V at
       ss_hot.
   * - R8
     - The model's RO edge took about 3 ns from 10% to 90%, where the
       transistors switch in 0.05 to 0.07 ns, although the 50% delay fitted.
     - minor
     - A steep output stage behind the output pole, its gain fitted to the
       transistors' 10-90% edge on the fit's step. The model bench prints
       both edges beside the delay error.
     - The model bench (model_edge_ns and transistor_edge_ns at every
       corner, printed; equal to 0.001 ns in the CI run on commit 43db878).
   * - R9
     - VDDA sagging through the comparator's working range after READY can
       pull RO low, and nothing in the macro notices.
     - moderate
     - Not mended. The system must hold PD until VDDA is in range, as the
       port table says. A VDDA monitor that drops ENH and forces RO high
       below about 2.7 V is the planned fix.
     - Listed in ``signoff/pending``.
   * - R10
     - The core's layout script assigns met2 channel tracks and met3 risers
       by itself, about 150 lines that would serve any netlist.
     - minor
     - The core's script now draws from a track plan written out by net:
       each net's met3 riser and its track in each channel, and the VSS
       shield tracks. The script only checks the plan against the pins.
     - Read in layout/cusp_core.py; DRC and LVS of cusp_core.
   * - R15
     - VDDA lost while running: the bus lifts VDDA through the network, ENH
       follows, and RO keeps its last state, low included.
     - moderate
     - Not mended; the port table states it. Remedy: the planned VDDA monitor.
     - Listed in ``signoff/pending``.
   * - P1
     - A lift leg from VDDA into one input node injects (VDDA - Vinp)/R, and
       Vinp moves 0.08 V per volt of bus common mode. Sized at 3.3 V and mid
       common mode, the fail-safe shift swung from -65 to -144 mV and the
       ISO 11898 shift from +413 to +918 mV over -2 to +7 V, past the
       fail-safe rising limit (-20 mV) and the ISO 11898 falling limit
       (+500 mV).
     - serious
     - Each mode closes a matched pair: an up-leg from VDDA toward one
       node and an equal down-leg from the other node to VSS, each through
       a tee (P4). The pair injects about VDDA/R at every common mode, and
       loads both nodes alike.
     - The mode threshold rows at VCM -2, 2.5 and 7 V at every corner.
   * - P2
     - A shift set by a resistor ratio moves 9.1% over VDDA 3.0 to 3.6 V, so
       shift bands of -100 to -120 mV and +640 to +760 mV sat on or past its
       ends.
     - moderate
     - The shift is budgeted per volt of VDDA: -33.3 and +212 mV/V within
       3%, with the threshold rows as the check.
     - Project rows failsafe_shift and iso11898_shift (model bench, from the
       transistors' settled thresholds) and the mode threshold rows.
   * - P3
     - With FS and CAN both high each pin closed its own leg, the shifts
       added to +590 mV, and the ISO 11898 falling threshold came to about
       464 mV with a -50 mV mismatch sample.
     - moderate
     - FS is gated by CAN low, and both by EN, in the VCCD domain before
       the level shifters, so CAN wins.
     - Project rows both_modes_rising and both_modes_falling.
   * - P4
     - A 1.6 Mohm leg of the wide 6k unit is over 100 units, about
       32,000 um2 with 2.5 pF, and an opened leg's stub would drain into its
       node for microseconds after a mode change or a wake.
     - serious
     - Each mode drives the shunt nodes of two tees instead of the input
       nodes. Two of the three strings of Rg on each side are the tees' wide
       arms (three and four units), with shunts of narrow units (w 0.35 um)
       in parallel to VCM. A fail-safe leg is four narrow units and an
       ISO 11898 leg one, so an opened leg hangs from a 3 to 9 kohm node
       rather than from the input node, and the narrow unit's move over the
       process corners reaches the shift only through the leg.
     - Project row mode_change; the delay rows in the standard mode.
   * - P5
     - Mismatch runs of two more modes at three common modes would add about
       two CPU hours to CI.
     - moderate
     - The legs inject the same difference at every common mode, so the
       modes' mismatch runs are at 2.5 V only, and the function bench runs
       its sequencer in Icarus.
     - CI wall time, printed at the end of .ci/run.
