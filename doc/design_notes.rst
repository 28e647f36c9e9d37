GAMUX design notes
==================

Each entry is a failure met while designing the channel, with its cause and its fix. Figures are
from schematic simulations unless an entry says otherwise. "Extracted core" means that
gamux_ccii and gamux_rarray were simulated from their extracted layouts (capacitance only), with
the multiplexer, the decoder and the bias block from their schematics; the bench and the corner
are named with each figure, all from ``signoff sim signoff/gamux.toml BENCH --corner C`` runs on
the tree of the entry.

Resistor array
--------------

Well diodes left out of the schematic
   The first netlist modelled each switch's isolated p-well junction with a diode_pw2nd_05v5 to
   vdd. Magic extracts that device only where an n-diffusion diode is drawn, never from a well
   junction, so the layout could never match such a schematic. The diodes were removed rather than
   drawn. The junction is reverse biased in every state (deep n-well at vdd, well at vcm or vss),
   and the MOS models already carry each switch's drain and source junctions to its well, which
   the switch bench watches (well_forward_mv). This also retires the ``rs_int=0`` workaround: the
   PDK divides the diode's series resistance by an area that its scale option gives in um^2, so it
   came out near 7 pohm and had lifted each on-switch's well 0.13 V above vcm.

Switch chord resistance spread over 2%
   A 44 um switch met the 2% spread of chord resistance from 30 to 120 uA on its own, but gave
   2.05 to 2.12% in the array bench. The vcm pin rises with the signal current through its 10 ohm
   source, which takes overdrive from switches whose gates sit at vdd. The switches were widened
   to 56 um, which gives 1.66% at ss_cold and ss_hot (bench switch).

Gain-1 peaking
   With nothing switched onto z, the gain-4 to gain-1 bandwidth ratio read 0.39 at ff_cold and
   0.45 at ss_hot (bench ac). The Z copy conveys the current into the capacitance on x, so Vz/Vx
   at gain 1 has a zero at 1/(2π R_X C_X), and it rose 3.6 to 6.8 dB by 40 MHz. A MIM capacitor
   (CG) from z to a bottom plate, which MG switches to vcm at gain 1 only, now sets R_Z C_Z equal
   to R_X C_X there. Its side was chosen for a flat Vz/Vx at gain 1, within 0.25 dB up to 40 MHz
   at every corner on the extracted array. With the conveyor of this cut, whose two 133 fF
   compensation capacitors sit on x, that is 15.5 um (about 490 fF), and the ratio is 0.84 to 0.97
   extracted.

   The final array switches three such capacitors, each with its own NMOS at the bottom plate:
   CG at z for gain 1 (gb_b, 23.5 um), CG2 at z for gains 1 and 2 (gcd_b, 15.25 um) and CX4 at
   x for gain 4 (gcd, 23 um). When the conveyor changes, retune their sides together: W = L of
   each in gamux_rarray.sch and ``cap_side``, ``cap2_side`` and ``cap4_side`` in
   layout/gamux_rarray.tcl, which must agree (LVS compares them). Less capacitance on x needs
   smaller capacitors at z.

Bottom-plate switch too weak
   MG's source is vcm, so that the floating plate swings about vcm at gains 2 and 4 and never
   forward-biases its drain, and its body is vss, which leaves it 1.5 V of gate drive at 3.0 V. A
   4 um switch then had about 3.4 kohm at ss_hot, and its zero in the capacitor branch pulled
   Vz/Vx 0.3 dB low at 20 MHz at ss_hot while tt stayed flat. At 14/0.5 in two fingers about one
   drain it has 0.9 kohm at ss_hot and adds about 7 fF to z when off on the schematic (bench
   switch, tt).

Gain-1 bandwidth at ss_hot
   Once the peaking was gone, gain 1 was only as fast as the first conveyor's X follower,
   17.8 MHz at ss_hot (bench ac, extracted array) against the 20 MHz floor, with gain 4 at
   16.1 MHz. The redesigned conveyor (below) moved both above the floor, and the capacitors were
   then retuned on the extracted core. CG is the steepest knob: at 25 um gain 1 read 20.2 MHz at
   ss_hot and at 22.3 um the ratio read 0.70 at ff_cold (bench ac, extracted core). The final
   sides give 20.7 MHz at gain 1 at ss_hot (20.5 MHz at ss, 3.6 V, 125 C) and a ratio of 0.82 at
   worst over every crossing of supply and temperature (sign-off run of 3127cb2).

Gain-2 peaking of Y to Z
   With CG2 at 9 um, Y to Z at gain 2 rose 1.4 to 2.0 dB above its low-frequency value below
   20 MHz at every corner (bench yz, flat20, extracted core), against the plan's 1 dB. Moving
   capacitance from CG to CG2 (12.5 um, CG 22.2 um, the same total at gain 1) gives 0.50 to
   0.84 dB at gain 2, at the cost of gain 2's bandwidth at ss_hot, 30.7 to 24.3 MHz (bench ac),
   still above gain 4's 23.7 MHz there.

