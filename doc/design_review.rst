GAMUX design review
===================

The channel plan was reviewed before any circuit was designed, by hand calculation from the
specification, the plan and the PDK's model cards, and the plan was changed as each fix below says.
A second reading of the revised plan found three more cases (S1 to S3), and the review of the
plan's revision for the redesigned conveyor and the drawn core found five (V1 to V5), and its
part on the model and the logic five more (V6 to V10). No limit of
the specification was eased for any of them. The last column says which bench or run covers each
case in the current tree, or that it is still open. Figures there come from ``signoff sim`` runs
of the named bench on the extracted core (gamux_ccii and gamux_rarray from their layouts), unless
the cell says schematic.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain 2, dc bench. A cascoded Z copy against an uncascoded X stage leaves the main devices
       about 1.35 V apart in Vds, so the copy is 2.6 to 10% low, which is the gain error.
     - Blocks the gain-error row
     - Identical cascoded push-pull stacks for X and Z on shared gate and cascode lines. The dc
       figure is a magnitude.
     - Bench copy prints Iz/Ix at 0, ±60 and ±120 uA and the slope error with Z swinging twice X
       at each gain's full-scale X and Z voltages at every corner (gain-2 slope -0.32 to -0.52%); dc
       and scan at every corner. Met.
   * - R2
     - ss_cold, 3.0 V, vcm 1.5 V. Transmission-gate array switches at vcm have almost no overdrive,
       and R_Z's switch carries n times a unit's current, so its nonlinear drop gives about -3.8%
       gain error and -38 dBc HD2.
     - Blocks gain error and THD
     - Identical NMOS switches in isolated p-wells over deep n-well, body to vcm when on and to
       vss when off.
     - Bench switch prints each switch's chord resistance at 30, 60 and 120 uA at every corner
       (spread 1.69% at worst, ss_cold); dc and thd at every corner. Met.
   * - R3
     - ss_cold, 3.0 V. A gate-referenced level shifter leaves 0.76 V of gate drive for an NMOS
       that needs 0.98 V, so the output slews at about 0.1 V/us.
     - Blocks THD, risks stability and scan
     - Floating class-AB control, an NMOS and a PMOS between the output gates biased from replica
       diode stacks. The floating NMOS has its own p-well.
     - Bench headroom prints vgs - vth of every X-stage device at every corner, through bench-level
       copies of each device; the floating pair has 0.20 to 0.21 V at tt. The stacks' own
       overdrive target (0.1 V) is open, listed as ov_min. Bench standby prints the X mains'
       drain current at 3.0 and 3.6 V at every corner: 10.4% at ss_cold, against 15%, once
       cascodes hold the replica sources MPBNA and MNBPA (19.9% before).
   * - R4
     - Mismatch of the gain-2 ratio. Narrow res_high_po units give 1.1 to 4.8% 3-sigma, and the dc
       bench runs no samples.
     - Weakens margin
     - Units 2.85 um wide (about 0.5% 3-sigma) and a matching line in the gain budget.
     - Bench offset prints each sample's gain-2 error over 30 samples at tt.
   * - R5
     - stab bench at gain 4 with ±0.6 V at the input drives Z into a rail, while gain 1 was swept
       over only half its range.
     - Risks a false failure
     - Each gain is swept over its own full-scale input, ±1.2 V over the gain.
     - Bench stab prints the margin of every gain and input with the X and Z voltages.
   * - R6
     - Any bench with vcm driven like a signal. R_X, R_Z and the load return up to 0.4 mA to vcm.
     - Blocks gain error if vcm is not specified
     - vcm comes through 10 ohm in every bench, and the datasheet asks for a reference under 10 ohm
       up to 100 MHz.
     - Every channel bench drives vcm through 10 ohm (the copy bench, a block bench whose z holders
       return their current into vcm, drives it stiffly); dc and thd print the vcm current.
   * - R7
     - ac at gain 4, ss_hot. R_Z is 12.1 kohm there, the Z copy adds 250 to 330 fF, and adding
       1/f² overstated the bandwidth.
     - Weakens margin
     - Bandwidth budget rebuilt with exact products and a target of 25 MHz at ss_hot.
     - Bench yz prints the Z pole with the buffer attached; ac at every corner. Gains 2 and 4 read
       24.3 and 23.7 MHz at ss_hot. Met.
   * - R8
     - stab bench. Breaking the loop at the xs gate removes its capacitance from x and reads the
       margin high.
     - Weakens margin
     - Tian's two-injection loop gain at the x to xs break.
     - Bench stab at every gain and corner.
   * - R9
     - ac ratio, ss_hot. The Z copy conveys the current into C_X, which puts a zero at
       1/(2π R_X C_X) into Vz/Vy that moves with the gain.
     - Blocks the bandwidth ratio
     - C_X counted at each gain, R_X·C_X at gain 1 held well under R_Z·C_Z, switched capacitance at
       zg if needed.
     - Bench yz prints Y to Z flatness for each gain. Bench ac runs the ratio at every crossing
       of 3.0 and 3.6 V with -40 and 125 C: 0.82 at worst (ff, 3.0 V, 125 C) in the sign-off run
       of 3127cb2. Met.
   * - R10
     - Gain 1, ff_cold. Each off R_X unit hangs its switch capacitance on x through 10 kohm.
     - Blocks overshoot and the bandwidth ratio
     - Small isolated-well switches (about 30 fF) and the fix of R9.
     - Bench switch prints the X-pin capacitance for each gain code (150 to 190 fF at gain 1, of
       which each off unit adds about 49 fF, 27 fF from the resistor itself; 220 to 258 fF on the
       drawn array); step and ac at every corner. Overshoot (5.6% at worst, ff_cold) and the ratio
       are met.
   * - R11
     - A planted fault on the level-shift NMOS body moves only a stretch row, so it cannot fail a
       gated check.
     - The fault would pass
     - Replaced by unit B's switch driven from gcd instead of gb.
     - The fault entry fails scan_typical.
   * - R12
     - Mux at ss_cold with the input at vcm. Both devices of a transmission gate sit in a dead band,
       and Ron under 500 ohm needs a W/L near 250 (about 0.6 pF on ym).
     - Weakens margin
     - ym capacitance budgeted at 0.6 pF; Ron held under 500 ohm from 0.3 to 2.7 V.
     - Bench mux prints Ron across the input range at every corner.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Gain error at gain 2. The budget leaves out the mismatch of the X-to-Z current copy. A
       standby mismatch of 3.2 uA (3-sigma) moves each device's gm by about 2.5%, about 1.8% of
       slope error, and the sum with the other terms passes 2% while the dc row, which runs no
       samples, still passes.
     - Blocks the gain-error row for untrimmed parts
     - Copy mismatch enters the budget, and the offset bench judges the gain-2 error of its 30
       samples, mean plus and minus 3-sigma, against 2%.
     - Row gain_error_mismatch on bench offset (mean and 3-sigma within 2%). Open: -3.46 to
       +1.79% at tt.
   * - S2
     - Start-up. Settling timed to each output's own final value passes a bias block that never
       starts (the final value is leakage) or one stuck 30% high.
     - A dead part would pass
     - Each output's final current is compared with its intended value, and settling is timed to
       that value.
     - Bench startup times each output into 2% of its own final value and fails its run when a
       final value lies outside ±5% of its intended current (10 and 15 uA). A scratch run with the
       start-up device removed left both outputs near 0.1 pA at ss_cold, and the post script, fed
       data with one output dead and one 30% high, stops with an error. The bench itself was not
       run on the broken netlist. Row startup_mismatch runs 30 samples at tt.
   * - S3
     - Buffer stability near a rail. At 3.0 V the buffer's output sits 0.3 V from a rail at full
       scale, where its output transconductance falls, and the margin was judged at mid-rail only.
     - Weakens margin
     - The buffer's margin is the worst over its input from vcm - 1.2 V to vcm + 1.2 V, both ends
       included, into 10 kohm and 2 pF.
     - Bench stab, row stability_buffer, over the buffer's whole swing: 66.6 degrees at worst
       (ff_cold, sign-off run of 3127cb2).

