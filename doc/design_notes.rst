.. ------------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ------------------------------------------------------------------------------

==========================
walltowall_cp design notes
==========================

Each failure below was met in simulation while the circuit was built. Each entry
gives what was seen, its cause and the fix that is now in the sources. Every figure
here comes from the schematic, in the run that the entry names.

1 Output resistance of the first current sources
================================================

The first cut used 0.6 um NMOS and 0.5 um PMOS cascodes over 1 um NMOS and 0.5 um
PMOS bottom devices, with the bottom devices at a VDS of 0.15 V. A DC sweep of
cp_bias and cp_core over VCP, with an ideal follower standing in for the buffer at
VIDLE, showed I_DN rising by 2.2 uA over the window at typical, about 1.1 MOhm of
output resistance, and a systematic mismatch of 2.1 to 2.5 % at all four corners,
above the 2 % limit.

The bottom devices sat at the edge of saturation, so their own output resistance
was low and the cascodes had little to multiply. The cascode-gate generators were
raised to set a VDS of 0.25 V (rppd of 96 squares at 10 uA), and the bottom devices
were made longer (NMOS 4 x 40/2, PMOS 4 x 60/1). The systematic mismatch fell to
0.2 to 0.5 % on the same sweep, and at the slow corner both currents stayed within
1 % of their mid-window values from VCP = 0.4 V to VDD-0.4 V.

2 Net charge from the cascode source nodes and the switches
===========================================================

With large cascodes (NMOS 240/1, PMOS 360/1) and steering switches sized for a
10 mV drop (NMOS 24/0.6, PMOS 60/0.5), cp_core alone, driven by ideal 1.2 ns UP and
DN pulses, put a net 23 to 36 fC per cycle into a held VCP, against the 15 fC limit
for the whole macro.

Steering below the cascodes does not make the switching charge-neutral. When an
output switch opens, the channel charge of the switch and the charge held on the
cascode source node (its gate-source capacitance times a swing of 0.4 to 0.5 V)
drain into VCP through the cascode, which keeps conducting in its tail. When the
switch closes again, that charge is drawn back from the bottom device, at the
expense of the idle branch, not of VCP. Each pulse therefore adds C times swing plus
about half the switch channel charge to VCP, once for UP and once for DN, and the
PMOS and NMOS terms do not cancel.

Both terms were cut at their source. The switches were made five and three times
smaller (PMOS 20/0.5, NMOS 8/0.6), because at a given on-resistance the channel
charge grows with L squared and L is already at its floor; the larger drop of 50 to
80 mV is copied by the replica stacks and costs only headroom. The cascodes were made
smaller (PMOS 120/0.5, NMOS 60/0.6). The same test then gave 0.5 to 2.8 fC over the
four corners and three VCP points. The cascodes no longer reach the plan's W/L of
2.25 times the bottom devices, and the headroom lost to that is shown by the sources
bench at the slow corner.

3 Gain lost when one side steers alone
======================================

The first chain run at typical, with an early version of the PFD, read 94.0 to
96.5 fC/ns for the +1 ns steps, against
98 to 99.4 fC/ns for -1 ns and about 99.5 fC/ns for 5 ns, so chain_gain_lo_tt was
missed. The pulse widths of the PFD were linear within 3 ps, so the loss was in the
pump.

At zero error both sources leave the idle branch together and the two idle currents
cancel at VIDLE. With REF leading, the UP source leaves first and VIDLE loses 100 uA
for the length of the step, so it dipped by 115 mV before the buffer caught it. The
DN idle cascode carried a part of that dip into its bottom node, and the steering
glitches of one side reached the other through the shared bias rails (DN into VBN,
then through the copy stack into VBP). Both couplings take charge only when the two
sides switch apart, so they show up in the gain and not in the zero-error charge.

A 1 pF cmim reservoir was placed on the buffer output and 2 pF cmim decoupling on
VBN, VBNC (to VSS) and VBP, VBPC (to VDD). In a cp_top run at typical with VCP
held at VDD/2, the +1 ns gain rose to 98.4 fC/ns and the -1 ns gain stayed at 100.2
fC/ns. The pm bench with the larger load gives 63.8 degrees at the fast corner, its
worst.

4 Slow current edges at the fast corner
=======================================

The whole-circuit chain bench at the fast corner read 92 fC/ns for +1 ns steps and 86
fC/ns for +0.1 ns, against about 100 fC/ns for the negative steps, and the +1 ns
gain at typical was 95 fC/ns. The same core driven by ideal 0.7 ns pulses read 98
fC/ns, and by 1.5 ns pulses 100 fC/ns, so the loss came with the short reset pulse
of the fast corner (0.75 ns) and the fast PFD edges.

The UP current took more than 1 ns to reach 100 uA after its switch closed. The
falling switch gate coupled through the switch overlap into the cascode source node
and pulled it 0.2 V down, below its off level, so the node had to be recharged
through the switch before the cascode conducted. A pulse of 0.75 ns never settled,
and the charge of a pulse then depended on its length in a way that did not cancel
between zero error and a small step.

Half-size dummy transistors (drain and source tied) were placed on each cascode
source node and driven by the complement of the switch gate. They cancel the gate
feedthrough and the channel charge on the cascode side, and at the bottom node the
output and idle switches cancel each other. In a cp_top run with the same PFD and
VCP held at VDD/2, the +1, -1, +0.1 and -0.1 ns gains at the fast corner became
99.5, 100.5, 98.7 and 101.1 fC/ns, and at typical 100.3, 100.7, 101.2 and 102.9
fC/ns.

5 No operating point with EN low at the cold corners
====================================================

The first disable bench held EN low from t = 0. At the fast and slow_cold corners
ngspice found no operating point (gmin and source stepping failed, then the
transient operating point), because with every bias rail at its off level the
cascode source nodes, the bottom nodes and VIDLE are held by nothing but junction
leakage, which is tiny at -40 C.

The bench now lets EN fall at 20 ns, before the first clock edge, so the run starts
from the enabled operating point. The floating nodes then drift for a few hundred
ns, and their displacement current into VCP falls as about 1/t (6 nA in the second
cycle, 1.2 nA in the eighth at fast), so the leakage figure is taken over the second
half of 12 cycles. The power-up with EN held low is run by the powerup bench instead,
which ramps the supply from zero under uic and so needs no operating point (see 8).

6 First cycle after a step on the free filter
=============================================

In the chain run at VDD/2 on the free filter, the first cycle after each change of
phase error read low: 496.6 fC against 509.3 fC for the following +5 ns cycles, and
a gain of 31 fC/ns for the first +0.1 ns cycle after a run of -5 ns cycles. The held
runs at the window ends showed no such cycle.

The charge of the free run is the integral of the filter capacitors' own currents.
The VCP node also has the drain junctions, the buffer input and its wire, about 0.3
pF, and 25 ns after a 500 fC pulse the shunt capacitor has not yet passed its
excess to the 20 pF through the 10 kOhm, so part of the pulse still sits on that
node at the end of the window and reaches the filter only in the next cycle. In a
run of equal cycles the two ends cancel, and after a change of step they do not.

The chain script now drops the first cycle after each change of phase error, as it
drops the first cycle of a run, and the +-0.1 ns cycles follow the zero-error cycles
directly, so that no large pulse is still settling when they are measured.

7 Start-up settling read at the EN edge
=======================================

The first startup run at typical read a settling time of 11.0 us, above the 10 us
limit, although both currents were within 1 % of their final values 0.07 us after
the supply ramp. The script ended the first segment at the EN crossing of half
supply, by which time the currents were already collapsing with the 0.5 ns EN edge,
and took the off current up to the EN rising crossing, where gate feedthrough of the
edge reads 4 uA.

The enabled segment now ends where EN starts to fall (99 % of its high level), and
the off current is taken up to 50 ns before EN starts to rise. The same run then
read 0.07 us and 0.25 nA. A test with a current that collapses inside the EN edge
and a feedthrough spike on the rising edge holds both rules.

8 Filter charging current after the supply ramp
===============================================

The powerup bench holds VCP by sources that ramp with the supply, so those sources
also charge the 20 pF of the filter through its 10 kOhm. In the first powerup run,
at typical and 7 us long, the high-end source still drove 61 uA into VCP at the end
of the 1 us ramp. That current fell by the filter time constant (0.20 us at typical,
0.25 us at slow, 0.24 us at slow_cold) and was still 37 nA 1.5 us after the ramp, far
above the 5 nA limit and with no leakage in it.

The leakage and supply figures are now taken over the 20 cycles that start 3.5 us
after the supply is up, which is 14 time constants at slow, and the bench runs 110
reference cycles. What remains in the window is mostly the drift of the nodes that
EN leaves floating, as in the disable bench. At the high end it falls from 1.28 nA
to 1.05 nA across the window at fast and from 1.61 nA to 0.99 nA at slow. At
slow_cold it falls from 0.052 nA to 0.031 nA, and the part that decays with the
filter time constant, about 0.02 nA in the first cycle, is the filter charge that
is left.

9 Operating point lost under .ic
================================

A run of three macros on free filters, precharged by .ic at ss, 3.0 V and -40 C,
found no operating point (gmin and source stepping failed). ngspice went on from a
transient operating point without an error, which drops the .ic values, so every
VCP started near 0 V instead of its set point and the run still printed figures.