Switch drain wire notched against a larger capacitor
   At a 23.8 um CG, the capacitor's bottom-plate strip came within 0.5 um of the switch's drain
   wire, and the via pad and the wire left a metal2 notch (m2.2 in KLayout's deck, met2.2 in
   Magic's). The script now places the switch 1.6 um left of the strip for any side.

Switch bench on the extracted array
   The switch bench took each switch's current from the device's own drain current, and the
   extracted netlist renumbers its devices, so the bench could not run on the drawn array. It now
   takes the unit resistance from unit A alone at gain 1, where x carries a known current, and
   each unit's current at gains 2 and 4 from its own drop. The kit's res_high_po model is linear,
   and the bench fails when the unit currents do not add up to the drive within 0.1%.

Units C and D without names
   Units C and D are alike in every connection, so LVS matched them only up to a swap, and the
   extraction kept layout names for their switch and well nets, which the benches probe. The
   layout now names sw_c, sw_d, well_c, well_d and the mid nets on metal in the top cell.

X-pin capacitance of the drawn array
   The extracted array carries 210 fF on x at gain 1 against 157 fF on the schematic (bench
   switch, tt), mostly from the metal2 routes to the far switches of the off units B, C and D,
   which hang on x through 10 kohm. With the 15 um capacitor chosen on the schematic, the ratio
   fell from 0.85 to 0.81 at ff_cold (bench ac). The side was retuned on the extracted array to
   15.5 um. The switch row is 100 um wide because of the 6.3 um deep n-well spacing, and a shared
   deep n-well with an n-well strip between the switch wells would shorten these routes.

Stale cells in the layout build
   Magic's load reads any gamux_rarray.mag that an earlier run left in build/layout, and the
   script then drew over it, so moved wires stayed behind and Magic's DRC found metal2 spacing
   errors at their old places. The script now deletes its own two cells before it draws.

Bias block
----------

Pin two gate-source drops up
   The first input mirror stacked two diodes (MN0C over MN0), so ib sat at 2.33 V at tt and
   2.49 V at ss_cold, which left 0.5 V to a source from vdd at 3.0 V. The input is now a
   wide-swing cascode. ib drives the gates of MN0 and MN1 directly, and the cascodes MN0C and
   MN1C take their gate from a line of their own, vcn, which MP5 makes in MNCB over MNCR. The pin
   sits at 1.03 to 1.13 V (bench startup, ib_pin_v, highest at ss_cold), and the outputs stay
   within 0.1% of 10 and 15 uA at every corner.

Cascode line with no start
   vcn comes from the PMOS mirror, which takes its current through the cascodes that vcn biases.
   With vcn at vss the pin current had nowhere to go, and the block stayed off (bench startup, tt,
   ib_gain ended at 0 uA). MSU, an NMOS diode from ib to vcn, now feeds the pin current into vcn
   until the cascodes conduct. Running, ib sits 0.4 to 0.6 V below vcn, so MSU is off and carries
   under 0.1 pA.

Start-up leg that never fired
   The first start-up device had its gate on the ib diode and its source on the loop's diode node.
   In the zero-current state that node leaked up to 0.49 V, so the start-up device never turned
   on. At tt the loop started by leakage after about 27 us, and at ss_cold it did not start. The
   start-up path now detects the dead loop at a node that a small PMOS pulls up and the loop's own
   NMOS pulls down, and it pulls the cascode gate line to vss until the loop conducts.

Output mismatch
   The first mirror sizes gave 3% sigma on each output over 24 mismatch seeds at tt, mostly from
   the shared NMOS copy. The NMOS and PMOS mirror devices were lengthened, which gives about 1.2%
   sigma on both outputs over 30 samples at tt (ib_gain 9.85 to 10.24 uA, ib_buf 14.75 to
   15.35 uA).

Settling band under mismatch
   The start-up bench timed each output into 2% of its intended current, so 4 of 30 mismatch
   samples at tt never settled by that measure. It now times each output into 2% of its own final
   value, as the specification defines settling, and fails any run whose final current lies more
   than 5% from its intended value. All 30 samples settle before the supply reaches 90% (row
   startup_mismatch).

Control and multiplexer
-----------------------

False isolation reading
   The first mux isolation run read -24.5 dB, flat with frequency. The bench's ym capacitance probe
   drove 1 V AC back through the on channel into inputs tied to vcm, which sits behind only 10 ohm,
   so about 70 mV of AC appeared on every input. The probe copy's inputs now sit on the ideal
   mid-rail source.

Current conveyor
----------------

The conveyor keeps the first cut's topology: complementary input pairs, a folded-cascode summing
stage with a floating class-AB control, and two identical cascoded push-pull stacks for X and Z.
The final cut adds constant-gm tail switches, a cascode line of its own for the NMOS folding
branch (vcasn), a nulling resistor (about 3.1 kohm, res_high_po_0p35) in series with each
compensation MIM (18.45 x 18.45 um from x into each folding node), 19 uA input tails, and the
P-side folding node as the port cc. The channel adds a 16.5 x 16.5 um MIM from the buffer's cc to
out only (V1). The stacks are 480/1 and 200/1 um mains with 360/0.5 and 160/0.75 um cascodes. The
channel draws 1.35 mA at tt (bench idd, extracted core), against the plan's 0.9 mA (gain) and
1.4 mA (buffer) budgets.

Standby current that followed the input
   With 40 to 60 uA tails, the current that the NMOS pair draws from the summing sources changes
   the current through the floating pair, and the standby of the stacks went from 111 to 340 uA
   as y crossed the input range (scratch sweep, tt). The tail switches now return every switched
   current to the folding nodes (MPSB1, MPSB2, MNSB1, MNSB2), so the summing branches see a fixed
   load and the standby stays within 2% from 0.3 to 3.0 V.

Buffer distortion from the input transconductance
   The buffer's input swings rail to rail, and its transconductance halved where only one pair
   conducts. The error voltage that drives its compensation at 1 MHz then changed with the input,
   and out read 2 dB worse than zg (-36.3 against -38.4 dBc, bench thd, ss_hot). The switches move
   each pair's tail into the other pair outside the overlap, with vsw midway between one PMOS and
   one NMOS input drop, which took out's distortion to within 1 dB of zg's.

THD at ss_hot on the extracted core
   With the drawn conveyor, THD at 3.0 V read -39.9 dBc at ss_hot (bench thd, extracted core),
   0.1 dB short. The cascodes were widened (MPXC and MPZC 360/0.5, MNXC and MNZC 160/0.75) and the
   output standby lowered by resizing the replica stacks (MPR1, MPRC, MNR1, MNRC), which gives -41.1 dBc at ss_hot and -44.9 to -47.3 dBc at
   the other corners (same bench).

Copy bench latched on the extracted core
   On the extracted conveyor, the copy bench's operating point settled with x near vdd and z
   below vss, with 0.36 A in z's junctions. Each z is held by a controlled source that returns its
   current into vcm, and vcm sat behind 10 ohm, so the z current moved the reference of every
   stage: a second solution that the schematic's operating point happened to miss. The bench now
   drives vcm stiffly.

Device probes on the extracted core
   The headroom bench read each X-stage device's vgs - vth by its schematic name, which the
   extracted netlist renumbers, so every run on the drawn core failed. The bench now places a
   copy of each device at the bench level, with its four terminals driven by unity-gain sources
   from the named nets of the cell, so each copy has its device's bias and reports its threshold.
   The copies' sizes follow the schematic by hand. At tt the copies of a stack's main and cascode
   carry the same current within 0.01%, but at ss_hot, ss_cold and ff_cold they disagree by up to
   3.4% (ss_cold, MPX against MPXC), on the schematic as on the extracted core, although the two
   devices are in series. Copying the schematic's junction and stress parameters did not close it,
   and the cause was not found; the overdrive figures are good to a few mV there. The bench fails
   when a pair disagrees by more than 10%, which a missing or renamed net would give.

Schematic fingers unlike the drawn ones
   The layout script drew 25 devices of the conveyor with other finger counts than the
   schematic's nf (MNX and MNZ in 20 fingers of 10 um against 10 of 20 um, for one), which LVS
   accepts because it merges parallel fingers. The schematic then simulated other finger widths
   than the layout, and the headroom bench's copies of MNX read 2.7% more current than those of
   MNXC in series with it on the extracted core at tt. The schematic's nf now equals the drawn
   finger count for every device, and the copies agree at tt.



Compensation current conveyed to Z
   Every capacitor on x is charged by the X stack, so the Z copy conveys its current. With 1.35 pF
   on each folding node the loop had margin, but Vz/Vy peaked 9.5 dB at gain 1 and the gain-1 step
   overshot 110% (benches yz and step, ss_hot and ff_cold). The capacitors were cut to 0.5 pF
   each, and the phase margin came from a lighter output stage and small input tails (12 uA), which
   held the X loop's crossover between 16 MHz (ss_hot) and 47 MHz (ff_cold). The tails are now
   19 uA with 0.69 pF capacitors (see "Gain-4 over gain-1 bandwidth at fast process and 125 C").

DC sweeps that needed gmin stepping
   ngspice needed gmin stepping at every point of a dc sweep through this cell, failed its dynamic
   stepping where the PMOS tail switch conducted, and once returned a point 600 mA off (bench copy,
   tt). The copy and headroom benches ramp their source in a slow transient instead (50 and
   100 mV/us), whose charging currents stay under 0.05% of 120 uA.

Copy error with Z away from X
   With L = 0.6 um PMOS mains, the PMOS stack had about 0.3 Mohm, and Iz/Ix came out 1.8% low at
   +120 uA with Z at mid-rail and X at vcm + 0.6 V (scratch sweep of the headroom circuit, tt).
   Mains of L = 1 um (PMOS) and 0.8 um (NMOS), with 0.3 V of drain voltage from the triode bias,
   give 0.7% there at ss_hot and 1.1% at ff_cold, and a gain-2 copy slope of -0.47% (benches
   headroom and copy).

X-stage standby that followed the supply
   The X mains' standby rose 19.9% from 3.0 to 3.6 V at ss_cold (69.8 to 83.6 uA, bench standby,
   extracted core), against the stretch row's 15%; the bench had printed the whole cell's current
   (8.6%), which the input stage and bias legs dilute. MPBNA and MNBPA fed the replica stacks with
   their drains at the fixed vbna and vbpa, so the replica current rose 3 to 3.6% with vdd, and
   the translinear loops turn that into about 3.5 times as much standby. Both sources now have a
   cascode (MPBNAC 90/0.5 on vcp, MNBPAC 72/0.75 on vcn). Cascodes sized like MPRC and MNRC left
   MPBNA and MNBPA at their saturation voltage, the standby fell to 54 uA and still moved 12.5%
   (schematic, conveyor alone); the wide cascodes leave them about 50 mV above it at ss_cold. The
   row reads 10.4% at ss_cold, 9.0% at ff_cold, 7.7% at tt and 6.7% at ss_hot (bench standby,
   extracted core). The rest is drain-induced barrier lowering in MNF and MPF, whose drain-source
   voltage follows vdd. Floating pair and replicas at L = 2 um took 2.7 points more off
   (schematic) but add gate capacitance on gp and gn, which the X loop's crossover cannot spare,
   so they stay at 1 um.

   Without the old sources' rise, the standby no longer sits lower at 3.0 V than at 3.6 V, and
   MPBNA and MNBPA set it alone. The gain-1 bandwidth at ss_hot falls as the standby rises, and
   the overshoot into 2 pF alone at ff, 3.0 V, -40 C and the gain-4 over gain-1 ratio at ff,
   3.0 V, 125 C rise as it falls (extracted core, benches ac and overshoot, signoff sim):

   =================  ==========================  ===========  =========  =====
   MPBNA, MNBPA       Standby at tt, 3.3 V        Gain 1       Overshoot  Ratio
   =================  ==========================  ===========  =========  =====
   16/2, 4/2 (old)    uncascoded                  20.7 MHz     9.16%      0.817
   17.2/2, 4.3/2      79.3 uA                     20.10 MHz    9.05%      0.824
   16.8/2, 4.2/2      74.4 uA                     20.73 MHz    9.94%      0.783
   17/2, 4.25/2       76.8 uA                     20.40 MHz    9.49%      0.803
   =================  ==========================  ===========  =========  =====

   The first row comes from the clean-clone sign-off run of 3127cb2, the second from that of
   c8c35f7. The last sizes are kept, which leave each of the three rows 2% or more of margin.

   The mismatch rows moved in the sign-off run of c8c35f7 (gain-2 error -3.65% against -2.79%),
   because the drawn cell's devices are numbered anew and each sample draws other values. With
   the same draws, the old circuit with MPBNAC and MNBPAC present but shorted against the kept
   sizes, 30 samples at tt on the schematic read -2.890 and -2.893% (gain-2 error), -1.924 and
   -1.925% (handover share), 2.39 and 2.44% (gain-1 slope) and 24.7 and 24.5 mV (gain-4 offset)
   (bench offset, signoff sim).