Cases from the review of the revised plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Buffer stability. The buffer is the gain stage's cell with its compensation, but its X node
       carries the 2 pF load, so its output pole falls inside a crossover raised for the gain
       stage.
     - Blocks stability_buffer
     - The cell brings its compensation node out as port cc, and the channel adds a kit MIM
       (16.5 x 16.5 um) from the buffer's cc to out only.
     - Bench stab prints the buffer's margin over its swing at every corner (66.6 degrees at worst,
       ff_cold), and bench overshoot steps gain 1 into 2 pF alone at every crossing: 9.2% at
       worst (ff, 3.0 V, -40 C), sign-off run of 3127cb2.
   * - V2
     - Model agreement at gain 2: model parameters from benches that see no input network.
     - Blocks model_agreement
     - An input network for the model from the mux and input-admittance benches: the mux Ron,
       the capacitance of the selected and unselected pins, at ym and at y.
     - The model bench prints every parameter it took and both gain-2 bandwidths at every
       corner: within 1.8% of the transistors at every corner (0.56% at tt, 1.75% at ss_hot).
       The first cut, with a pole pair that a least-squares fit reached past the buffer's own
       peak, read 25.8% high at tt (design notes).
   * - V3
     - Faults after the array is drawn: a patch to a drawn cell's schematic changes nothing that
       ngspice runs.
     - Makes the planned faults impossible
     - The unit-B slip is the array's gb port on the gcd net in spice/gamux_amp.spice, which the
       channel netlist includes.
     - The fault entry in signoff/gamux.toml fails scan_typical; a manual run of the scan bench at
       tt on a patched copy of the tree read 4 wrong states on the extracted core. The layout fault
       (no deep n-well under the floating NMOS) has its entry in signoff/gamux_core.toml and fails
       lvs.
   * - V4
     - Gain error of a 3-sigma part: the copy's mismatch at L = 0.5 um mains.
     - Weakens margin
     - Output mains at L = 1 um, 480 and 200 um^2, with their gate capacitance in the X-loop and
       buffer budgets.
     - Bench offset prints each sample's gain-2 error for row gain_error_mismatch; dc at every
       corner (0.63 to 0.77%). Open: -3.46 to +1.79% over 30 samples at tt.
   * - V5
     - Y to Z within 1 dB up to 40 MHz cannot hold at gain 4, ss_hot.
     - Target out of reach (no row)
     - Restated: within 1 dB up to 20 MHz at each gain and corner, and the Z pole at 60 MHz or more
       at ss_hot.
     - Bench yz prints Y to Z at 20 and 40 MHz, its flatness up to 20 MHz and the Z pole at every
       corner. Flatness is met at gains 1 and 2 everywhere and at gain 4 except ss_cold (1.48 dB);
       the Z pole is 24.8 MHz at ss_hot. Both are listed in signoff/pending.
   * - V6
     - A model fault in the channel netlist moves no model figure, and one in a block moves model
       and transistors together, so model_agreement cannot catch either.
     - A planted fault goes uncaught
     - The model bench also prints the model's own gain-2 bandwidth, held to the specification's
       20 MHz by the project row model_bandwidth_gain2. The model's block decks bias their cells
       through gamux_bias, and the fault is the buffer's bias mirror in gamux_bias at a quarter of
       its ratio.
     - The fault's entry in signoff/gamux.toml fails model_bandwidth_gain2. A run at ss_hot on a
       patched copy read 8.77 MHz against 23.89 MHz unpatched, while the two still agreed within
       1.63%.
   * - V7
     - Swapped select bits in the sequencer pass a bench whose expected value is decoded from the
       sequencer's own outputs.
     - A planted fault goes uncaught
     - The logic bench keeps its own reference: strobe k samples channel k mod 4 at the gain the
       bench applied, and channel[1:0] and the strobe count are checked against the same index.
       Inputs 1 and 2 lie 0.30 V apart.
     - logic_bench reads 0 failures at tt; with the swapped-bits patch on a copy of the tree it
       read 6 (strobes 1 and 2 of each scan), and the fault's entry fails logic_bench.
   * - V8
     - A self-checking bench that prints an error line or exits non-zero on a miss is voided, not
       failed, and a .vvp path with a capital letter in sim_args is lowered by ngspice.
     - A planted fault goes uncaught, or CI overruns
     - The logic, model and flow commands exit 0 whenever their tools ran and print misses as
       counts ($display). The logic bench compiles the sequencer into its run folder under a
       lower-case name; the scan bench gives d_cosim the project's path, which signoff links into
       the run folder.
     - logic_bench and its fault entry, and scan at every corner.
   * - V9
     - A 1.60 V core high into the channel's 3.3 V pins at ss, 3.6 V reads as a low, and no bench
       sees it because bridges take the levels they are given.
     - Blocks the product (CI stays green)
     - Four level shifters from vccd to vdd (gamux_lshift) beside the channel. The scan bench runs
       the sequencer through d_cosim with bridges at the corner's vccd, then the level shifters and
       the transistor channel.
     - Bench lshift at every corner (no missed level) and at the crossing ss_cold_high (ss, 3.6 V,
       -40 C, vccd 1.60 V); scan_typical and scan at every corner through the level shifters, and
       scan at ss_cold_high (no wrong state).
   * - V10
     - A logic bench that runs with fixed model numbers proves its settle count on a circuit that
       no longer exists after a change.
     - Weakens what the logic bench shows
     - The logic bench runs at tt with its blocks listed, calls the model bench's parameter script
       on them, and derives its settle count from a model transient.
     - logic prints every parameter it took and the settle count (5 clocks of 20 ns at tt).