The chain and supply decks, which start from .ic, now write VCP, the filter node
(xfilter.nz) and the value that they set next to the data. The post script stops
with an error when either node starts more than 5 mV from that value, and signoff
then voids the run. The supply deck at typical with its .ic line removed started at
0.80 V and was stopped this way.

10 Systematic mismatch of the NMOS stacks
=========================================

The sources bench at ss with bcs passives, 3.6 V and 125 C read a systematic
mismatch of 1.60 % on the schematic, against the 2 % limit and before any route
resistance of the drawn core. I_DN rose by 1.6 uA over the window, and I_UP sat
1.6 uA above the reference. An operating point there showed each NMOS bottom device
at a VDS of 0.24 V against a VDSAT of 0.22 V, with a gm/gds of only 66 in the
60/0.6 cascode, so each NMOS stack had about 1.6 MOhm of output resistance. The NMOS
copy stack works into VBP, near VDD-0.75 V, and so carried the current that the DN
sink gives at the top of the window. I_UP copied that current and was high at every
VCP.

Two changes were made. The drain of the copy stack now reaches VBP through 34
squares of rppd (0.9 V at 100 uA), which sets the copy at about mid-window, and the
four NMOS cascodes are 80/1 instead of 60/0.6, with the cascode-gate replica in
cp_bias scaled to match (8/1). The bottom-device VDS was left at 0.25 V, because the
DN cascode at VCP = 0.5 V has only its VDSAT to spare at the slow corner.

Each step was run with `signoff sim` of the sources bench and `--samples 0`, on the
schematic, at the four sign-off corners and the crossings ss_rc_fast, ff_rc_slow and
ff_hot of crossings/walltowall_cp.toml. The worst figure over those seven corners is
listed below with the chain bench's least gain at fast, which the larger cascode
source capacitance lowers.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Variant
     - mismatch_sys (%)
     - chain gain_lo at fast (fC/ns)
   * - first built circuit
     - 1.60
     - 98.3
   * - copy-stack resistor alone
     - 1.17
     - 98.0
   * - resistor, NMOS bottom units 4 x 120/4
     - 1.02
     - not run
   * - resistor, NMOS cascodes 60/1
     - 1.18
     - not run
   * - resistor, NMOS cascodes 80/1 (built)
     - 0.85
     - 97.2
   * - resistor, NMOS cascodes 100/1
     - 0.76
     - 96.8

The 100/1 cascode was not taken, because it gave up another 0.4 fC/ns of chain gain
at fast for 0.09 percentage points. On the extracted core the sign-off run gave
0.72 % at fast, 125 C and 3.6 V, inside the 1 % aimed at. The drawn source routes of
matched groups differ by at most 0.14 Ohm (NMOS) and 0.08 Ohm (PMOS) by the layout
script's own sums, which the routes bench turns into at most 0.02 % of current.

11 First cycles of the chain run on the extracted core
======================================================

The chain bench at fast on the extracted cp_core read a least gain of 66.7 fC/ns
(the -0.1 ns step) and a greatest of 125.9 fC/ns (+0.1 ns), and the +1 and -1 ns
steps at VCP = 0.5 V read 104.7 and 92.7 fC/ns. The schematic gave 97.2 to 101.0
fC/ns at the same corner, and the extracted core at tt and slow stayed within 98.3
to 103.1 fC/ns.

The charge of each cycle showed the cause. At VCP = 0.5 V the second zero-error
cycle of the run read -23.2 fC against -4.6 and -4.7 fC in the third and fourth,
so the zero-error charge, averaged over cycles two to four, was 6 fC off, and every
gain moved by 6 fC over its step. The switched nodes of the core still had not left
the operating point for their periodic state. At tt the second cycle read -3.0 fC,
as the later ones did.

The slow start comes from the extraction. It gives each antiphase dummy switch,
whose drain and source are the cascode source node, a source area of the whole
node's diffusion (as=57p, ps=211u on XPDO, against 3.4p and 20.7u drawn). Magic's
extraction knows a device's terminals by net, so it writes one terminal that holds
the dummy's own diffusion and one empty one, and ext2spice then gives the empty one
all the diffusion of the net, which the other devices on it already carry. Each
cascode source node gains about 60 fF that is not drawn. The same netlist with each
tied device given its drain area on the source side too read 97.1 to 101.5 fC/ns at
fast (first drawn core, before note 10), with the second cycle settled. Magic
writes the same two terminals for any drawing of such a device, so the layout
cannot avoid it, and the dummies stay,
because without them the gain at fast fell to 92 fC/ns (note 4).

The chain bench now starts each run with six zero-error cycles instead of four, and
the script drops the first two cycles of a run as well as the first cycle after each
change of phase error. The bench runs 70 reference cycles. Every row is judged on
the extraction as signoff makes it, which errs on the slow side, and the doubled
area stands in signoff/pending as a 'tool:' item.

12 No operating point in the pm sweep at slow_cold
==================================================

The first pm sweep over the window at slow_cold lost 2 of its 84 points (VCP = 2.2
V with UP steered to VCP). Newton, gmin and source stepping failed, and ngspice went
on from a transient operating point, which the 1 MH loop-break inductor leaves at
INN near 0 V. The pm tables now carry the INN - VIDLE offset at the operating point,
and the post script refuses a run whose offset is over 1 mV, which caught both
points. A 1 TOhm shunt from every node to ground (option rshunt) lets every point
converge. The two points then read 76.2 degrees, and no other margin moved by 0.01
degrees. The shunt is now set for every bench (note 14).

13 Gain near lock at the fast corner
====================================

With the start of the chain run settled (note 11), the bench at fast on the
extracted core read 95.1 fC/ns for the +0.1 ns step, 0.1 fC/ns above the limit,
while the +1 ns steps read 97.3 to 98.6 fC/ns. The reset pulse of the PFD was
0.76 ns long at fast, and the UP current had not yet reached 100 uA at its end, so
the extra 0.1 ns of a leading REF carried less than 10 fC.

The NMOS of the reset driver (Xrst_drv_n) was made weaker, 1/1 instead of 1.5/0.6,
which lengthens the reset pulse. A pfd run with REF = FB and 135 fF on each output
gave the widths below (one ngspice deck of the pfd alone, the same for each driver).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Reset driver NMOS
     - tt (ns)
     - slow (ns)
     - fast (ns)
   * - 1.5/0.6 (first built)
     - 1.08
     - 1.68
     - 0.76
   * - 1/1 (built)
     - 1.38
     - 2.19
     - 0.95
   * - 1/1.5 (tried)
     - 1.62
     - 2.59
     - 1.09

A chain run of the VDD/2 macro alone at fast on the same extraction read 95.7
fC/ns for the +0.1 ns step with the first driver, 97.5 fC/ns with 1/1 and 98.4
fC/ns with 1/1.5. The 1/1 driver was taken, because the longer pulse also lengthens
the time both sources are on. The reset pulse at slow is then 2.19 ns, above the
2 ns that the plan budgeted for the net charge, where it multiplies the current
mismatch. With the systematic mismatch of note 10 that term is at most 1.6 fC, and
qnet stays the row that holds it. The whole chain bench at fast on the extracted
core then read a least gain of 96.5 fC/ns, and 97.5 fC/ns once the node shunt of
note 14 was added (`signoff run signoff/walltowall_cp.toml`, 2026-12-22).

14 No operating point for the chain and supply runs at slow_cold
================================================================

After the changes of notes 10 and 13, the chain bench at slow_cold stopped with no
result. Gmin stepping, source stepping and then the transient operating point all
failed (timestep too small), and the supply deck run at the same corner started
with VCP at 3.0 V instead of the 1.5 V set by .ic, which its start check caught.
Three macros with their switch nodes held only by leakage at -40 C leave the
solver nearly singular matrices.

The [spice] options of both configurations now add a 1 TOhm shunt from every node to
ground (rshunt=1e12). With it the operating point of the chain deck at slow_cold
converged in dynamic gmin stepping, where it failed with either reset driver
before. The shunt draws 3.6 pA at most from a node at 3.6 V, which is 0.2 aC per
reference cycle and under a thousandth of the 5 nA limit of the leakage rows.

15 Latch-up spacing in the first layout
=======================================

The first drawing of cp_core had a ptap ring around the NMOS and an ntap ring around
the PMOS and nothing inside them. The kit's DRC deck reported devices more than
20 um from a tap of their well or substrate (rules LU.a and LU.b), in the middle
of the two arrays of bottom units and of the switch and cascode block. Each ring
now has one tap strip across its inside, between the array of bottom units and the
switches, drawn with the ring and joined to it in Activ and Metal1. The layout then
passed DRC with no violation.

16 Model charge missed the PFD's true and complement timing
===========================================================

The first model bench drove cp_core in its injection run with exact complements
(UPB the inverse of UP, DNB of DN) of the PFD's mean pulse width, and took the UP and
DN widths at the mid-level of UP and DN. At typical its net charge over the window
was -0.1 to -1.3 fC, while the macro on transistors gave -3.1 to -4.3 fC, a nearly
constant 3.1 fC apart, at the edge of the 3 fC limit.

The pfd run showed why. At typical UPB's low pulse lies 23 ps inside UP's high pulse
at its start and 18 ps inside at its end, and DNB's low pulse lies as far inside DN's
high pulse. The UP source reaches VCP through the switch that UPB drives and the DN
sink through the one that DN drives, so the UP current flows for 1.332 ns and the DN
current for 1.374 ns. The model had seen two equal widths.