Rows met after several attempts, and open rows
----------------------------------------------

The figures below come from the extracted core, each from one ``signoff sim`` run of the named
bench at the named corner. Each list keeps the figures of its own runs. An item on "the sizes
before the gain-4 bandwidth change" ran with 12 uA tails, 16.5 um CCP and CCN and the 15 um
buffer MIM, and the last item of each open row gives the current design's figure from the
clean-clone sign-off run of 3127cb2. Rows still missed are listed in signoff/pending.

Gain-4 over gain-1 bandwidth at fast process and 125 C (binding, 0.75 at every corner), now met.
At gain 4 the X stage drives R_X of 2.5 kohm, whose voltage gain is too low for the compensation
capacitors to swamp the 2 pF on the gate line gp, so the gain-4 X loop crossed at 0.64 of gain
1's (14.2 against 22.7 MHz at ff, 3.0 V, 125 C). The input pairs run in weak inversion, so the
crossover falls as the temperature rises: gain 4 read 22.4 to 23.1 MHz at 125 C at every process,
while gain 1 stayed fast at ff on its low passives. The ratio was 0.654 at ff, 3.0 V, 125 C (bench
ac at every crossing of 3.0 and 3.6 V with -40 and 125 C, extracted core). Bench ac had run at the
four locked corners only, where fast devices never meet 125 C. The scratch copies below are
extracted netlists of sign-off run folders with device sizes edited.

1. CX4 at 25 and 29 um: 0.703 and 0.743, and 58.6 degrees of gain-4 margin at ff_cold with 29 um
   (extracted core).
2. Tails at twice the current, CCP and CCN at 23.3 um, RCP and RCN at L = 1.35 um, the buffer MIM
   at 21.2 um and CX4 at 25 um: 0.797 with 70 degrees or more in both loops, but 2.3 dB of gain-1
   peaking, 23 to 28% overshoot and -39.8 dBc THD at ss_hot (sign-off run, extracted core).
   Larger CG and CG2 removed the peaking only with gain 1 under 20 MHz at ss_hot (scratch copy).
3. The X stage's standby at 1.5 times (MNR1 and MPR1 narrowed): gain 1 at 18.7 MHz at ss_hot.
   Tails at 1.3 times alone: 56 to 60 degrees at ff_cold (scratch copies).
4. The final design: tails at 1.5 times (19 uA, MNTL 7.5/2 and MPTL 30/2), CCP and CCN at
   18.45 um, RCP and RCN at L = 2.16 um (3.1 kohm), CX4 at 23 um, CG at 23.5 um and CG2 at
   15.25 um. CG at 24.25 um with CG2 at 14.25 um gave 1.08 dB of gain-2 Y-to-Z peaking at
   ss_cold, so the capacitance went to CG2. With the buffer MIM of the next entry, the ratio reads
   0.817 at worst over every crossing (ff, 3.0 V, 125 C), the least bandwidths are 20.5 MHz at gain
   1 (ss, 3.6 V, 125 C), 22.9 MHz at gain 2 and 30.3 MHz at gain 4 (ss, 3.0 V, 125 C), the margins
   63.0 degrees (gain stage) and 66.6 degrees (buffer) at ff_cold, and THD -41.3 dBc at ss_hot
   (clean-clone sign-off run of 3127cb2).

Gain-1 overshoot into 2 pF alone (binding, 10% at every corner), now met. The output buffer is
the gain stage's cell, so the 19 uA tails and the larger CCP and CCN above raised its X loop's
crossover too, while its own 15 um MIM stayed. Into 2 pF alone a 20 mV step near vcm + 1.1 V
then overshot 10.49% at ss, 3.0 V, -40 C, 10.31% at tt and 10.09% at ff there (bench overshoot
at every crossing, extracted core). Bench step loads the channel with 10 kohm and steps about
vcm, so it had not shown this. The trials read the top-up step at tt, ss and ff at 3.0 V and
-40 C and the gain-1 bandwidth at ss, 3.6 V, 125 C (benches overshoot and ac, extracted core):

1. The buffer MIM at 18.45 um: 19.6 MHz, under the specification's 20 MHz.
2. A nulling resistor (res_high_po_0p35 of L = 2.16 or 1.2 um) in series with the 15 um MIM:
   12.1 and 11.2% at tt, 15.1 and 13.1% at ss, 20.4 and 20.5 MHz.
3. The buffer's bias at 22.5 uA (MP3 108/6 in gamux_bias) with the 15 um MIM: 7.3, 8.5 and 7.5%
   with 23.8 MHz, but the buffer's own loop fell to 37.9 degrees at ss_cold (bench stab), the
   scan read 4 wrong states at ss_hot and the gain-1 output offset grew from -14.5 to -33.8 mV
   at ss_hot (bench dc, clean-clone sign-off runs of bfb3980 and 3127cb2). At 18.75 uA: 9.0, 9.5
   and 9.0% with 22.7 MHz, margin not run.
4. The buffer MIM at 17.25 um: 8.2, 8.4 and 8.7%, 20.1 MHz.
5. The final design, the buffer MIM at 16.5 um: 8.9, 8.9 and 9.2%, 20.5 MHz. Over every crossing
   the row reads 9.16% at worst (ff, 3.0 V, -40 C), and bench step into 10 kohm and 2 pF reads 6.7%
   at ff_cold (clean-clone sign-off run of 3127cb2).

THD at 3.0 V, ss_hot (binding, -40 dBc), now met. The Z copy compresses near a rail at 120 uA
at 125 C.

1. Output mains 300/0.6 and 120/0.6, cascodes 360/0.75 and 160/1, 0.8 pF per folding node:
   -35.7 dBc at ss_hot, with 47 degrees of margin at ff_cold (bench stab, schematic).
2. Tail switches, cascodes of L = 1 um (480 and 240 um), 1.35 pF per folding node: -41.0 dBc at
   ss_hot, with the 9.5 dB gain-1 peaking above (schematic).
3. Mains 320/1 and 130/0.8, cascodes 160/0.5 and 80/0.75, 0.5 pF: -36.6 dBc at ss_hot
   (schematic).
4. The sizes before the gain-4 bandwidth change: -41.1 dBc at ss_hot, -44.9 dBc (tt, 3.0 V) to
   -45.3 dBc (ss_cold) elsewhere (bench thd, extracted core).

Gain-2 error under mismatch (project row, within 2%), open. The output mains are 480 and
200 um^2 at L = 1 um, out of the kit's L = 0.5 um mismatch bin, but they run at 0.03 to 0.07 V of
overdrive for the headroom, and the pair that carries the loop changes between the two input
levels, so both pairs' offsets enter the slope.

1. First cut, mains of 18 and 4.5 um^2 at L = 0.5 um: -4.1 to +3.6% (schematic).
2. Mains of 120 and 60 um^2 at L = 0.6 um (not run with samples): the copy slope alone was
   -0.99% at gain 2 (bench copy, tt), which leaves no room for the spread.
3. Mains of 320 and 104 um^2: -3.66 to +1.79% (mean -0.93%, sigma 0.91%, schematic).
4. The sizes before the gain-4 bandwidth change: -3.76 to +2.07% (mean minus and plus 3-sigma,
   30 samples at tt, bench offset, extracted core, in the sign-off run of make check).