Cases from the review of the second phase
-----------------------------------------

The second phase spends the unspent current on accuracy and margin, adds a power-down mode and
draws the remaining analog blocks. Its review found five cases (W1 to W5). W2, W3 and W5 belong to
the power-down mode and the drawn multiplexer, bias block and level shifters, which are not built
yet, so they stay open here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Every current in gamux_ccii scales with its ib, and the buffer runs at 15 uA against the
       gain stage's 10 uA, so 0.6 mA more in the gain stage's input stage is 1.5 mA more in the
       channel, and the X loops have no spare margin for more input transconductance.
     - Budget does not close; risks stability and bandwidth rows
     - Each cell change is costed at 2.5 times its gain-stage cost, and the channel is held at
       3.0 mA at tt by the stretch row supply_current_target. Noise and offset come first from
       degeneration and area, input current only where the loops' margin allows.
     - idd reads 1.29 mA at tt on the landed design. Three times the tail current took the gain
       stage to 38 degrees at ff_cold (stab, schematic). Twice the output standby read 1.96 mA at
       tt with 61.9 degrees at ff_cold and 62.6 at the slow, cold, low-MIM crossing (stab,
       extracted), and lost THD and gain error, so it was not kept. The design notes give every
       attempt.
   * - W2
     - In power-down, the tail-switch divider and the floating class-AB pair stay on with only
       the bias off.
     - Row misses 40 to 1000 times
     - Series switch in the divider, vbpa and vbna pulled off
     - Open: the power-down mode is not built.
   * - W3
     - A wake-up timed to the run's own final value reads 0 us for a channel that never wakes.
     - A row that cannot fail
     - Input at full scale, expected step, fail when the end value is off
     - Open: the power-down mode is not built.
   * - W4
     - The budget of the gain-2 error under mismatch left out the buffer's own handover, and a
       check that compared each sample's end-point offsets with its own gain error agreed by
       construction.
     - Budget does not close; a check that cannot fail
     - The offset bench prints, for every sample, each stage's offset at both ends of the gain-2
       window (x - ym for the gain stage, zg against the copy of x, out - zg for the buffer), the
       handover share from those offsets, and the gain factor as the gain-1 slope from vcm + 0.2 V
       to vcm + 0.8 V, which crosses neither conveyor's vsw. The two shares are stretch rows
       handover_share and gain_factor_gain1 (within 0.9% at 3 sigma).
     - offset with 30 samples at tt (signoff sim, extracted core): handover share -1.90 to
       +1.56%, gain factor -2.10 to +2.04%, sigmas of about 10 mV for the follower, 16 mV for
       the copy and 6 to 7 mV for the buffer. The gain factor comes from a sweep of its own, not
       from the end-point offsets, so the two can disagree. The post script's arithmetic is
       tested on a table of known stage offsets (make test).
   * - W5
     - Once gamux_bias is drawn, the model fault that patches only its schematic changes nothing
       that is simulated.
     - A planted fault stops being caught
     - Patch the schematic and the layout script together
     - Open: gamux_bias is not drawn. The faults check still reruns every fault on this tree.