The model now takes the UP width from UPB's low pulse and the DN width from DN's high
pulse (-41.7 ps apart at typical, -30.2 ps at fast), and the injection run gives UPB
and DN one width while UP and DNB keep the offsets and edges that the pfd run shows.
The worst difference from the transistors became 0.24 fC at typical and 0.29 fC at
fast (model bench, run by `signoff sim` at those corners). The fit of the filter was
also limited to 1 GHz, because above it the admittance of the kit's rppd and cmim
models has a real part that the three-element filter does not hold (0.7 % at 10 GHz).

17 Run time of CI
=================

With the model bench and the logic added, a full `make test` on the working tree
took 35 min 11 s on 8 cores, above the 30 minutes that CI aims at. The spec rows took
26 min 18 s, because the own rows, powerup (about 9.5 min a corner) among them, run
after every locked row, and the faults took 8 min 15 s, because signoff ran each of
the three faults of signoff/walltowall_cp.toml on two cores and the PFD fault reruns
qnet at four corners.

Four changes were made. The powerup rows now come before the disable rows, so the
longest runs start first. The cp_bias fault moved to signoff/cp_core.toml, whose
sources bench holds the core with its bias and catches it in core_mismatch_sys, so
the PFD fault runs on four cores. Both configurations run at once. The time step of
the powerup run is capped at 0.5 ns and that of the qnet and injection runs at
0.2 ns, where 0.1 ns capped all three. With EN low the macro only sees the clock
inputs move, and elsewhere the edges are resolved by the integrator's own step
control.

The caps moved the figures little. At fast the powerup run read 1.3154 nA of
leakage and 9.3702 uA of supply current with 0.1 ns and 1.3155 nA and 9.3709 uA with
0.5 ns. qnet read 4.304 fC at typical and 5.401 fC at fast with 0.1 ns and 4.202 and
5.300 fC with 0.2 ns, and the model's worst difference from the transistors went
from 0.29 to 0.40 fC (signoff sim at each step, same corners). The chain bench keeps
its 0.1 ns cap, because its gain rows have the least margin.

18 Reset delay of the logic view in synthesis
=============================================

The logic view of the PFD models the reset path of the transistor PFD with a 1.4 ns
delay on the clear signal, so that a simulation of the detector PLL sees pulses of
the right width. The slang front end of Yosys stopped on that delay as
unsynthesisable. The delay now sits in a branch that synthesis does not read, and
the flow synthesises the plain assignment, so its netlist and slack are those of the
gates alone.

19 Generator resistors drawn in segments
========================================

The 96-square rppd of each cascode-gate generator in cp_bias is drawn as five
straight segments of 19.2 um joined in Metal1, beside its MOS. Segments shortened to
make up for the extra contact heads (94.925 um in all) failed LVS, which compares the
merged length within 1 %. The segments keep the schematic's length, and each joint
adds two contact heads, so the extracted chain reads about 280 Ohm (1.1 %) more than
the schematic's one resistor: 25.01 against 24.73 kOhm at typical, 27.48 against
27.20 kOhm at wcs. That raises the VDS of the bottom devices by about 3 mV, and
bias_mismatch_sys on the drawn bias reads 0.696 % at its worst (fast, 125 C, 3.6 V)
against 0.72 % with the schematic bias.

The first layout of cp_bias also broke V2.c1 in 16 places on the mirrored PMOS row,
where the test for the far edge of a track picked the near one, so the Metal2 stopped
at the via. The test now compares the track centre with the row edge. The MIM
decoupling capacitors follow the PCell, which draws the top plate on TopMetal1 and
the bottom plate on Metal5.

20 Buffer phase margin lost to the first floorplan
==================================================

The first drawn cp_buffer read a phase margin of 51.7 deg at fast against the 55 deg
of buffer_pm_drawn. Long Metal3 tracks and Metal2 risers at close spacing coupled the
high-impedance nodes of the folded stage (FTA to FTB 19 fF, FBB to PTAIL 24 fF, GATE
to MIRR 12 fF). With the wiring capacitance removed from the extracted netlist the
margin was 68.5 deg, and removing one net's wiring at a time showed MIRR, FTA, FTB
and FBB costing the most. No device was resized. The NMOS and PMOS summing rows were
placed next to each other with the input quads above and below, each riser moved to
the side of its devices, the track spacing went from 0.4 to 0.6 um and the riser
pitch from 1.2 to 1.6 um, and bias nets were placed between signal nets. The margin
came back to 59.2 deg at fast (63.8 at typical).

Two faults of that layout were found by LVS and not by DRC. Quad rows that faced
each other across one routing channel put their drain strips in the same columns and
shorted FTA to FTB and FBA to FBB, so both quad rows now face the same way. The cut
array of Canvas.cuts skips a cut that crowds an earlier one, which left a source strip
of XMN_PC open; the cascodes now sit where no strip below them shares their column.

21 Filter left uncharged under uic
==================================

The power-up run at the low window end was meant to hold VCP at 0.5 V from the start
with the filter charged to the same voltage by .ic, so that no charging current would
be left after the supply ramp. It still read 3.49 nA at typical, decaying with the
filter's 0.2 us time constant. With uic, .ic sets nz but not the inner node of each
cap_cmim, which sits behind the model's 55 mOhm series resistor and starts at 0 V,
so nz was emptied at once. The deck now sets the inner nodes too, and the bench
checks that nz still holds its start 10 ns into the run. The charge that the supply
ramp itself moves through the junctions at VCP (about 300 nA during the ramp) leaves
the filter with the same time constant, so the low end is read from 2 us after the
ramp (0.75 nA at typical).

22 Net charge at zero phase error
=================================

With cp_bias and cp_buffer extracted, the model bench traced the terms of the net
charge Q0 = I_UP w_UP - I_DN w_DN + Q_inj at each corner (signoff sim of the model
bench, all four corners at once). The UP pulse was the shorter at every corner, and
the injection term changed sign between slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - w_UP - w_DN (ps)
     - Injection at 0.5 V (fC)
     - t_rst (ns)
     - qnet over the window (fC)
   * - tt
     - -41.6
     - +1.13
     - 1.35
     - -2.98 to -4.19
   * - slow
     - -73.0
     - +5.56
     - 2.14
     - -1.29 to -3.93
   * - slow_cold
     - -25.8
     - +0.55
     - 1.31
     - -2.15 to -2.78
   * - fast
     - -30.2
     - -1.58
     - 0.93
     - -4.71 to -5.28

The width term is the largest at every corner, so the UPB fall was made earlier:
the NMOS that pulls UPB low in the pfd's output stage went from 8/0.6 to a wider
two-finger device. Three attempts were run, each as qnet at the four corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst qnet tt / slow / slow_cold / fast (fC)
   * - 1
     - UPB pull-down 12/0.6, ng=2
     - 1.99 / 4.84 / 2.49 / 0.91
   * - 2
     - UPB pull-down 10.4/0.6, ng=2
     - 1.03 / 2.56 / 0.89 / 2.46
   * - 3
     - as 2, and the reset driver NMOS 1.2/1 instead of 1/1 (t_rst about 8 % shorter)
     - 0.99 / 2.54 / 0.92 / 2.38

Attempt 2 is kept. Attempt 3 gained 0.02 fC at slow but took chain_gain_lo at fast
from 97.5 to 96.9 fC/ns. The target of 2 fC is missed by 0.56 fC at slow (VCP 0.5 V)
and by 0.46 fC at fast (VCP 2.8 V). The reason is in attempt 1: a knob that acts
through gate delays moves the charge by 1.25 times its typical amount at slow and 0.88
times at fast, while the remaining charge needs more correction at fast than at slow.
The two corners now sit on either side of zero, so this knob alone cannot bring the
worst below about 2.5 fC. The slow corner also spreads 2.65 fC over the window, from
the rise of I_DN over VCP times its 2.1 ns reset pulse, so no shift of the whole window
holds \|Q0\| within 1 fC there, and the model's static phase offset target of 10 ps
(\|Q0\| at most 1 fC at 100 fC/ns) is out of reach at slow with this detector. A shorter
reset pulse at slow, with a delay that spreads less over corners than the present weak
driver, is the next step.

23 VCP excursion when EN rises under running clocks
===================================================

The re-enable bench (REF = FB at 20 MHz, VCP on the free filter from VDD/2, EN low
for 0.5 us) read a peak excursion of 31.2 mV at typical and 26.9 mV at slow_cold,
with the bias and buffer as schematics, against a target of 10 mV. The lasting step 20
cycles later was 0.5 mV, inside its 2 mV. Currents into VCP were read by pin in a copy
of the deck at slow_cold: when EN rises, the buffer comes back while VIDLE has sagged
to 1.17 V, overshoots to 2.1 V and returns within 30 ns, and its input stage puts about
20 fC into VCP within 20 ns, where the 2 pF shunt takes it before the 10 kOhm passes it
on. The core's cascode source nodes add about 10 fC as VBNC and VBPC return.

Four changes were tried at slow_cold, each in a copy of the deck.

.. list-table::
   :header-rows: 1

   * - Change
     - Peak (mV)
     - Step (mV)
   * - none
     - 26.9
     - 0.51
   * - detector held in reset until 300 ns after EN rises
     - 26.7
     - 0.70
   * - 2 pF from IBUF to VDD in cp_buffer, a slow start of the buffer bias
     - 33.0
     - 0.48
   * - VBNC and VBPC left on their decoupling while disabled (XOFC, XOFQ removed)
     - 36.7
     - 4.78
   * - VIDLE tied to VCP by a transmission gate while EN is low
     - 110
     - 23.9