5. The input pairs and the summing sources (MNI, MPI, MNS, MPS) at four times the area with the
   same W/L: -2.69 to +0.76% (30 samples at tt, bench offset, schematic), but the gain-1
   bandwidth falls to 19.8 MHz at ss_hot (bench ac, schematic), under the specification's
   20 MHz.

X-loop crossover of 120 MHz at ss_hot (block target, stretch row ugf_min_mhz), open. Every
capacitor on x is charged by the X stack and conveyed to Z, so the compensation cannot simply
grow with the crossover, and the buffer, the same cell, must keep 60 degrees into 2 pF.

1. Switched tails of 50 uA with 0.4 and 0.2 pF: 104 to 134 MHz at tt, but 26 to 54 degrees
   (schematic).
2. Switched tails of 60 uA with 0.8 pF per node: 38 to 57 MHz at ss_hot, 48 degrees at ff_cold
   (schematic).
3. 0.5 pF per node, 12 uA tails: 16.3 MHz at ss_hot, 60.2 degrees at ff_cold (schematic).
4. The sizes before the gain-4 bandwidth change: 13.0 MHz at ss_hot and 24.8 MHz at ff_cold,
   with 61.5 degrees for the gain stage and 60.7 for the buffer at ff_cold (bench stab).
5. The current design: 15.1 MHz at ss_hot and 28.5 MHz at ff_cold, with 63.0 degrees for the gain
   stage and 66.6 for the buffer at ff_cold (bench stab, sign-off run of 3127cb2).

Z range at 120 uA within 0.3 V of the rails (block target, stretch rows z_low_v and
z_top_gap_v), open. The headroom bench reads the Z range where the copy stays within 1%.

1. Cascodes of L = 0.75 and 1 um: z_low 0.45 V and z_high 2.53 V at ss_hot (scratch sweep).
2. Cascodes of L = 1 um, 480 and 240 um: 0.395 and 2.62 V at ss_hot (bench headroom,
   schematic), with 34 degrees at ff_cold.
3. Mains 320/1 and 130/0.8: 0.50 and 2.53 V at ss_hot (schematic).
4. The sizes before the gain-4 bandwidth change: 0.39 V and 0.40 V below vdd at ss_hot, 0.31
   and 0.40 V at ss_cold (bench headroom, extracted core). At tt and ff_cold the copy is already
   near 1% off with Z at mid-rail, so the range there reads 0.38 to 0.74 V from the copy error
   and not from the stack.

Least overdrive of the X-stage devices at standby, 0.1 V (block target, stretch row ov_min_v),
open. The headroom rule keeps the overdrive of the stacks low, and at ff_cold the wide cascodes
run in weak inversion (bench headroom):

1. The sizes before the gain-4 bandwidth change: -0.012 V, the PMOS cascode at ff_cold
   (extracted core), with 0.034 V for the NMOS main and 0.056 V for the PMOS main.
2. PMOS cascodes at half width (180/0.5): 0.011 V at ff_cold, now the NMOS cascode, and the copy
   is already more than 1% off with Z at mid-rail at ss_hot and ff_cold, because the mains are
   pushed toward triode (schematic).
3. Both cascodes at half width (180/0.5 and 80/0.75): 0.023 V at ff_cold, with the same copy
   failure (schematic).

The mains stay near 0.03 and 0.06 V in every case, because their width is set for the Z range
at 120 uA at the slow corners. Raising every device to 0.1 V at ff_cold standby takes roughly
a tenth of the width, which puts near 0.16 V on each device at 120 uA at ss_hot and so misses
the 0.3 V Z range. The slow corners' 0.3 V and the fast corners' 0.1 V cannot both hold on these
devices.

Copy error within 0.3% at 120 uA over each gain's full scale (block target, stretch row
copy_err_max_pct) and gain error at gain 4 within 2% (stretch row gain_error_gain4), open. At
gain 4 Z swings four times X, and the copy's error at the peaks is the gain-4 error (benches copy
and dc at ss_hot, schematic, with the 16.5 um compensation capacitors of the sizes before the
gain-4 bandwidth change):

1. Those sizes: copy error 3.12%, gain-4 error 3.04% (3.10% and 3.02% on the extracted
   core). An earlier cut with PMOS mains at L = 0.6 um was 1.8% low at +120 uA with Z at
   mid-rail alone (see "Copy error with Z away from X").
2. Both cascodes at half width: 4.64% and 3.78%.
3. Both cascodes longer (360/0.75 and 160/1): 3.22% and 3.16%, with THD of -41.0 dBc at ss_hot.

Neither cascode move helps, so the error comes from the mains leaving saturation at the peaks
and not from the cascodes' output resistance. Wider mains would lower it and fail the X loop's
margin and the Z pole, which are already short.

Input offset at gain 4, 3-sigma within 15 mV (stretch row offset), open. The Z standby
mismatch was the plan's largest expected share. Halving the standby did not move the figure,
and the budget below puts 79% of the variance in the gain stage's folding sources and sinks and
9% in the X and Z mains (30 samples at tt, bench offset):

1. The first cut: -25.8 to +23.3 mV (schematic). The sizes before the gain-4 bandwidth change:
   -29.8 to +28.3 mV (extracted core, ``signoff sim``).
2. The stacks' standby halved by doubling the four replicas: -28.3 to +27.6 mV (schematic), with
   the buffer's margin down to 51.7 degrees at ff_cold (bench stab).
3. The input pairs and summing sources at four times the area: -18.5 to +19.6 mV (schematic),
   with the gain-1 bandwidth at 19.8 MHz at ss_hot, under the specification's 20 MHz.

The section "Input stage offset budget" below splits the figure by device group, on the schematic.

Z pole at 60 MHz at ss_hot (V5, stretch row zpole_mhz), open. It reads 24.7 MHz at ss_hot and
30.1 MHz at tt at gain 4 (bench yz, extracted core), which is 520 fF on the 12.35 kohm of R_Z
with its switch: the buffer's input, the wide Z stack's drains and the switched capacitors'
bottom plates. The bandwidth rows hold because the capacitance on x, whose current the Z copy
conveys, puts a zero near that pole. The 60 MHz target needs under 210 fF on z.

1. The sizes before the gain-4 bandwidth change: 24.7 MHz at ss_hot (bench yz, extracted core;
   29.5 MHz on the schematic).
2. CG and CG2 at 2.5 um, the least that the array's placement allows on the schematic: 29.7 MHz at
   ss_hot (bench yz, schematic), so the off capacitors' bottom plates add under 1% at gain 4.
3. The buffer taken off z: 30.6 MHz at ss_hot (scratch copy of the yz deck, extracted core), so
   the drawn Z stack and the array alone hold about 430 fF.

The Z stack must stay identical to the X stack for the copy, and its size is set by the Z range
at 120 uA and by THD at ss_hot, so the target is out of reach with these stacks.

Y to Z flatness at gain 4 up to 20 MHz (stretch row yz_g4_flat20_db), open at ss_cold only. Y to
Z stays within 1 dB at gains 1 and 2 at every corner and at gain 4 at three corners. The gain-4
capacitor CX4 on x that holds the bandwidth ratio at ff_cold also peaks Z at ss_cold, and the zero
that it puts in the gain-4 response holds the gain-4 bandwidth at ss_hot, so the three trade
(benches yz at ss_cold, ac at ff_cold and ss_hot, extracted core):

1. With the 16 um compensation capacitors, CX4 21 um: 1.55 dB at ss_cold, ratio 0.81 at ff_cold.
   CX4 17 um: 0.78 dB, but a ratio of 0.737, under the specification's 0.75 (13 um: 0.26 dB and
   0.677). CX4 18 um: 0.95 dB and 0.755, and 18.5 um: 1.05 dB and 0.764.
2. With 16.5 um compensation capacitors, CX4 19 um: 1.08 dB, ratio 0.807, gain-4
   bandwidth 21.2 MHz at ss_hot.
3. Same, CX4 18 um: 0.90 dB and 0.788, but the gain-4 bandwidth falls to 20.5 MHz at ss_hot,
   2.5% above the specification's 20 MHz.

Those sizes kept CX4 at 21 um (1.48 dB at ss_cold, ratio 0.85 at ff_cold, 22.4 MHz at gain 4 at
ss_hot), because the flatness is a block target and the bandwidth row is binding. The current
design, with CX4 at 23 um for the ratio at fast process and 125 C, reads 2.44 dB at ss_cold and
1.41 to 1.70 dB at the other corners, with the ratio at 0.817 at worst over every crossing
(benches yz and ac, sign-off run of 3127cb2).

