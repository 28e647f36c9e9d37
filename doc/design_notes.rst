GAMUX design notes
==================

Each entry is a failure met while designing the channel, with its cause and its fix. Figures are
from schematic simulations unless an entry says otherwise.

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

   When the conveyor changes, you retune only this side: W = L of CG in gamux_rarray.sch and
   ``cap_side`` in layout/gamux_rarray.tcl. Less capacitance on x needs a smaller capacitor. The
   switch bench prints the capacitor as it sits in circuit (cg_ff), its switch's series
   resistance (rg_ohm) and the load it leaves on z at gains 2 and 4 (cz_ff).

Bottom-plate switch too weak
   MG's source is vcm, so that the floating plate swings about vcm at gains 2 and 4 and never
   forward-biases its drain, and its body is vss, which leaves it 1.5 V of gate drive at 3.0 V. A
   4 um switch then had about 3.4 kohm at ss_hot, and its zero in the capacitor branch pulled
   Vz/Vx 0.3 dB low at 20 MHz at ss_hot while tt stayed flat. At 14/0.5 in two fingers about one
   drain it has 0.9 kohm at ss_hot and adds about 7 fF to z when off on the schematic (bench
   switch, tt).

Gain-1 bandwidth at ss_hot
   Once the peaking is gone, gain 1 is only as fast as the conveyor's X follower, 17.8 MHz at
   ss_hot (bench ac, extracted) against the 20 MHz floor, while gain 4 reads 16.1 MHz there. Both
   are set by the conveyor's X loop, which the conveyor's redesign raises. The capacitor is then
   retuned as above.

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

Transients stalled by the well diode
   The floating NMOS's p-well diode at the PDK's default series resistance stopped every transient
   of the cell with "timestep too small". The diode instances set ``rs_int=0``, as in the array.

Copy error at gain 2
   With L = 0.5 um cascodes and main devices near triode, the output resistance of a stack was
   0.2 to 0.4 Mohm, and Iz/Ix came out 2.1% low when Z swings twice as far as X. Cascodes of
   L = 1 um, biased from replicas at the peak current density, bring it to -0.3% (bench copy,
   figure copy_g2_slope_err_pct).

Summing sources in triode
   The summing-stage PMOS sources shared the output cascode line and were left with 0.18 V of Vds.
   They now have a cascode bias line of their own (vcasp).

Standby current 12% low
   The replica diodes of the class-AB control ran at about 1 V of Vds while the output devices sat
   near 0.3 V, and short-channel effects at L = 0.5 um put the standby current 12% low. The replicas
   are now cascoded like the stacks they copy.

Cascode overdrive under 0.1 V at ff_cold
   The X-stage PMOS cascode at 90 um had 0.098 V of overdrive at ff_cold. It is 80 um now, which
   gives 0.105 V there (bench headroom).

Bandwidth against buffer stability
   One compensation network serves both uses of the cell, and the buffer's output pole, about
   1.7 mS of output transconductance into 2 pF, limits it. Buying phase margin at ff_cold costs
   bandwidth at ss_hot, and the first cut chose stability: 130 fF with 5 kohm from x into each
   folding node. The cell runs at about 0.2 mA, well under its 0.9 mA budget, with 3 uA input
   tails, so the input transconductance and the loop's unity-gain frequency are low. This is the
   cause of the bandwidth rows that are still open.

Z-node peaking at gain 1
   The compensation capacitors add to the capacitance on x, and the Z copy conveys the current
   into them, so Vz/Vy peaks by about 1 dB at 20 MHz at gain 1 (bench yz). This sets the gain-4
   to gain-1 bandwidth ratio near 0.48, and it is open.

Output swing at 3.0 V
   With the overdrive of every stack device held at 0.1 V or more, a stack needs about 0.5 V at
   110 to 120 uA, so Z stops near 0.36 and 2.64 V at ss_cold instead of 0.3 and 2.7 V. The 2.4 Vpp
   THD test clips there, and the THD row is open.

Copy mismatch
   Thirty mismatch samples at tt give 2.6 uA sigma of Z standby offset and 1.4% sigma of copy slope
   (scratch runs), two to three times the budget, and area alone would need about twenty times
   larger output devices. The gain-error row under mismatch is open.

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
``make build/layout/gamux_ccii.gds`` draws it alone. The first cut, on the present sizes,
is 92.0 x 89.6 um, clean in the KLayout and Magic decks and matched by LVS. Its extracted
wiring (capacitance only, 929 fF in all) loads the main nets as follows.

====  =============
Net   Wiring (fF)
====  =============
gp    43.5
gn    33.6
x     57.3
z     22.0
====  =============

Ideal wire loads refused by LVS
   The lvs check fails on the ideal capacitors CWGP and CWGN, the schematic's estimates of
   the gate line loads (``signoff extract`` alone passes). They leave the schematic when
   the layout lands. Until then you must delete them from your copy of the schematic
   before you run the lvs check.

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