None of these was kept. Holding the detector in reset, the first guess, did not act
on the cause, because no pulse reached the switches in the cycles where VCP moved.

A later copy of the deck (bias and buffer as schematics, core extracted) read 22.8
to 31.8 mV over the four corners, and its currents by pin showed the mechanism at
typical. The buffer's class-A output source comes on before its sink, VIDLE runs
from 1.35 V to 2.27 V, and the moving tails push 70 fC through the input gates onto
VCP within 10 ns. What is left comes from the bias start-up. Until VBNC forms, the
replica cascode is off and IREF alone charges VBN, which runs to 1.27 V at slow. The
sinks on VBN then overdrive VBNC above and VBPC below their settled values, and the
cascode source nodes on the VCP side follow them and carry the difference onto VCP.
At slow the first steering pulse, 100 ns after EN rises, also finds VBP 0.5 V below
its settled value.

The fix has three parts.

- The buffer's reference input is behind 50 kOhm, outside the follower's loop,
  and a 1 pF capacitor holds it (XR_IN, XC_IN) until RDY rises, so the kick
  reaches VCP over 60 ns. Once RDY is up, XS_IN lets the capacitor's bottom plate
  float.
- A diode of one eighth of the replica (XSD) takes IREF from VBN until RDY rises,
  so that VBN stays near its settled value while VBNC forms.
- A timer in cp_bias (XTP charging XTC, squared by two inverters) holds the
  detector in reset through RDY for 0.3 to 0.9 us after EN rises, and lets it go
  1 to 2 ns after EN falls.

The peak, in copies of the deck with the core extracted, went as follows.

.. list-table::
   :header-rows: 1

   * - Copy of the deck (peak in mV)
     - tt
     - slow
     - slow_cold
     - fast
   * - before the fix, bias and buffer as schematics
     - 28.7
     - 22.8
     - 25.1
     - 31.8
   * - input filter of 200 kOhm and 1 pF, as schematic
     - 6.9
     - 20.1
     - 7.0
     - 6.5
   * - and a timer on VBP, bias as schematic
     - 6.8
     - 6.7
     - 5.9
     - 7.3
   * - the same with the bias and buffer drawn
     - 7.2
     - 11.0
     - not run
     - not run
   * - filter of 100 kOhm and 0.5 pF and timer on VBP, bias drawn
     - 8.5
     - 12.3
     - 7.4
     - 9.1
   * - and the clamp, fixed timer, bias and buffer as schematics
     - 5.0
     - 6.6
     - 4.3
     - 5.1
   * - switched filter of 50 kOhm and 1 pF, as schematics
     - 5.0
     - 6.3
     - 4.5
     - 5.1

Three first choices were changed on the way. The 200 kOhm and 1 pF filter (a time
constant of 0.24 us with the input gates) still carried the kick of EN falling into
the disable window, and disable_leakage read 17.0 nA at slow_cold against 5 nA; with
100 kOhm and 0.5 pF it read 3.3 nA. That capacitor, left on VSS, took charge from
every step on the free filter: chain_gain_lo read 85.4 fC/ns at slow_cold, because
a 5 ns step moves VCP by 0.25 V on the 2 pF and the chain bench counts only the
filter's charge. With the capacitor switched off once RDY is up and 50 kOhm in
front of the gates, a copy of the free-filter deck read 96.7 fC/ns, against 97.0
fC/ns with no filter. The drawn buffer reads 95.4 fC/ns there: its INF tracks and
the switched plate add about 25 fF to fixed nodes, which the filter's charge
does not see either. That is the row's least margin (limit 95 fC/ns). With every
block drawn, run F of the datasheet read a peak of 5.30 to 6.72 mV over the four
corners (worst at slow) and a lasting step of at most 0.82 mV (fast). The first timer ran from a copy of the UP
source current on VBP, so that its delay followed the bias, but with the clamp it
closed a loop through VBN, and the pm bench lost its operating point at slow_cold.
XTP now runs from enb at full gate drive.

A long power-down lets leakage take VIDLE away from VCP, so one copy with the
timer on VBP pulled VIDLE to -0.4 V with 10 uA while EN was low: the peak was 4.3 mV
at typical and 4.7 mV at slow_cold, because VIDLE then rises to VCP without
overshoot.

24 Start-up settling read at the falling EN edge
================================================

With cp_bias and cp_buffer extracted, the startup row read 11.0 us at fast against
its 10 us limit, although both currents sat within 0.1 % of their final value from
1.5 us on. The enabled segment ended where EN had fallen by 1 %, and the extracted
bias, with less wiring capacitance than the schematic's estimates, let the source
current fall 3.6 % in the first 10 ps of the EN edge, before EN crossed that level.
The drop of the disable edge was read as a current that had not settled. The segment
now ends 50 ns before EN starts to fall, the guard already used for the off current,
and the run's own data read 0.101 us at fast. A test holds a current that falls just
before the EN edge.

25 CI cost with the bias and buffer drawn
=========================================

One CI pass of the macro with only the core drawn spent about 135 CPU-minutes in
ngspice, and the model bench and the flow brought it to about 155, above the 150
CPU-minutes that a 2-core machine allows within CI's time. The chain run (13
CPU-minutes a corner) and the powerup run (8.4) each broke the 8 CPU-minute limit for
one ngspice run. Drawing cp_bias and cp_buffer adds parasitics to every bench of the
macro, and the re-enable bench and two configurations were new.

The coverage stayed as it was and the simulated time was cut.

* chain runs as three single-macro decks, held at 0.5 V and VDD-0.5 V and on the free
  filter, started at once by one command bench (walltowall/split_bench.py). Six
  zero-error cycles stay, and each step of +1, -1, +5 and -5 ns lasts two cycles at a
  held point and three on the free filter, where the VCP node still moves in the
  second cycle. 70 macro-cycles went down to 50.
* powerup runs as two single-macro decks. At the low end VCP and the filter start at
  0.5 V (design note 21), so that run is read from 3 us and stops at 3.5 us. The high
  end ramps VCP with the supply and is read from 4.5 us. Each window is 8 cycles,
  where it was 20. 110 cycles of two macros went down to 70 and 100 cycles of one.
* qnet reads four settled cycles after the first two, where it read six. The mean
  moved by at most 0.03 fC (attempt 2 of design note 22, all four corners).

The costs per corner, from the CPU time of each ngspice run that .ci/run logs, are
listed below. The figures before the change are those of the CI pass of the macro
with the core drawn; those after come from the first clean-clone run of the present
circuit, alone on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CPU-minutes a corner)
     - After (CPU-minutes a corner)
   * - chain
     - 13
     - 7.4 (0.5 V 2.2, VDD-0.5 V 2.2, free filter 3.0)
   * - powerup
     - 8.4
     - 6.6 (low end 2.7, high end 3.9)
   * - model (its qnet run 2.5)
     - about 5
     - 4.6
   * - qnet
     - 3.1
     - 3.0
   * - reenable (new)
     - none
     - 2.1
   * - disable
     - 1.9
     - 2.0
   * - sources, at every supply and temperature point of four configurations
     - not recorded
     - 7.0 in all, 86 runs
   * - startup, pm, supply, noise
     - not recorded
     - 1.9
   * - pfd_pass_gate_rail fault (qnet at four corners)
     - 10.6 in all
     - 9.6 in all

That pass took 131 CPU-minutes in all, 128 of them in 179 ngspice runs, the longest
3.97 CPU-minutes (powerup at the high end), and 18.8 minutes of wall time on 8 cores.
The three block configurations add 2.3 CPU-minutes, most of it the bias fault's
sources runs. Run A of the datasheet, with a second clean-clone run on the same 8
cores, counted 148.0 CPU-minutes and 5.35 for its longest ngspice run, since two
passes at once slow each core. Both are under the 150 CPU-minutes and 8 CPU-minutes
of the budget, the first with 19 CPU-minutes to spare and the second with 2.

The ready timer, the VBN clamp and the buffer's switched input filter (design note
23) made every bench of the macro slower, and run E of the datasheet, alone on 8
cores, counted 157.2 CPU-minutes, 152.9 of them in ngspice, the longest run 4.64
CPU-minutes. The costs per corner against the run above are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CPU-minutes a corner)
     - Run E (CPU-minutes a corner)
   * - chain
     - 7.4
     - 7.7
   * - powerup
     - 6.6
     - 7.6
   * - model
     - 4.6
     - 5.6
   * - qnet
     - 3.0
     - 3.4
   * - disable
     - 2.0
     - 2.8
   * - reenable
     - 2.1
     - 2.6
   * - pfd_pass_gate_rail fault (qnet at four corners)
     - 9.6 in all
     - 11.8 in all

Three decks then got a print step of 0.5 ns where it was 0.1 or 0.2 ns, since in
ngspice it also caps the time step between the clock edges. At one corner each the
figures stayed within 0.01 % (disable at slow_cold, 1.8178 and 1.8179 nA), 0.05 %
(reenable at slow, peak 6.7249 and 6.7247 mV, step 0.039 and 0.040 mV) and exactly (supply at tt, 0.88664 mA), and
the runs took about 30 % less. The same change was tried and not kept on qnet
(0.5 ns: 2.56 to 2.72 fC at slow) and chain (0.2 ns: chain_gain_lo 95.45 to 95.23
fC/ns at slow_cold), whose figures depend on the step between edges.