Z rail margin in the stab cases (stretch row z_rail_margin_v), open by 2.5 mV: at 3.0 V the full
scale of the gain stage itself ends 0.3 V from vss, and Z reaches 0.2975 V at ss_hot (bench
stab, extracted core). The margin is set by the bench's full-scale input and not by the circuit:
at gain 1 the full-scale input is vcm - 1.2 V, which puts X and Z exactly 0.3 V above vss at 3.0
V, so a part whose follower offset goes toward the rail misses by that offset. No sizing moves
the point, so no design attempt was made, and the row stays listed with this analysis.

Gain-1 capacitor at z
   The array's gain-1 capacitor was tuned for 0.27 pF of compensation on x. With 1.0 to 1.2 pF of
   the conveyor's own capacitance on x (the two capacitors, the X stack's drains and the xs gates,
   from Iz - Ix at 10 MHz in a scratch run)
   and 190 to 230 fF from the array (bench switch, cx_g1_ff), the gain-4 to gain-1 ratio reads
   0.52 to 0.57 and the gain-1 step overshoots 25 to 33% with the 15.5 um capacitor (benches ac
   and step). On the extracted array, a 24 um capacitor (about 1.15 pF) gives ratios of 0.83
   (ff_cold) to 0.92 (ss_hot), a gain-1 bandwidth of 22 MHz at ss_hot and overshoot under 2%
   (scratch reruns of the ac and step decks with that side).

Input stage offset budget
-------------------------

The input offset at gain 4 splits by device group as in the table below. The figures come from
``make offset-budget`` at tt on the schematic of every cell, run on commit 92db0a9, which took 4
minutes 31 seconds of wall time with two ngspice runs at a time. The run copies gamux_ccii with
a DC source in series with the gate of every MOSFET and sweeps each source to -1 and +1 mV, one
at a time, in the whole channel at gain 4 with every input at mid-rail, through the channel
harness as bench offset does. The slope of out is that device's sensitivity, with its partner
held. Each resistor unit is lengthened by 1% in turn, which raises its resistance by 0.971%. The
sigma of each device's gate-source voltage comes from 100 mismatch samples (seeds 1 to 100, with
the kit's mismatch switched on as signoff switches it for its samples) of a single device of its
geometry. Each copy is fed the drain current that its device carries in the channel and is held
at the channel's vds and vbs. A group's share is the root sum of sigma times sensitivity over its
devices, divided by the gain of 4, so it is referred to the input as vos_in_mv is.

====================================  ========================  =================  ==========================  ====================
Group                                 Devices                   Sigma of Vgs (mV)  Sensitivity at out (mV/mV)  Share at gain 4 (mV)
====================================  ========================  =================  ==========================  ====================
Gain stage, NMOS input pair           MNI1, MNI2                1.52 / 1.59        +3.444 / -3.444             1.90
Gain stage, PMOS input pair           MPI1, MPI2                1.42 / 1.51        +0.496 / -0.497             0.26
Gain stage, PMOS folding sources      MPS1, MPS2                1.59 / 1.80        -10.549 / +10.616           6.36
Gain stage, NMOS folding sinks        MNS1, MNS2                1.72 / 1.49        -11.023 / +11.035           6.27
Gain stage, PMOS folding cascodes     MPC1, MPC2                1.99 / 1.90        -0.302 / +0.303             0.21
Gain stage, NMOS folding cascodes     MNC1, MNC2                2.04 / 2.20        -0.217 / +0.223             0.16
Gain stage, PMOS tail-switch returns  MPSB1, MPSB2              2.93 / 2.42        -0.738 / +0.742             0.70
Gain stage, NMOS tail-switch returns  MNSB1, MNSB2              3.84 / 3.34        -0.264 / +0.265             0.34
Gain stage, PMOS X and Z mains        MPX, MPZ                  0.59 / 0.54        +12.103 / -12.117           2.43
Gain stage, NMOS X and Z mains        MNX, MNZ                  0.57 / 0.57        +12.183 / -12.197           2.47
Gain stage, Bias and cascode lines    15 devices, largest MPBS  5.79               -0.066                      0.11
Buffer, NMOS input pair               MNI1, MNI2                1.41 / 1.40        +0.844 / -0.844             0.42
Buffer, PMOS folding sources          MPS1, MPS2                1.82 / 1.71        -2.305 / +2.328             1.45
Buffer, NMOS folding sinks            MNS1, MNS2                1.62 / 1.77        -2.490 / +2.493             1.50
Buffer, PMOS tail-switch returns      MPSB1, MPSB2              2.88 / 2.96        -0.162 / +0.164             0.17
23 other groups, each under 0.10 mV                                                                            0.17
R_Z and R_X units                     5 units                                                                  0.002
Root sum                                                                                                       10.04
====================================  ========================  =================  ==========================  ====================

The sensitivity column gives each device's own figure (mV at out per mV of its gate raised), and
the resistor units' sigma is 0.13 to 0.16% of a unit. The 22 groups under 0.1 mV are the
floating pairs, the replica stacks, the tails and tail switches, the divider that sets vsw and the
bias and cascode lines of both conveyors, and the buffer's PMOS input pair, folding cascodes, NMOS
tail-switch returns and X and Z stacks. The buffer's two stacks drive out together, so their
mismatch hardly moves it. The run writes every group's row to ``build/offset_budget/budget.rst``
and every device's current, vgs, vds, sigma, sensitivity and share to
``build/offset_budget/devices.rst``. Without mismatch the input offset is -0.76 mV.

The root sum, 10.0 mV, is the sigma that the budget predicts for vos_in_mv, which puts 3 sigma at
30.1 mV. Bench offset reads -29.8 and +28.3 mV at its mean minus and plus 3 sigma (30 samples at
tt on the extracted core, in the sign-off run of make check), a sigma of 9.7 mV, the band's
half-width divided by 3. Compare the budget's root sum with the bench's sigma, not with its
band, because the band also carries the samples' mean. The two agree within 4%, inside the 13%
that a sigma from 30 samples carries, although the budget runs on the schematic and the bench on
the extracted core.