Run F, the clean-clone run after that change, counted 158.2 CPU-minutes. Its
disable and reenable runs took 6.2 and 6.6 CPU-minutes in all, 8.7 less than in
run E, but the other benches took 1 to 19 % more CPU time than in run E on the
same 8 cores, which is the spread of CPU time between two passes. The pass stays
about 8 CPU-minutes above the 150 that CI aims at and well under 200.

26 Trim search time
===================

The first trim bench (benches/trim.sp with walltowall/trim_bench.py) ran one deck a
code, two operating points in each (UP to VCP, then DN), and held the code over the
window in a fifth run with four DC sweeps. On 2 samples at tt it took 90 CPU-seconds
a sample, so 30 samples would have cost 45 CPU-minutes of a CI pass. A held run read
by line as ngspice wrote it (stdbuf -oL) showed where the time went. Every analysis
of this circuit starts from nothing and needs dynamic gmin stepping, about 1.1 s an
operating point, while a point of a sweep that follows costs about 13 ms. A step of
the steering or of the code inside a sweep costs another gmin stepping (2.5 s), and
a sweep of all 63 codes in one analysis took 80 s with 34 of them.

The bench now counts starts. The untrimmed run reads I_UP - I_DN with both sources
on VCP, then each source alone for ICP, the search reads the nearest code and its
two neighbours as three operating points, and the held run reads I_UP - I_DN over
the window at 3.0 and 3.6 V, each at -40 and 125 C, then at VDD/2 in one sweep of
the supply (3.0, 3.3 and 3.6 V) and one of the temperature (-40 and 125 C), the
3.3 V point repeating the trim point. Every share is of ICP at the trim point with
the code at zero. A code of 16 moves ICP by 1 % and the held points moved it by
0.2 % at most in one sample at tt, so no share moves by more than 0.01 of a
percentage point. `.option noopiter itl2=15` skips the plain Newton that fails
before each gmin stepping. 30 samples then took about 10 CPU-minutes on the
extracted blocks.

The held points first used were the four points of the window check, where supply
and temperature move together. They read -0.52 % to 0.56 % (mean +- 3 sigma) at tt
and up to 0.63 % in a first run of the same search at the fast process, over the
0.6 % target. The target is set at -40 and 125 C with the code of 27 C held, and the
bench now reads the held row there, at 3.3 V, and at 3.0 and 3.6 V at 27 C, as the
specification of the trim lists them. The four joint points stay in the bench's
output (extremes_pct) and in the datasheet beside the row.

Two shortcuts were tried and dropped. Reading DN in the idle branch (held at VCP)
and UP on VCP from one operating point gave the same ICP, but its held figure, then
at the joint points, read 0.604 % where both sources on VCP read 0.558 %, because
the idle branch puts DN's current through the idle switch and cascode, whose random
mismatch differs from the VCP side's. The search figures must come from the branch
that the PLL uses. ICP at each held point from a sweep over temperature added two
gmin-stepped starts for a change of less than 0.003 of a percentage point in any
share, and went.

Three control-language slips failed whole runs on the way: `wrdata window_$point.dat`
reads a variable named `point.dat` (written `{$point}` now); a `.param last` is not
substituted by numparam (the parameters are first_code and last_code); and a
`foreach temp` loop sets the option variable temp to a string, which `option temp=`
then refuses. A loop to last_code - first_code also ran one code short when the
parameters came back as 1.9999999 of a step, and counts to half a code past it now.

27 cp_trim drawn
================

The first draft of layout/cp_trim.py sent the code inverters' NMOS sources to the DN
row's VSS rail instead of the rail of their own band. It was found in reading the
script before any run, and the script now holds an explicit table of the rail of
each band. The drawn block then passed DRC and LVS at the first run (86 devices and
12 ports, the 4 dummies dropped). Its extraction gives each end dummy the whole tap
diffusion as its source area (about 228 um2), as it does for the core's tied dummy
switches (signoff/pending, extracted_tied_diffusion); a dummy has every terminal on
one supply, so it carries no current.

28 Reference range
==================

The reference-range record (doc/reference_range.rst, `make reference-range`) ran the
sources bench at 50, 80, 100, 120 and 150 uA. At 50 uA mismatch_sys reads 2.70 % at
fast, 125 C and 3.6 V, above the 2 % limit. The node voltages of that run, read at
50, 100 and 150 uA, show why. The cascode-gate generator's drop follows IREF, so the
bottom devices sit at a VDS of 0.140, 0.240 and 0.338 V, while their saturation
voltage only falls from 0.234 to 0.211 and 0.183 V. At 50 uA the NMOS and PMOS bottom
devices are in triode (0.140 V against 0.183 V and 0.171 V), and gds/Id rises from
0.34 /V at 100 uA to 1.5 /V. The copy stack's cascode drain then sits 12 mV of bottom
VDS above the replica's and the UP source 4 mV above its replica, which gives 1.1 %
of UP - DN at VDD/2, and the DN sink loses another 0.58 uA towards VCP = 0.5 V. At
150 uA the DN cascode starts to leave saturation at 0.5 V (VDS 0.136 V), which costs
0.78 %, still inside the limit. The limits are stated for 80 to 150 uA; nothing was
run between 50 and 80 uA or above 150 uA.

29 CI cost and the macro rows with the trim in the macro
========================================================

Run G of the datasheet, the first clean-clone pass with cp_trim in the macro,
counted 179.6 CPU-minutes, 174.6 of them in 289 ngspice runs, against 158.2 in run
F, and run H, after the held points of design note 26 changed, 180.0. Run I, a later
pass of the same circuit with identical GDS and every figure the same, counted 151.3
CPU-minutes in 21.8 minutes of wall time, its longest ngspice run 4.29 CPU-minutes.
The costs per group of runs are listed below.

.. list-table::
   :header-rows: 1

   * - Runs
     - Run F
     - Run H
     - Run I
   * - powerup, both decks, four corners
     - 31.3
     - 36.7
     - 28.1
   * - chain, three decks, four corners
     - 32.1
     - 29.4
     - 28.5
   * - model bench's whole-macro deck, four corners
     - 11.9
     - 15.2
     - 11.7
   * - trim bench, 30 samples at tt
     - none
     - 10.2
     - 8.9
   * - trim_steps, four corners
     - none
     - 0.9
     - 0.9
   * - signoff's own decks (qnet, disable, reenable, supply, sources, pm, startup,
       noise and the faults' reruns)
     - 68.4
     - 71.8
     - 59.0

The same decks took up to a fifth more or less CPU time from one pass to the next on
this machine, so the cost of cp_trim's 90 extracted devices in the macro's
transients (62 of them unit legs that carry no current at code zero) lies within
that spread, and the trim bench is the cost that the trimmed mode adds. The units
stay separate instances: as fingers of one device per leg the kit draws one width
deviation for the whole leg, which would understate the legs' own mismatch that the
search must absorb.

Two savings were kept. The macro's configuration now selects KLU, which took 8 % off
qnet at slow and 11 % at tt in pairs of runs made side by side, with the same figures
to five digits (qnet 2.6054 fC at slow either way); the noise deck keeps Sparse
because KLU breaks .noise. The trim bench was cut from about 45 to 10 CPU-minutes
(design note 26). The passes of the present circuit counted 151.3 to 185.7
CPU-minutes, above the 150 that CI aims at; on a 2-core machine the worst of them is
about 93 minutes of the 120 allowed, if the pass keeps both cores busy. The overrun
stands in signoff/pending.

The rows that the trim at code zero could move were compared between runs F and G,
per corner. qnet moved from 1.05, 2.56, 0.92 and 2.48 fC to 0.95, 2.61, 0.95 and
2.37 fC (tt, slow, slow_cold, fast); at slow a run without the Xtrim line read
2.58 fC, so the 8 fF of sum-node wiring gave about +0.02 fC and the trim's devices
+0.03 fC. chain_gain_lo moved by
-0.19 to +0.06 fC/ns and chain_gain_hi by -0.03 to +0.09 fC/ns. disable_leakage
stayed within 0.002 nA at tt, slow_cold and fast and fell from 1.74 to 1.37 nA at
slow, which the solver alone explains: the same deck at slow read 1.735 nA with
Sparse and 1.368 nA with KLU, against 1.743 nA in run F, so the trim moved it by
0.01 nA. With EN low and the code at +31 or -31 that deck read 1.73 and 1.37 nA,
within the same spread. reenable_peak rose from 6.72 to 7.03 mV at slow, within its
10 mV limit.

30 Reset pulse that spread over the corners
===========================================

The weak reset driver of design note 13 (Xrst_drv_n 1/1) set a reset pulse of 0.93
ns at fast and 2.15 ns at slow, a spread of 2.3 times, and the slow pulse multiplied
the rise of I_DN over the window into 2.65 fC of the net charge's spread there
(design note 22). Every width below is the mean low time of UPB and high time of DN
at their mid-supply crossings with REF = FB, the pfd loaded by the core's switch
gates (a copy of the model's pfd deck with measures, `signoff sim` at each corner on
2026-12-23).

A normal driver (2/0.6) gave 0.70 ns at fast and 1.56 ns at slow, the loop's own
delay, which spreads as much as the weak driver. The reset now runs through an rppd
into a small MIM ahead of the driver (Xrst_r, Xrst_c), because an RC spreads only
about 1.5 times from fast to slow (both passives at bcs and wcs, the driver's
threshold a fixed share of the supply). The NAND that charges the RC has 3 um pull-ups
so that its own resistance stays small against the rppd.

.. list-table::
   :header-rows: 1

   * - Reset delay, schematic pfd
     - tt (ns)
     - slow (ns)
     - slow_cold (ns)
     - fast (ns)
   * - weak driver 1/1, as before
     - 1.36
     - 2.15
     - 1.33
     - 0.93
   * - driver 2/0.6, no RC
     - 1.01
     - 1.56
     - 1.03
     - 0.70
   * - rppd 0.5/27, MIM 2 x 2 um, driver 5/0.5 and 4/0.6
     - 1.28
     - 1.86
     - 1.34
     - 0.95

The schematic pfd with the RC reset took the slow pulse from 2.15 to 1.86 ns at the
same fast pulse. Drawn, the reset section carries more wiring than the schematic's
estimates (the rstb trunk, the rppd turned along the NMOS row, the MIM's TopMetal1
tab), and the same sizes gave 1.14 ns at fast and 2.32 ns at slow. The rppd was
shortened to 15 um, which gives 0.99 and 2.12 ns (1.39 ns at tt, 1.47 ns at
slow_cold). A stronger driver (10/0.5 and 8/0.6) loaded the RC node and lengthened
the pulse (1.09 ns at fast, 2.26 ns at slow). In the drawn pfd the loop's own delay
is the larger part of the pulse, so the spread from fast to slow is 2.1 times, where
the schematic's weak driver gave 2.3.

The net charge was then centred again on the drawn pfd with the UPB pull-down of the
output stage, the one device in which the halves differ. Each attempt below is qnet
at the four corners with the extracted pfd and the other blocks as schematics
(`signoff sim` of signoff/pfd.toml's qnet bench, 2026-12-23), as the signed value at
0.5 V and at VDD-0.5 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (fC)
     - slow (fC)
     - slow_cold (fC)
     - fast (fC)
   * - 1, schematic pfd, RC reset, UPB pull-down 10.4/0.6 ng=2
     - +0.15 to -1.05
     - +2.44 to -0.05
     - +0.81 to +0.14
     - -1.93 to -2.56
   * - 2, drawn pfd, rppd 15 um, UPB pull-down 10.4
     - -3.62 to -4.70
     - -0.57 to -2.60
     - -2.10 to -2.66
     - -5.79 to -6.58
   * - 3, drawn pfd, rppd 15 um, UPB pull-down 14
     - -0.08 to -1.23
     - +4.00 to +1.91
     - +1.17 to +0.58
     - -2.79 to -3.60
   * - 4, drawn pfd, rppd 15 um, UPB pull-down 13.8
     - -0.29 to -1.39
     - +3.77 to +1.68
     - +1.03 to +0.44
     - -2.95 to -3.77
   * - 4 in the macro, every block drawn and the wires of cp_top_wires.spice
     - +0.86 to -0.37
     - +5.10 to +2.54
     - +1.97 to +1.32
     - -2.09 to -2.74
   * - kept, the same with UPB pull-down 12.7
     - +0.03 to -1.19
     - +3.93 to +1.40
     - +1.21 to +0.55
     - -2.76 to -3.42

The drawn pfd moved the charge by -2.9 to -4.2 fC at every corner at the same sizes
(attempt 2 against 1, less the shorter rppd). A wider UPB pull-down moves every
corner up, by 4.5 fC at slow and 3.0 fC at fast for 10.4 to 14 um, so it cannot lift
fast without lifting slow further. Attempt 4 balanced slow against fast at 3.77 fC
with the estimated wires between the blocks. Those wires were then replaced by the
macro's extraction (section 7.7 of the datasheet), whose longer sum-node and enable
routes moved the macro's charge up by 1.3 fC at slow (qnet bench of the macro's
configuration in the release run J), and the pull-down was set again to 12.7 um for
the same balance (`signoff sim signoff/walltowall_cp.toml qnet`, 2026-12-23). The
worst is 3.93 fC at slow, under the 15 fC limit and above the 2 fC aim. At 100 fC/ns
these charges are a static phase offset of 14 to 39 ps at slow and 28 to 34 ps at
fast, above the 10 ps aim. After the recorded attempts on the reset pulse and the
UPB edge, both aims are missed at slow and fast with this detector. The spread over
the window at slow (2.5 fC) is I_DN's rise times the 2.1 ns pulse. The model bench
of attempt 1 put the injected charge at +3.5 to +4.9 fC at slow and -0.7 to -0.8 fC
at fast, so the remainder changes sign between the corners, as in design note 22.
A reset pulse that does not grow at slow needs a delay from a reference current,
which the detector does not have as a port today.

31 Free-filter charge with the filter drawn
===========================================

The chain bench read the free filter's charge from @c probes of the five
capacitors of the schematic filter, which an extracted filter does not have. It
now reads the filter's two node voltages and multiplies their change over each
cycle by C2 at VCP and C1 at nz, both fitted at the same corner by an AC run of the
filter in the same command bench (benches/model/filter.sp, the model's deck). Both
methods were run from the same transients of the free-filter deck, schematic
filter, every other block drawn, on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Corner
     - @c probes, lo / hi (fC/ns)
     - @c probes and rppd body, lo / hi (fC/ns)
     - node voltages, lo / hi (fC/ns)
   * - tt
     - 96.34 / 101.20
     - 96.77 / 101.14
     - 96.94 / 100.89
   * - slow
     - 98.44 / 100.65
     - 98.64 / 100.84
     - 98.54 / 100.55
   * - slow_cold
     - 95.62 / 102.10
     - 96.13 / 101.96
     - 96.14 / 101.69
   * - fast
     - 95.17 / 99.19
     - 95.54 / 99.37
     - 95.31 / 99.21

The @c probes alone differ from the voltages by up to 0.81 fC/ns (slow_cold), more
than the 0.3 fC/ns aimed at. The difference is the rppd's own body capacitance,
which the probes do not see. A regression of the probes' charge per cycle on the two
voltage changes gives C2 = 2.004 pF and C1 = 20.012 pF at tt, where the AC fit gives
2.013 and 20.022 pF, so the AC fit holds about 18 fF more, split between the two
nodes as a distributed resistor's body is. With the current into the rppd's body
added to the probes (a copy of the filter with the body through a 0 V source),
the two methods agree within 0.29 fC/ns at every corner, and the voltages count the
charge that the whole filter takes. The gains that the 0.1 ns steps give move most,
because a charge of 0.03 fC in one cycle is 0.3 fC/ns there.

32 Sum-node straps beside the switch gates in the macro cell
============================================================

The first routing of cp_top (layout/cp_top.py) read top_qnet 10.4 fC at fast on the
macro extracted as one cell, where the blocks extracted one by one with estimated
wires read 3.5 fC (`signoff sim signoff/cp_top.toml qnet`, 2026-12-23). Runs on
copies of the extracted netlist with single coupling capacitors removed traced
about 5 fC to the UPSUM and DNSUM straps, which ran over cp_core beside the UPB and
DNB tracks with about 1.8 and 0.8 fF of coupling, so every switch edge kicked the
sum nodes under the bottom devices. UPSUM and DNSUM now reach cp_core on rows of
their own, and top_qnet reads 2.14 fC at fast and 5.40 fC at slow. The trim's ports
sit at the far end of cp_trim, so these two routes are 200 to 300 um long and carry
58 and 40 fF, the largest of the wires between blocks.

33 Operating points of the power-down decks
===========================================

The disable deck starts from the enabled operating point and takes EN low after
20 ns (design note 5). Run on the circuit before the pfd and filter were drawn
(commit 6639d4d, `signoff sim` at the four corners, 2026-12-23), its operating point
at slow failed dynamic and true gmin stepping and source stepping, and ngspice went
on from its transient fallback, which signoff notes. A standalone operating point
of the same netlist converged by source stepping, and the nodes that differ most
between the two solutions are the rppd body nets of the extracted cp_bias and
cp_buffer (0.18 to 0.37 V after the fallback, 0 V converged). Magic leaves each
rppd's body terminal on a net of its own, which only signoff's 1e15 Ohm tie and the
1 TOhm shunt hold, and the kit's r3_cmc model warns that its body voltage passes
vmax during the gmin steps. The switched common node of the trim's PMOS legs (pc,
2.79 V against 2.99 V) and the core's nso follow. With the pfd and filter drawn,
the same deck converged by dynamic gmin stepping at all four corners, with no
fallback. disable_leakage read 1.30, 1.72, 1.81 and 0.79 nA (tt, slow, slow_cold,
fast) against 1.30, 1.37, 1.82 and 0.79 nA before, where the slow figure came from
the fallback's start. Nothing was added to the blocks for this, because the body of
an rppd over field oxide is the substrate itself and the separate nets are the
extraction's. signoff's note shows if the fallback returns.

The power-up deck started under uic, with .ic lines on the inner node of each
cap_cmim of the filter, because under uic those nodes start at 0 V and empty nz
through the model's 55 mOhm (design note 21). The extracted filter names its
capacitors X0 to X5, so those lines no longer find them. The deck now starts from
an operating point with the supply at zero and nz held by .ic, which charges the
inner nodes with nz. That operating point converged at tt and slow_cold (source
stepping), and powerup_leakage read 0.79 and 1.88 nA there.

34 Re-enable step read against cycles held in reset
====================================================