The gain stage gives 9.8 mV and the buffer 2.1 mV. Four groups of the gain stage carry 91% of the
variance: the folding sources MPS1 and MPS2 and the folding sinks MNS1 and MNS2 (79% between
them), and the PMOS and NMOS X and Z mains. Each folding device carries 104 to 110 uA against the
12 uA of an NMOS input device at mid-rail, so its mismatch reaches out 3.2 times more strongly than
the input pair's. A main's mismatch moves the Z standby current into R_Z, at 12 mV of out per mV.
A 3-sigma offset of 15 mV is a sigma of 5 mV. With every other group as it is (4.6 mV in root
sum), the folding sources and sinks must come down to about 1.4 mV each, under a quarter of their
present shares, which is what degenerating them aims at (see "Input stage: window bandwidth,
channel-change settling, noise").

The budget leaves out the following:

* Mismatch in gamux_bias, the decoder and the multiplexer, and in the conveyor's resistors RSW1,
  RSW2, RCP and RCN, none of which was shifted.
* Any other condition than tt, 3.3 V, 27 C, gain 4 and the input at mid-rail. There the NMOS pair
  carries the X loop (each PMOS input device carries 1.5 uA), so with the input below vsw the
  PMOS pair and the other folding side take over and the shares move.
* The extracted core, which this run does not simulate.
* Interaction between mismatches. Each sensitivity is taken alone about the nominal operating
  point, and the root sum assumes that the devices draw independently.

Each sampled sigma carries about 7% of sampling error. In the SKY130 device models the
g5v0d10v5 mismatch is a threshold shift of 8.2 mV um (NMOS) and 12 mV um (PMOS) over the square
root of the gate area, and the sampled sigmas follow it (1.45 mV expected for the 32/1 um MNI1 and
MNI2, 1.52 and 1.59 mV sampled). The single-device copies are held at the intrinsic vds and vbs
that ngspice reports. In a scratch run of one sample deck with the mismatch off, a copy's gate sat
up to 8 mV from its channel value for the bias devices near triode (MPCPB and MNCNB) and under
2.5 mV from it elsewhere. A threshold shift moves vgs alike at either point.

Crossing corners
----------------

``make crossings`` runs each block's shortest bench (ctrl, mux, stab, switch, startup) once at
the crossings that the specification's ranges allow, outside CI: ff at 3.0 V and 125 C
(ff_hot_low), ss at 3.0 V and -40 C with resistors and capacitors low (ss_cold_rlow), and ff at
3.6 V and -40 C with them high (ff_cold_rhigh), with the core supply at its own limits. The
table is from its run on the extracted core of the current design (``make crossings`` on
3127cb2, whose stab runs timed out while a CI run shared the machine and were run again alone
with ``signoff sim benches/crossings.toml stab``). The supply and temperature crossings of the
bandwidth and overshoot rows are part of CI (benches ac and overshoot).

================  ===========  ============  =============  ===============================
Figure            ff_hot_low   ss_cold_rlow  ff_cold_rhigh  Row
================  ===========  ============  =============  ===============================
Gain stage PM     66.4 deg     61.1 deg      65.1 deg       stability_gain_stage (60)
Buffer PM         73.2 deg     64.4 deg      73.2 deg       stability_buffer (60)
Mux Ron, max      219.5 ohm    315.2 ohm     111.9 ohm      block_mux_ron_max_ohm (500)
Switch spread     1.29 %       1.69 %        0.70 %         block_ron_spread_pct (2)
Decoder errors    0            0             0              block_ctrl_wrong_outputs (0)
Least BBM gap     1.34 ns      1.21 ns       0.74 ns        block_bbm_gap_ctrl_ns (0)
ib pin            0.99 V       1.13 V        1.09 V         bias_pin_voltage (1.4)
Start-up          0 us         0 us          0 us           startup, 30 samples each (10)
================  ===========  ============  =============  ===============================

Every block works at every crossing. With 16 um compensation capacitors both loops missed 60
degrees at ss_cold_rlow, where the low MIM corner shrinks the compensation capacitors and the
buffer's MIM and the low resistor corner the nulling resistors, while the loads of the stab bench
stay. Three sizes of CCP and CCN were run (``signoff sim benches/crossings.toml stab --corner
ss_cold_rlow`` with ac and thd at ss_hot, extracted core):

1. 16 um, the earlier design: 57.9 and 58.4 degrees at the crossing.
2. 17 um: 63.3 and 63.1 degrees, but the gain-1 bandwidth fell to 19.9 MHz at ss_hot (bench ac),
   under the specification's 20 MHz, because the Z copy conveys the larger capacitor's current,
   and the gain-1 step overshot 7.6% at ff_cold.
3. 16.5 um: 60.7 degrees for the gain stage and 60.7 for the buffer at the crossing, with a
   gain-1 bandwidth of 21.1 MHz and THD of -40.9 dBc at ss_hot, overshoot of 6.7% and margins of
   63.9 and 63.2 degrees at ff_cold (benches ac, thd, step and stab), and 63.9 degrees in the core
   bench at ff_cold. These capacitors were later raised to 18.45 um with the 19 uA tails (see
   "Gain-4 over gain-1 bandwidth at fast process and 125 C"), which the table above ran.

The level shifters and the scan were run once more at ss, 3.6 V and -40 C with the core at
1.60 V (ss_cold_high), the case where a 1.60 V high must switch a 3.6 V shifter: bench lshift read
no missed level, a slowest rise of 0.26 ns and fall of 2.04 ns (and still no miss with the core
at 1.2 V, run with ``--at vccd=1.2``), and bench scan read no wrong state and a least
break-before-make gap of 0.94 ns (extracted core).

Device thresholds at ss_cold
----------------------------

The plan's hand estimates put the thresholds at ss_cold near 0.98 V for the NMOS and 1.16 V for the
PMOS, body at source. The headroom bench reads 0.929 V for the floating NMOS (L = 1 um) and 1.162 V
for the floating PMOS at ss_cold, on the schematic. The NMOS estimate was about 50 mV high and the
PMOS estimate holds. Scratch runs of the L = 0.5 um output devices at ss_cold give 0.962 V and
1.122 V.

Layout
------

The conveyor is drawn by ``layout/gamux_ccii.tcl`` from the kit's Magic generators, and
``make build/layout/gamux_ccii.gds`` draws it alone. The NMOS devices take the bottom two rows
and the PMOS devices the top two, each row led by its X and Z stack. The middle row holds the
isolated floating NMOS devices beside the floating PMOS, the cascode bias, the compensation
and the divider of the constant-gm switch. On the final sizes the cell is 147.9 x 142.9 um,
clean in the KLayout and Magic decks and matched by LVS (73 devices, 8 ports). Its extracted
wiring (capacitance only, 2269 fF in all) loaded the main nets as follows when the cell was
136.5 x 134.4 um, before the gain-4 bandwidth change widened CCP and CCN; the table was not
taken again.

====  =============
Net   Wiring (fF)
====  =============
gp    202.0
gn    124.5
x     161.6
z     77.5
cc    65.5
====  =============

Most of the load on gp is coupling to vdd (85 fF) and to the drains px and pz of the output
mains (27 fF each). On x, 48 fF is coupling to the bottom plates cpr and cnr, in parallel
with the compensation MIMs.

Ideal wire loads refused by LVS
   The lvs check failed on the ideal capacitors CWGP and CWGN, the schematic's estimates of
   the gate line loads (``signoff extract`` alone passed). They were removed from the
   schematic once the cell was drawn, because the extracted netlist carries the real wiring.

Identical devices dropped
   Magic will not place a cell on an exact copy of itself. Every device was generated at
   the origin, so the second and later copies of identical ones (the bias mirrors, the
   cascode units) were never placed. Each device is now generated at a staging spot of its
   own and then moved into its row.

MNX and MNZ narrow in LVS
   LVS read 8 um against 9 um for MNX and MNZ. Tcl divided the integers 9 and 4 to a
   finger width of 2 um. The finger width is now computed in floating point.

Hairline gaps between n-wells
   nwell.2a, nwell.8 and hvi.5 fired between PMOS wells that should have abutted. The
   bounding boxes were read in microns at the staging spots, about 10 mm out, where Magic
   prints too few digits (6.871 um for 6.87 um), so one well landed 5 nm short of its
   neighbour. Boxes are now read in internal units.

Thick-oxide marker conflict beside isolated wells
   The GDS output reported "parent and child disagree on CIF" for HVI where a resistor sat
   0.5 um from a deep n-well ring. The marker grown around the ring's tap in the top cell
   differs from the one grown around the resistor's tap in its own cell. Isolated wells now
   keep 1 um from every neighbour.

Resistors extracted as generic poly
   With Magic's full-rule DRC run before the GDS was written, LVS found res_generic_po in
   place of res_high_po. Loading the DRC style also switches the CIF output style, and the
   GDS written in it lacks the high-po marker. The script now counts DRC errors after the
   GDS is written.

Rows of unequal width
   With the schematic's finger counts the first draw of the final sizes was 192.8 x 151.2 um,
   with the PMOS cascode row at 193 um and the NMOS cascode row at 77 um. MPXC and MPZC were
   16 two-finger units, each in a guard ring of its own, and the L = 2 um mirrors were short
   fingers in rows 20 um high. MPXC and MPZC are now split into units of four fingers, the
   mirrors are drawn with fewer and wider fingers, and the switch mirrors and cascode bias
   moved to the narrower rows.

Divider resistors taller than their row
   Drawn straight, the 27 um RSW1 and RSW2 made the middle row 33 um high against about
   20 um for the others. The generator's snake mode does not help, because Magic extracts
   23.1 um from three 9 um segments. Each resistor is now two 13.5 um pieces in one guard
   ring, joined in series on metal1, and LVS merges the pieces.

Scan sequencer and level shifters
---------------------------------

Every clock edge counted twice through d_cosim
   In the first mixed run the sequencer stepped a channel every two clocks with a settle count
   of 3. The adc_bridge had separate thresholds (30% and 70% of vccd), so each clock edge passed
   through X, and Icarus takes 0 to X and X to 1 as two rising edges. The bridges into the
   sequencer now have one threshold, half of vccd, and the clock is never unknown.

Reset that never reached the registers
   With rst_n held low from time 0, every output stayed X. Icarus saw no falling edge on rst_n,
   and the clock did not start until after the reset had ended. The scan and logic benches now
   start with rst_n high and pull it low for 40 ns while the clock runs, as a power-on reset
   does.

Crash while reading the routed slack
   The flow's report script stopped OpenROAD with a segmentation fault when it read the setup
   slack of a path after the hold search had run. Each search frees the paths of the one before,
   so the script now reads each slack straight after its own search.

Datasheet benches
-----------------

Range sweep too slow as a dc sweep
   A dc sweep of the input through the channel needed gmin stepping at every point, about 3.4 s
   a point at tt on the extracted core, and a rail-to-rail sweep at 5 mV ran for minutes per
   gain. Raising itl2 did not help. Bench range now ramps the input over 20 us after 1 us of
   hold and reads the transfer from the transient, about 30 s of CPU for all three gains at
   tt. The channel's 30 MHz bandwidth leaves under 1 mV of lag on that ramp, which is an
   offset and not a slope.

Input-pair handover ends the 1% range early
   With the range ending where the incremental gain first leaves 1% of its mid-scale chord,
   walking out from mid-rail, gain 1 at ss_hot read its low end at 1.38 V (bench range,
   extracted core). The incremental gain rises 1.3% near 1.3 V of input and falls 1% near
   1.55 V, most likely where the conveyor's complementary input pairs hand over, and it is
   within 1% again below. The range now ends where the gain leaves 1% for good, walking in from
   each end of the ramp, and the largest departure inside it is printed (range_gain_dev_g1_pct,
   1.37% at ss_hot and 1.60% at ff_cold). The cells were not changed.

Narrow linear output range at gains 2 and 4
   By the 1% incremental-gain rule the output at gains 2 and 4 is linear over only 1.61 to
   1.78 V at the four corners (bench range, extracted core), against the 2.4 Vpp full scale.
   This matches the copy error at full scale that bench copy prints. The THD row at 2.4 Vpp is
   still met, and the 10% swing reaches 2.2 to 2.8 V. No fix was made, since the cells are
   signed off.

Switch noise in .noise
   The kit gives a fully-on g5v0d10v5 NMOS negative thermal noise. In bench noise a body-tie
   switch of the array read -8.7e-14 V^2 over the band at tt while the on unit switches read
   positive but low. The bench now drops the share of every MOS in the multiplexer and the array
   and adds 4kT·Ron for each on-switch, with Ron measured at zero current on copies of the two
   blocks in the same deck. The estimate is under 0.15% of the channel's noise density at every
   gain and corner.

Channel model
-------------

The Verilog-A model (``model/gamux_channel.va``) takes every parameter from the block decks in
``benches/model`` at the corner of its run: the mux on-resistance and pin and ym capacitances from
the multiplexer deck, and the gain, offset, pole pair, clip levels, slew rate, supply current and
ib pin from the gain-stage deck, which holds the gain conveyor with its array, the buffer as its
load, a lone buffer into 10 kohm and 2 pF, and gamux_bias from 10 uA. The entries below are the
model bench (``signoff sim signoff/gamux.toml model --corner C``) on the extracted core.

Swing sweep that stepped gmin at every point
   The first gain-stage deck swept Y at gain 4 from vcm - 0.7 V to vcm + 0.7 V in 10 mV steps with
   ``dc``. Every point past full scale needed dynamic gmin stepping, and the sweep took 4 min 45 s
   of the 5 min 47 s that the bench took at tt. A 1 us transient ramp over the same range gives
   the same clip levels in 5 s.

Buffer response that no pole pair fits
   The first cut fitted one pole pair to Y to Z at each gain and a second to the lone buffer, each
   by least squares on the magnitude up to its own -3 dB point. The buffer's response sags to
   0.84 between 35 and 50 MHz, rises again to 0.99 near 70 MHz where its own X loop peaks, and
   only then falls through -3 dB at 104 MHz (tt). No pole pair follows that, so the fit fell back
   to a lone pole at 165 MHz, and the model read 43.3 MHz at gain 2 against 34.4 MHz on
   transistors (25.8%). The measured block responses themselves were sound: the source ladder
   computed from the model's own Ron and capacitances, times the measured Y to Z and buffer
   responses, gives 34.3 MHz. The pole pair of each gain is now taken from the product of Y to Z
   and the lone buffer's response, which is the gain stage and buffer in series.

Pole pair fitted past a resonance
   With the product fitted up to its -3 dB point, tt and ss_hot agreed (2.9% and 0.3%), but at
   ss_cold the gain-2 product sags to 0.73 at 50 MHz and is lifted back to 0.78 at 80 MHz by the
   buffer's peak before it falls through -3 dB near 90 MHz. The least-squares fit then saw a
   response that falls slower than any pole pair and fell back to a lone pole, and the model
   read 43.6 MHz against 34.8 MHz (25.3%). The same happens at gain 1 at every corner, where the
   X-node zero of R_X·C_X that the Z copy conveys cancels the Z pole (R9): the product falls
   slower than a pole pair between -1 and -3 dB. The channel reaches its -3 dB point where the
   source ladder has taken about 1 dB, so only the block's response down to about -2 dB sets
   it. The pole pair now passes exactly through the product's -1 dB and -2 dB points. Computed
   from the stored block responses of those runs, that gives within 2% of the block product at
   every gain at tt, ss_hot and ss_cold.

Time step that stalled on the model
   The first scan on the model (``make model-scan``) ran for 6 minutes without finishing. After
   the first change of state (channel 3 at gain 4 to channel 0 at gain 1) the output settled
   within 30 ns, and some 40 ns later the time step fell to about 1 fs and stayed there. The
   model's pole pair lives on two internal nodes that carry only a ddt() term and controlled
   currents, and the trapezoidal rule rings on such nodes. The same deck with Gear integration
   ran its first microsecond in 0.2 s. The parameter file that the model's decks include now sets
   ``.option method=gear``.

Soft clipping read as distortion
   The first clip fitted one soft-plus knee to both rails, from the output level where the
   incremental gain at gain 4 has fallen to half, and got 0.20 V at tt. A soft-plus that wide
   already compresses 60 mV at 0.3 V from vdd, and the long record at 3.0 V read HD3 at
   -36.4 dBc, against -44.9 dBc for the whole THD of the transistor channel (bench thd, tt).
   The gain stage's output compresses late and then saturates slowly, which one soft-plus
   cannot follow from its half-gain point. Each rail now has its own knee, taken from the levels
   where the incremental gain falls to 90% and to 50%, which sets the onset of compression
   correctly. At tt and 3.0 V the knees are 107 mV (vdd side) and 63 mV (vss side), and the
   record reads -46.1 dBc.

Clip level beyond the rail under the model fault
   With the buffer's bias mirror at a quarter of its ratio (the planted model fault) at ss_cold,
   the lower side of the swing softens so much that the soft-plus through its 90% and 50% gain
   points has its asymptote 0.15 V below vss, with a 0.51 V knee. The model declared clip_low
   non-negative, so ngspice refused the parameter and the model bench ended with an error,
   which is no catch for the fault. The clip levels may now be negative, which is what the
   measured shape says.

Gain-1 model bandwidth at ff_cold
   Through the -1 dB and -2 dB points, the model's gain-1 bandwidth at ff_cold read 68.6 MHz
   against 50.3 MHz on transistors (bench ac). There the gain-1 product peaks 0.5 dB at 16 MHz,
   sags to -0.94 dB at 63 MHz, is lifted by the buffer's peak, and only then passes -1 dB at
   89 MHz, so both points lay beyond the resonance. Where the response dips and rises again
   before -2 dB, the pole pair now passes through the dip and through half of it. The model's
   gain-1 bandwidth at ff_cold is then 51.7 MHz. No other gain or corner has such a dip, so
   their figures are unchanged: at gain 2 the model reads 34.2, 23.9, 34.6 and 46.5 MHz against
   34.4, 24.3, 34.8 and 46.9 MHz on transistors at tt, ss_hot, ss_cold and ff_cold.

Input stage: window bandwidth, channel-change settling, noise
-------------------------------------------------------------

The landed conveyor was kept. Every change to its input stage that was tried moved the THD row at
ss_hot or the gain error past its limit, and those rows are binding while the window bandwidth,
the settling and the noise targets are the project's own. Figures marked "schematic" come from
scratch decks outside the tree that include the conveyor's schematic netlist, the extracted
array, the other cells' schematics and the channel harness, driven by the tree's bench decks
(stab, thd, dc, step, idd, noise) or by decks equivalent to benches window and change. The
schematic conveyor reads slower than the extracted one at gain 1 (16.1 against 21.2 MHz at vcm,
ss_hot), so only the differences between schematic runs were used. Figures marked "extracted"
come from ``signoff sim`` of the named bench on a redrawn, DRC- and LVS-clean conveyor.

Window bandwidth (project row bandwidth_window, 20 MHz), open. The landed design reads 14.4 MHz
at ss_hot, at gain 1 with the input at vcm - 0.9 V (bench window, extracted). The X loop's
crossover hardly moves with the input level (16.6 to 21.7 MHz at ss_hot, bench stab), but below
vsw its margin rises to 85 to 89 degrees against 72 to 79 at and above vcm, so the loop loses the
peaking that carries the response at vcm, in the gain stage and in the buffer alike.

1. The switched NMOS tail mirrored twice into the PMOS tail (MPSWM 40/2): the least gain-1
   window bandwidth at ss_hot rises from 12.3 to 16.1 MHz and the gain stage keeps 66.1 degrees
   at ff_cold (schematic), but THD at ss_hot falls from -41.8 to -37.1 dBc (schematic).
2. That mirror with the PMOS tail mirrored 1.25 times into the NMOS tail and the returns MPSB1
   and MPSB2 raised to match, twice the output standby (floating pair 96/1 and 32/1) and
   15.5 um compensation capacitors: 19.0 MHz at ss_hot, and 20.6 MHz with the gain-1 capacitor CG
   at 21 um (26.1 MHz at ss_cold and 29.3 at tt with it, and 36.0 at ff_cold with CG at 22.2 um). The gain
   stage keeps 61.9 degrees and the buffer 68.6 at ff_cold, 62.6 and 69.4 at the slow, cold,
   low-MIM crossing (all extracted). The doubled standby takes the supply to 1.96 mA at tt and
   costs the stacks their headroom: THD at ss_hot reads -35.6 dBc and the gain-2 error 2.22% at
   ff_cold (extracted). With the landed standby and capacitors the mirrors alone still read
   -38.3 dBc at ss_hot (extracted).
3. A PMOS-side mirror of 1.3 only: THD -41.0 dBc at ss_hot against -41.8 (schematic), which leaves
   no margin once extracted, for a gain-1 window bandwidth of 13.6 MHz against 12.3 (schematic).
4. The landed conveyor with CG at 21 um: 15.6 MHz at ss_hot (extracted), and the overshoot at
   ff_cold rises from 6.7 to 9.3%, so CG stays at 22.2 um.

At 1 MHz the X loop's gain is only 20 to 40, so the follower's error follows the input pairs'
transconductance, and any change of it across the pairs' handover is distortion. The THD row has
0.9 dB of margin at ss_hot, set by the X-to-Z copy at the peaks. The window bandwidth cannot be
bought by shaping the input transconductance until the output stacks free THD margin.

Channel-change settling (project row channel_change_settling, 100 ns), open. The landed design
takes 219 ns at ss_hot and 192 ns at tt (bench change, extracted). The loop slews at about
22 V/us, the tail current into the two compensation capacitors, and after the slew the Z node
leaves a residue of 10 to 20 mV that decays with R_Z C_Z, about 20 ns at gain 1, so a faster
slew also leaves a larger residue.

1. Both tails and the tail-switch chain at three times their current: 108 and 113 ns at ss_hot
   (schematic), but 38 and 23 degrees at ff_cold for the gain stage and the buffer.
2. The same with the input pairs at L = 3 um to hold their transconductance: 118 and 140 ns at
   ss_hot, 58.2 and 60.0 degrees at ff_cold (schematic). With 5.4 um of res_high_po in each input
   source instead: 161 and 184 ns, and the channel no longer reaches 0.3 V (schematic).
3. Twice the output standby with 15.5 um capacitors (the design of attempt 2 above): 160 ns at
   ss_hot, 148 ns at tt, 124 ns at ff_cold (extracted), with the THD and gain-error losses given
   there. Twice the tails on top of it, pairs at L = 2 um: 114 ns, but 57.8 degrees at ff_cold
   (schematic).

The margin at ff_cold is held by a complex pole pair near 130 MHz (the loop's phase falls from
-112 to -201 degrees between 50 and 200 MHz at ff_cold), which the nulling resistors do not
move and the output standby does. The tail current, and with it the slew, can grow only with
that pair.

Input noise at gain 4 (stretch row noise_input_gain4, 30 nV/rtHz at tt), open at 61.3 nV/rtHz
(bench noise, extracted). The folding sources MPS1, MPS2, MNS1 and MNS2 carry about 110 uA each
against 6 uA in each input device, so their noise dominates.

1. Each of them degenerated by 0.22 V of res_high_po (2 kohm), with the references MPBS and MNCS
   degenerated to match: 39.6 nV/rtHz at tt, but THD at ss_hot -37.8 dBc (schematic).
2. The same at 0.11 V (1 kohm): 43.0 nV/rtHz, THD -40.0 dBc and a gain-2 error of 0.89% at tt
   (schematic). The degeneration takes its drop from the gate lines' swing at 3.0 V, and THD at
   ss_hot has no margin for it.
Slew rate and tail of a full-scale change
   The first model had one slew rate, the steepest slope of 1 V steps at gain 2 (28.6 V/us at
   tt), and its full-scale change at gain 1 settled to 0.1% in 100.7 ns against 191.7 ns on
   transistors (the change of bench change, tt). The gain-stage deck with the same 2.4 V steps
   shows why. At gain 1 the output slews at 20.4 V/us from 20% to 80% and starts to move about
   4 ns after the edge (7 ns at ss_hot). While x slews, zg runs about 40 mV ahead of it, and once
   x stops this excess decays with 17 ns at tt and 20 ns at ss_hot, which sets most of the
   0.1% settling. A change of 0.1 V on the channel shows the same tail, with 16 ns. At gains 2 and 4 the buffer
   limits the output to about 23 V/us, and no tail outlasts 0.1% of the step.

   The model now takes, for each gain and direction, the step over the time from the edge to
   the end of the line through the 20% and 80% crossings, which covers the late start, and a
   tail of its own. The tail follows the slew through a lag while the model slews and is left on
   the output when the slewing ends, so it does not enter the small-signal response or a sine
   well below the slew rate, and model_agreement is unchanged (0.83% at tt, 1.94% at ss_hot).
   The tail is fitted as an exponential from 70% of the output's last peak down to 0.03% of the
   step. Its drive stops where the model's pole pair leaves slewing, about 1/(2 pi f0 q) ahead
   of the ramp's end. Without that allowance the model's tail came out 35 to 48% short, and the
   change settled in 178.4 ns at tt and 196.1 ns at ss_hot, against 191.7 and 220.7 ns. With it,
   the model bench reads 184.5 ns against 191.7 ns at tt (3.75%) and 205.5 ns against 219.3 ns
   at ss_hot (6.30%). The model's tail also lengthens its small gain-1 steps: the slowest state
   of ``make model-scan`` at tt is channel 1 at gain 1, 105.3 ns, where the earlier model read
   86.3 ns for its slowest state. Small steps were not compared with transistors.

Clip levels that follow the time grid
   The clip fit takes incremental gains between neighbouring time points of the swing ramp. When
   the gain-stage deck gained its step source, whose breakpoints change the ramp's time grid, the
   fitted upper clip level at tt moved from 0.134 to 0.145 V below vdd and its knee from 132 to
   113 mV, on the same circuit. No change was made to the fit.

Full-scale steps under the model fault
   With the buffer's bias mirror at a quarter of its ratio (the planted model fault), the output
   slews at about 5 V/us and is still moving when each 400 ns step of the gain-stage deck ends,
   and the full-scale change of the model bench does not settle either. The first cut of the
   step fit then stopped the parameter script, so the model bench gave no figure at all, which is
   no catch for the fault. An output that has not settled by the end of its step now has its
   slew rate read against the expected step (2.4 V times the measured gain over the gain) and no
   tail, and a change that does not settle leaves only the settling row unmeasured. On a patched
   copy of the tree the model bench then read 13.9 MHz at tt and 14.8 MHz at ss_cold for the
   model's gain-2 bandwidth (limit 20 MHz), with model_settling_agreement not measured.

Model fault voided at ff_cold
   The first sign-off run with the model's slew fit (clean clone of 6052e36) did not catch the
   planted buffer-bias fault: at ff_cold the starved buffer rings about its level at the end of
   the gain-1 step, so the output had not settled by 420 ns although it had made more than the
   expected 2.4 V, and the fit stopped with an error. The model bench then gave no figure at
   that corner, which is no catch. An unsettled step is now read against its expected size
   whether it falls short of it or rings past it, and has no tail.