With every block drawn, the release run of the macro's configuration (run J of the
datasheet) read reenable_step 2.18 mV at slow, above its 2 mV limit, and 0.85 mV at
fast. The free filter drifts by the net charge of each cycle, and with the drawn pfd
and the extracted wires the drift at VDD/2 is 150 uV a cycle at slow (3.3 fC) and
-115 uV at fast, where it was a few uV before. The figure carried the course before
EN fell on by one drift step at every REF edge after EN rose, but the ready timer
holds the detector in reset for 0.3 to 0.9 us after EN rises, and in those cycles
nothing is pumped. At slow about 15 of the 20 cycles were held, which the course
counted as 2.2 mV of drift that never came. The deck now writes RDY as well, and the
course takes a drift step only at the REF edges after RDY rises. The same deck then
read a step of 0.44, 0.82, 0.44 and 0.05 mV and a peak of 5.99, 7.31, 5.24 and 5.76
mV (tt, slow, slow_cold, fast; `signoff sim` of the reenable bench, 2026-12-23). A
test holds a run whose RDY rises 15 cycles after EN to a step of zero.

35 CI cost with every block drawn
=================================

Run K of the datasheet, the first clean-clone pass with every block drawn, counted
233.9 CPU-minutes, 223.1 of them in 313 ngspice runs, the longest 6.82 CPU-minutes
(powerup at the high end), in 37.5 minutes of wall time on 8 cores that the crossings
record shared with two jobs. Against run I (151.3 CPU-minutes) the costs per group
of runs are listed below, from the CPU time of each ngspice run that .ci/run logs.

.. list-table::
   :header-rows: 1

   * - Runs
     - Run I (CPU-minutes)
     - Run K (CPU-minutes)
   * - powerup, both decks, four corners
     - 28.1
     - 43.5
   * - chain, three decks, four corners
     - 28.5
     - 39.2
   * - model bench's whole-macro deck, four corners
     - 11.7
     - 17.6
   * - pfd_qnet, qnet with the drawn pfd alone, four corners (new)
     - none
     - 8.0
   * - pfd_width and its fault, four corners each (new)
     - none
     - 5.1
   * - top_qnet, qnet on the macro cell, four corners (new)
     - none
     - 17.4
   * - filter_network_error and its fault (new)
     - none
     - under 0.1
   * - pfd_pass_gate_rail, which reran qnet at four corners
     - 11.8
     - moved to pfd_width

Every whole-macro run got slower with the pfd's 100 extracted devices and the
filter's wiring in it, by 40 to 55 %, more than the pass-to-pass spread of a fifth.
The pfd's circuit fault now runs on the pfd's own width row, a 280 ns deck, where it
reran qnet at four corners, which saves about 9 CPU-minutes. No row's points,
corners or samples were cut. The pass is about 84 CPU-minutes above the 150 that CI
aims at; on a 2-core machine it would take about 117 minutes of CI's 120, if both
cores stay busy. Run L, the same circuit alone on 8 cores, counted 199.6
CPU-minutes (189.3 in ngspice, longest run 5.66), which puts the spread between
passes of one circuit at about a sixth again. The overrun stands in signoff/pending.

36 Layout builds that race in the kit's PCell library
=====================================================

A clean-clone pass on 2026-12-23 failed in signoff/pfd.toml because the build of
the pfd_reset_trunk fault stopped on importing the kit's PCell library:
FileNotFoundError for /tmp/bondpad_code_pre.py. The library writes each
preprocessed module under a fixed name in the temporary folder, imports it and
deletes it, so two layout scripts that start at the same moment, as signoff's fault
builds do, delete each other's files. An earlier pass of the same commit had passed
by chance. layout/kit.py now points the temporary folder at a private one while the
library loads, and removes it afterwards. Every GDS was drawn again and compared
with the one before, layer by layer, with no shape of difference.

37 VCO range against gain
=========================

A ring whose whole current comes from a V-to-I cannot give both the range and the
gain window at the slow corner (review R17), so the vco sums two currents into its
PMOS diode: 15 uA copied from IREF by a 16/2 and an 8/2 NMOS (a tenth and a
twentieth of the core's 160/2 replica), and the current of a 16/0.6 NMOS on VCP over
38 kOhm of rppd. Both mirrors starve five inverters 1:1, and three plain inverters
square ring1 into CLK. The first cuts were scratch runs of a bench of the same form as
benches/vco.sp at the four corners:

- The ring mirrored 4:1 from 20 uA ran at 450 to 970 MHz. Each stage is loaded
  only by the gates of the next, about 10 fF, so the mirrors went to 1:1.
- With a 4/0.6 control NMOS the gain at slow fell to 88 MHz/V. At 125 C its 1/gm
  is no longer small against the resistor. The 16/0.6 device brought slow to
  105 MHz/V.
- With 20 uA of offset current f(0.5 V) reached 125 to 129 MHz at the 3.0 V
  corners, where the smaller swing runs the ring faster for the same current. 15 uA
  holds it to 99 MHz at slow_cold.
- Switching devices of twice the width halved the frequency, since their gates are
  most of each stage's load, and the gain fell to 26 to 59 MHz/V.
- Holding ring1 low with EN low and gating CLK with a NAND gave a partial first CLK
  pulse 0.3 ns after EN rose. ring1 is now held high, so the first CLK edge is a
  ring edge.

The gain spread over the sign-off corners is small because high rppd comes with
3.0 V and low rppd with 3.6 V, and the two nearly cancel (103.7 to 123.4 MHz/V in
the pll_top runs of note 40). Two scratch runs of mixed corners lie near the
window's edges: ss, 3.0 V, -40 C with low rppd gave 143.7 MHz/V, and ff, 3.6 V,
125 C with high rppd gave 88.5 MHz/V. These are not sign-off corners and are not
rows. Near VCP = VDD the drop across the PMOS diode leaves the control NMOS little
drain headroom, so the curve flattens there, which also bounds the top frequency
that the divider must follow (303 to 367 MHz).

38 Divider speed and start
==========================

The divider is three static master-slave toggle flip-flops in a ripple chain, each
latch a clocked inverter with a clocked keeper and a NAND with EN, so EN low holds
every Q low at either CLK level and FB rises after the fourth CLK edge. Scratch runs
with CLK through two 4/2 inverters found exact division by 8 up to 1.5 GHz at tt,
0.95 GHz at slow, 1.4 GHz at slow_cold and 2.2 GHz at fast, against the VCO's top of
303 to 367 MHz, and 40 to 55 uA of supply at 160 MHz. Near each limit the first
count after EN miscounted before the steady ratio did, because the loop from CK to
Q through the master's NAND takes about 0.78 ns at tt, more than one period there.
Counting edges in the deck's control loop took about 15 s a run, so the benches
count edges from the table in Python, on interpolated crossings: comparing raw
sample times had counted 9 edges in one FB period and 8 in the next where an FB
crossing fell on a CLK crossing.

39 Loop step and the model
==========================

The loop bench starts pll_top, with the macro's schematics, at the VCP of 160 MHz
that its own vco run gives, both filter capacitors set there by .ic and ring1 kicked
low. A first run with REF held low finds the first FB edge, and the step run repeats
it with REF's first edge there, so the loop starts at zero phase error. The first
runs at typical showed 0.48 ns of error one cycle later. The first comparison from
the operating point moves about 60 fC that a loop in lock does not move (VCP fell
by 30 mV and recovered to 3 mV below its start within 30 ns), so the VCO ran 1.5 MHz
slow for one cycle. That charge is the switch nodes' settling from their DC state,
which a locked loop never sees. The model is therefore started at the stepped REF
edge from the transistor loop's own VCP and phase error there, with the divider's
phase found so that the model's first error, the VCO's speed-up during the UP pulse
included, equals the transistors'. Started from the divider phase alone, the model
read 4.74 ns against 5.11 ns in that first cycle.

In the first runs at the four corners the transistor loop followed the model within
0.10 to 0.34 ns over the 10 cycles (worst at slow), and 6.6 to 10.2 % of the step
was left after 10 cycles, where the model alone, started in lock at typical, leaves
8.7 %. The rows hold the departure to 0.5 ns, a tenth of the step, and the residual
to 20 %. In scratch runs of the model at typical, a VCO gain or pump current 30 %
away from the corner's moved the trajectory by 0.80 to 1.07 ns, and a loop gain
30 % low left 19 to 21 % of the step after 10 cycles; a ripple capacitor three
times as large (36.8 degrees of margin) left 15 %.

The model's VCO table ends at the deck's lowest point, 0.5 V, and at its top point,
the measured mean of the VDD window, 12 mV below the rail at tt. A lock from 0.5 V
can dip below the first in its first cycles, and one from VDD-0.2 V can reach the
rail. The table holds the end points' frequencies beyond them instead of refusing
them: below 0.5 V the control NMOS is off, and the curve is flat near VDD.

The vco deck measures each point over 65 ns after 45 ns of settling behind the
filter's zero resistor and ripple capacitor. A 40 ns window held only two CLK
periods at fast, where f(0.5 V) is 62.5 MHz, and failed. Its time step is 50 ps:
runs at 5, 10, 20 and 50 ps agreed within 0.2 % on every frequency and within 0.1
% on the gain.

40 CI cost of the closed loop
=============================

The loop's rows are in signoff/pll_top.toml: the vco deck as a bench of its own for
the vco rows, and one command bench a corner for the model and the step, which runs
the vco deck again for the model's table, since benches share no results. Scratch
runs of each part at typical, with the other corners beside them on 8 cores, took:
the vco deck 1.9 CPU-minutes, of which the bias and core that set IREF as in the
macro cost 0.6 against a plain diode (which moved f0 by 5 %); the pump's block runs
1.0; the probe run 0.6; the step run 3.6. The command bench took 5.5 to 8.0
CPU-minutes a corner, and its longest ngspice run, the step, stays under 4. The vco
rows were first printed by the command bench alone, which saved the second vco
deck, but then a planted fault had to run the whole command at four corners.

The first planted fault closed the ring after its fourth stage. It was not counted
as caught: the even ring latches, the vco deck finds no CLK edge, and the bench
gives no value, while signoff counts a fault only where a row goes from a value that
passes to one that fails. The planted fault is now a slip of one net name in the
control resistor, which leaves a third of it in the source of the control NMOS; the
ring still runs and vco_gain reads 187 to 315 MHz/V against its 90 to 145. Its runs,
the vco deck at four corners, cost about 8 CPU-minutes. The closed loop thus adds
about 45 CPU-minutes to a pass that was already near 200, and ci_cpu_time stays
open in signoff/pending.

41 VCP across an EN cycle
=========================

In the relock run of the first pll-lock record at typical, VCP fell by 39 mV within
about 40 ns of EN falling, with both pump currents already off. A scratch copy of the
reenable deck found the cause: cp_top on its free filter at typical, REF = FB, EN high
from the start, and 10 uA into VCP for 1.98 us, which lifted it from 0.5 V to
1.394 V. When EN fell 0.5 us later, VCP fell to 1.353 V (41.2 mV) within 60 ns, and
the bottom plate of the buffer's input capacitor went from 0.893 V to 0 V. The same
copy with no current moved VCP by 1.4 mV.

The buffer's 1 pF input capacitor (XC_IN, note 23) is charged to VCP while RDY is
low, and its bottom plate floats once RDY rises, so it follows every move of VCP from
there. When RDY falls, XS_IN grounds it again, and the capacitor draws 1 pF times the
move of VCP since RDY last rose through XR_IN from the filter, which turns it into
4.3 % of that move. The reenable bench holds VCP at VDD/2 through the whole cycle, so
it cannot show this. In the PLL, after a lock from 0.5 V, an EN cycle restarts the
loop about 4.4 MHz slow at typical, and the relock run's time includes that.

No timing of the switch removes the charge. Grounding the bottom plate only while EN
is high and RDY is low moves the same charge to the moment EN rises. In the same
scratch deck, an ideal 500 kOhm from the bottom plate to VSS (0.5 us with the
capacitor) cut the fall at EN to 2.6 mV. The capacitor then becomes part of the
filter, behind 550 kOhm: the same 19.8 pC lifted VCP to 1.357 V instead of
1.394 V. That change reaches a drawn block, its layout, the loop's filter and the
figures of the macro's rows, so it is not built and stays open in signoff/pending
(buffer_hold_charge).

42 Lock runs against the model
===============================

The first pll-lock runs paired each REF edge with the nearest FB edge and held the
error to half a period, and started the model at RDY with the divider's phase taken
from the next FB edge at the table's frequency. At typical from 0.5 V the model then
started 6.5 ns off (a first error of 18.7 ns against 25.3 ns). Two things moved it:
the ring runs slower than its table before RDY, while the bias clamp holds VBN low,
and the model's VCO speeds up during the first UP pulse. During acquisition the
nearest-edge pairing read an UP pulse of 39.5 ns as -24.8 ns, so the transistors'
trajectory could not be compared with the model's.

lock_bench now pairs the edges as the tristate detector does, free from RDY, so an
UP pulse reads its full length however late FB comes, and it finds by bisection the
divider phase that gives the model the transistors' first error, as the loop bench
does for its step (note 39). In the extracted run the first error was 52.2 ns, beyond
the 50.1 ns of a full divider count in the model, whose VCO speeds up at once, so
the model starts there from a full count. The new reading was run on the tables of
the first runs at typical and slow, and on the extracted one, before the record was
made again. At typical the phase errors of the two then agree within 2.5 ns in every
cycle of the acquisition, and the lock times at typical and slow did not change. They
are set by the 5 mV window on VCP, which the model's VCP at typical enters six cycles
later, after a swing of 14 mV above and 12 mV below its final value.

43 Buffer margin with one source steered alone
===============================================

The pm bench set its four steering states with ``let upstate = vector(4)``. In
ngspice vector(4) holds 0, 1, 2 and 3, not zeros, so after the two assignments of
each state the bench drove UP and DN both high in states 1 and 3, and UP to twice
VDD and UPB below ground in state 2. No state in which one source steers alone was
ever simulated, and in every state that was, the buffer carried no load current.
The margins of buffer_pm, buffer_pm_drawn, the crossings record and the first margin
sweep covered that case alone.

With the states set from zeros and the locked row's supply and temperature points,
the bench on the extracted blocks (``signoff sim signoff/walltowall_cp.toml pm``
at the four corners, 2026-12-24) read the margins below, the least over the four
VCP points of each state, at VDD = 3.0 V.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - idle (deg)
     - UP to VCP (deg)
     - DN to VCP (deg)
     - both to VCP (deg)
   * - fast, 125 C
     - 58.4
     - 48.3
     - 63.3
     - 58.2
   * - tt, 125 C
     - 61.8
     - 51.4
     - 66.6
     - 61.6
   * - slow, 125 C
     - 64.8
     - 54.3
     - 69.6
     - 64.6
   * - fast, -40 C
     - 63.8
     - 53.8
     - 68.7
     - 63.6

The margin follows the load current of the buffer. With UP alone steered to VCP the
DN sink draws its 100 uA from VIDLE, and the class-A output stage sources it by
taking it from XMN_OUT, which then runs at 100 uA of the 200 uA in XMP_OUT. Its gm
and the output pole fall towards the crossover, and the heat of 125 C lowers the gm
further. Sinking 100 uA (DN alone) the same device runs at 300 uA and the margin
rises by about 5 degrees.

The output source was raised to 30 units (300 uA), so XMN_OUT keeps at least 200 uA
in every state, and the Miller capacitor to 0.7 pF. Each trial below was a scratch
run of the pm bench on the extracted blocks at fast, 125 C and both supply ends,
with the buffer redrawn by its script. The gain margin was read off the same tables,
at the first point where the phase passes -180 degrees.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Least margin (deg)
     - Least gain margin at 125 C (dB)
   * - XMP_OUT 200 uA, Cc 0.6 pF, Rz 5 squares (before)
     - 48.3
     - 12.3
   * - XMP_OUT 300 uA
     - 58.6
     - 13.0
   * - XMP_OUT 300 uA, Cc 0.7 pF (kept)
     - 62.3
     - 14.5
   * - XMP_OUT 400 uA
     - 63.5
     - 13.0
   * - XMP_OUT 300 uA, Rz 7.5 squares
     - 65.0
     - 11.2
   * - XMP_OUT 300 uA, Rz 10 squares
     - 70.8
     - 8.8
   * - XMP_OUT 300 uA, Cc 0.7 pF, Rz 6 squares
     - 65.1
     - 13.2

A longer Rz moves the zero down and lifts the margin, but it lifts the loop gain
beyond the crossover too: at -40 C the gain margin fell to 7.5 dB with 7.5 squares
and to 5.1 dB with 10, against 11.1 dB before. 400 uA costs another 0.1 mA of
supply. Over the four corners and the row's points the kept buffer reads a least
gain margin of 11.0 dB (-40 C), and its least crossover is 29.3 MHz (slow, 125 C,
one input pair at a window end) against 32.8 MHz before. In the clean-clone pass of
the new buffer (run Q of the datasheet) the supply current at typical rose from
0.895 to 1.006 mA, chain_gain_lo fell from 96.70 to 96.08 fC/ns at fast, and
reenable_peak read 7.33 mV at slow against 7.30 mV. Every row of the macro's
configurations held in that pass.

The deck now also writes VDD, UP, UPB, DN and DNB as simulated at each operating
point, and the post stops where they are not those of the state. The former deck in
a scratch copy stops there with "state 1 drives DN at 3.6 V, not 0 V".

The row's supply and temperature points make the pm bench run four times a corner in
the macro's configuration. In run Q its 16 runs took 21.0 CPU-minutes, about 80 s
each. The bench's own operating point, with its gmin stepping, takes about half of
every state, and the AC sweep then finds the same point again. The row's former 4
runs come to about 5 CPU-minutes at that rate. No point was cut, and the
cost is entered in ci_cpu_time in signoff/pending.

44 Loop model stopped by a rounded divider count
================================================

In run Q of the datasheet the loop bench of pll_top at fast gave no value for any of
its six rows. The step model is started at the divider phase that gives the
transistor loop's first error, found by bisection between two phases, and the upper
one puts the first FB edge on REF's first edge. There the trajectory found count +
turns at the divider's target, while turns, from which the edge's time is solved,
stayed 4.4e-16 short of target - count, and brentq stopped on a bracket without a
sign change. The same bench had passed at fast before the buffer change, whose block
runs moved VCP at lock slightly. The trajectory now tests turns against target -
count, the difference that the bracket uses. On the tables of that run the bench at
fast read pll_model_pm 46.9 deg, loop_step_settle 10.2 % and loop_step_model 0.12
ns. A scratch sweep of the nominal loop of test_loop, started with the first FB edge
on REF's first edge or half a period after it at 1,501 VCP points from 1.0 to 2.5 V,
failed at 141 starts before the change and at none after. A test keeps 101 of those
points.
