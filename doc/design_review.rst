.. ------------------------------------------------------------------------------
.. design_review.rst : review findings on the plan and where each is covered
.. ------------------------------------------------------------------------------

===========================
walltowall_cp design review
===========================

1 Findings on the plan
======================

The plan was reviewed before any design work by working concrete cases through it
by hand. The table below keeps each finding that held, with its failing case, its
severity, the fix now in the design and the row or run that shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Drain-switched steering at VCP = VDD/2 with REF leading by 1 ns: the DN
       drain (0.2 pF) jumps from VIDLE to VCP, which the buffer has not yet
       followed, and takes about 9 fC, so the gain reads about 91 fC/ns.
     - blocks the chain rows
     - Steering below the cascodes: each bottom device feeds a switch and cascode
       to VCP and another to VIDLE, and each replica stack has an always-on switch
       of the same size (cp_core).
     - chain at VDD/2 on the free filter, every corner
   * - R2
     - Charge read as filter voltage times nominal capacitance reads 111 fC/ns at
       the fast cap corner and 91 fC/ns at the slow one for a perfect pump.
     - blocks the chain rows
     - Charge is integrated from the current of the holding source or of the
       filter capacitors, never from a voltage.
     - qnet and chain; test_charge_is_integrated_not_read_from_the_filter_voltage
   * - R3
     - chain at VDD/2 only; started on the filter at 0.5 V, a -5 ns step pulls VCP
       below the sink's range.
     - blocks the chain rows at the window ends
     - chain holds VCP by a source at 0.5 V and VDD-0.5 V, and runs the free
       filter at VDD/2.
     - chain_gain_lo, chain_gain_hi
   * - R4
     - Buffer offset on switched drains doubled the expected charge error.
     - risks qnet
     - R1 removes the switched drains; the buffer offset is held to 5 mV.
     - qnet, every corner
   * - R5
     - 0.15 V overdrive on bottom devices and cascodes puts the DN sink's
       saturation edge 10 mV inside the window at slow.
     - risks mismatch_sys, icp_deviation
     - Bottom devices in moderate inversion at a VDS of 0.25 V set by the
       cascode-gate generators, sizes chosen by simulation at the slow corner.
     - sources at slow, with the 3.0 V and 125 C points
   * - R6
     - A startup bench on cp_top cannot see I_UP or I_DN.
     - blocks startup
     - startup runs cp_bias, cp_core and cp_buffer twice, UP held on and DN held
       on, VCP held at VDD/2 by a source ramped with the supply.
     - startup, every corner
   * - R7
     - An ideal IREF from t = 0 drives VBN past the 3.3 V rating before the
       cascode gate exists.
     - risks startup
     - The bench reference ramps with the supply and is clamped to VDD by a kit
       diode; EN low pulls VBN to VSS.
     - startup, with startup.vbn_peak_v printed
   * - R8
     - The model had no PFD pulse widths, which can miss 5 fC at slow.
     - risks model_agreement
     - The model bench reads t_rst and the UP-DN width difference from a run of
       the pfd loaded by cp_core with its bias and buffer, at each corner
       (benches/model/pfd.sp).
     - model_agreement, every corner (0.40 fC at worst, run A of the datasheet);
       the fault pfd_pass_gate_rail, which moves the width difference, is caught
       by qnet

2 Second review
===============

A second reading of the plan gave five more cases. Each is entered below with what
was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An EN pin that does nothing passes every row, because only startup takes EN
       low and it contains no PFD.
     - hides a broken power-down
     - A disable bench takes EN low on cp_top before REF, leading FB by 5 ns,
       starts to run, holds VCP at both window ends, and prints the mean VCP
       current and the supply current.
     - disable_leakage, disable_supply, powerup_leakage, powerup_supply;
       startup.off_ua
   * - S2
     - A bias that never starts settles at once to a final value of zero.
     - passes a dead bias
     - The startup script fails unless each final current lies within 10 % of the
       100 uA reference.
     - startup, every corner
   * - S3
     - Steps of 1 ns and 5 ns cannot see a dead zone near lock.
     - hides a dead zone
     - The run at VDD/2 adds two cycles each at +0.1 ns and -0.1 ns, held to the
       same gain limits. With two more zero-error cycles at the start of each
       run, which let the core leave its operating point (design note 11), the
       bench runs 70 reference cycles in all, not 60.
     - chain_gain_lo, chain_gain_hi
   * - S4
     - No block run supplies the model's injected charge, so the model either
       omits it or is fitted to qnet.
     - risks model_agreement
     - A cp_core run with equal UP and DN pulses gives the injection, with the
       static mismatch charge taken off (benches/model/injection.sp), and qnet
       results are never a model input.
     - model_agreement, every corner (0.40 fC at worst, run A of the datasheet)
   * - S5
     - Capacitance-only extraction hides source-route resistance that shifts I_DN.
     - risks mismatch_sys
     - Extraction gives capacitance only, so the layout script computes the
       source-route resistance of each matched group from its own shapes and the
       kit's sheet and via resistances, and the routes bench turns the largest
       difference between groups that share a mirror into current through gm.
     - route_error (signoff/cp_core.toml)

Cases S1 and S2 were each run once on a copy of the design with the fault made by
hand, at typical. With EN cut from the PFD and from cp_bias (both tied to VDD), the
disable bench read 9811 nA of VCP current and 446 uA of supply current, so both own
rows failed. With the PMOS mirror of the NMOS cascode-gate generator turned off, the
startup script stopped with a bias current of 3 nA after power-up, outside 100 uA
+-10 %. These copies are not part of the project and no [[fault]] entry was made for
them.

3 Review of the first built circuit
===================================

The schematics, benches and figures of the first built circuit were read, and the
sources bench was run again at nine corners (the four sign-off corners, the
crossings, and sf and fs). Two findings held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - No bench powers the macro up with EN held low, because with EN low from
       t = 0 ngspice finds no operating point at the cold corners. A PLL that is
       powered with EN low could pump VCP or draw bias current unseen.
     - risks the disabled state
     - A powerup bench ramps the supply over 1 us from zero, with EN held low and
       REF leading FB by 5 ns, so no operating point is needed. VCP is held at both
       window ends, and the VCP and supply currents are held to the disable limits.
     - powerup_leakage, powerup_supply, every corner
   * - R10
     - Systematic mismatch at ss with bcs resistors, 3.6 V and 125 C read 1.60 %
       on the schematic against the 2 % limit. The DN sink had about 1.6 MOhm of
       output resistance, and I_UP sat 1.6 % above the reference, before any route
       resistance of the drawn core.
     - risks mismatch_sys on the extracted core
     - NMOS cascodes 80/1 instead of 60/0.6, and 34 squares of rppd in the drain
       of the NMOS copy stack, which sets the copy at the VDS of the DN sink at
       mid-window. The drawn source routes of matched groups are computed by the
       layout script and turned into current (design note 10).
     - mismatch_sys and core_mismatch_sys on the extracted core; route_error

4 Review of the work beyond the specification
=============================================

The plan for the drawn blocks, the net-charge centring, the trimmed mode and the CI
budget was reviewed against the landed macro, and the landed macro was run again
outside CI. The findings and their covers are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Centring on the UP-DN width alone: at slow the width term is -7.3 fC and
       the rest of the net charge +3.5 to +6.4 fC, so a delay knob that zeroes the
       width leaves at least 5.4 fC at slow, and the needed correction changes sign
       between slow and fast.
     - risks the centring targets
     - Each term traced per corner from the model bench's runs (design note 22).
       The weak reset driver became an rppd into a MIM ahead of a normal driver,
       which took the schematic's reset pulse at slow from 2.15 to 1.86 ns at the
       same pulse at fast; drawn, the reset wiring brings it back to 2.12 ns. The
       UPB pull-down was centred again on the macro with every block drawn and the
       extracted wires between them (12.7/0.6). Worst qnet 3.93 fC; 2 fC and 10 ps
       are missed at slow and fast after the recorded attempts (design note 30).
     - qnet and pfd_qnet at every corner; the model bench's offset per corner
   * - R12
     - Trim held from 27 C over the window: a leg adds a current that does not
       follow VCP, and a held code leaves part of each sample's mismatch at -40 and
       125 C. With a 0.25 % step, quantisation alone takes most of a 0.3 % target.
     - the window target would miss for every sample; the trim-point target is at
       risk
     - Targets at VDD/2 (0.3 % at the trim point, 0.6 % held), the trimmed window
       held to mismatch_sys's 2 %. Step 0.125 %, five magnitude bits of repeated
       units behind series switches; the search measures the nearest code and both
       neighbours (section 9.5 of the datasheet, design note 26). The code is held
       at -40 and 125 C and at 3.0 and 3.6 V; the four joint points of supply and
       temperature are printed beside the row.
     - trim_residual, trim_held and trim_window over 30 samples at tt in CI, the
       same search at the slow and fast processes once outside it (run T of the
       datasheet); trim_step at every corner
   * - R13
     - Rows that cannot see their own block's slips. pfd_qnet at 15 fC passes an
       asymmetry between the mirrored pfd halves of about 100 ps, a charge row on
       the free filter divides by the capacitance that it measures, so an rppd
       drawn 58 um long passes it, and LVS does not compare resistor bodies. For
       the drawn bias and buffer, a row on the whole macro would pass a wrong
       resistor length or a cut tail link that LVS alone finds.
     - the rows would miss a layout fault
     - Each drawn block has its own configuration with its locked row on that block
       alone and one planted layout fault: a missing Via2 at the generator
       resistors of cp_bias, a missing tail jumper in the NMOS input quad of
       cp_buffer, a missing Via2 on leg 2 of the DN side of cp_trim, the reset
       trunk of the pfd cut short of the DN half, the filter's rppd drawn 57.75 um
       long, and the Via3 between the macro's VCP strap and the filter left out.
       The pfd has its own row on the UP-DN width difference (-40 to 60 ps), and
       the filter's locked row fits R, C1 and C2 of the extracted filter against
       the schematic's.
     - bias_mismatch_sys, buffer_pm_drawn, trim_mismatch_sys, pfd_width,
       filter_network_error; the faults caught by LVS, by pfd_width (the pass gate
       slip, 69 to 369 ps) and by filter_network_error (the short rppd, 24.9 %)
   * - R14
     - Drawing cp_filter stops the chain rows: the chain bench read the free
       filter's charge from @c probes of the schematic capacitors, which an
       extracted filter does not have.
     - blocks the chain rows
     - The free filter's charge comes from its two node voltages over whole cycles
       times C1 and C2 that an AC run of the filter fits at the same corner in the
       same command bench. On the schematic filter it agrees with the probes within
       0.29 fC/ns at every corner once the rppd's body current is counted with
       them (design note 31). nz is labelled in the filter's layout.
     - chain_gain rows with the filter drawn; the start checks on nz
   * - R15
     - CI budget: chain (13 CPU-minutes a corner) and powerup (8.4) broke the
       8-minute limit for one ngspice run, and the pass was about 155 CPU-minutes
       before any new block was drawn.
     - blocks CI on a 2-core machine
     - chain runs as three single-macro decks and powerup as two, each at once
       from one command bench, with as few cycles as each figure needs; qnet reads
       four settled cycles. The pfd's circuit fault runs on the pfd's own width
       row, a 280 ns deck, where it ran qnet at four corners. CI prints the CPU time
       of the pass and of its longest ngspice runs (design notes 25 and 32).
     - the CPU time that .ci/run prints
   * - R16
     - Re-enable under running clocks: with REF = FB and VCP on the free filter,
       taking EN low and high again moves VCP by tens of millivolts in the first
       cycles after EN rises.
     - degrades a power-down mode that a detector PLL uses
     - The buffer's return kicked VCP through its input gates, and the bias
       overshot as it started (design note 23). The buffer's reference input is
       behind 50 kOhm and, until the bias is ready, 1 pF, a clamp holds VBN near
       its settled value while the bias starts, and a timer in cp_bias holds the PFD in reset until 0.3 to
       0.9 us after EN rises.
     - reenable_peak and reenable_step, every corner

5 Findings on the closed loop
=============================

The plan for the main-clock PLL (the macro closed with a ring VCO and a divider by
8, REF at 20 MHz, CLK at 160 MHz) was reviewed in the same way before the VCO and
divider were designed. The table below keeps each finding with its fix and the row
or run that shows it. The rows are those of signoff/pll_top.toml, and the runs are
the lock record, doc/pll_lock.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Range against gain: a pure V-to-I ring has Kv at 160 MHz of about
       160 MHz/(V160 - VGS). At 3.0 V on the slow corner VGS is about 1.05 V, so a
       gain of at most 120 MHz/V gives only 182 to 207 MHz at VDD-0.5 V.
     - the range and gain targets cannot both hold
     - A constant 15 uA mirrored from IREF runs the ring at 63 to 99 MHz with the
       control NMOS off, and the control current (VCP - VGS)/38 kOhm adds about
       110 MHz/V on top (design note 37).
     - vco_f_low, vco_f_high, vco_gain and vco_lock_window, every corner
   * - R18
     - VCO outrunning the divider: the first comparison after EN can be an UP pulse
       of nearly 50 ns, which lifts VCP by about 1.1 V. A divider that drops edges
       then makes FB slow and VCP runs to the rail.
     - false lock at the rail
     - The divider's static toggle flip-flops divide by exactly 8 up to 0.95 GHz
       at slow and 1.4 GHz or more at the other corners, against the VCO's top of
       303 to 367 MHz with VCP at VDD (design note 38). The lock record starts one
       run at each corner from VCP at VDD-0.2 V.
     - divider_ratio with VCP at VDD, every corner; the lock record from VDD-0.2 V
   * - R19
     - No lock in CI: with the transistor loop only in a make target, CI would show
       at no corner that the loop locks or that the model follows it.
     - the loop's function unproven where the sign-off runs
     - A command bench starts pll_top, with the macro's schematics, in lock at the
       VCP of 160 MHz from its own vco run, steps REF 5 ns ahead and follows 10
       cycles against the model started from the same state (design note 39).
     - loop_step_settle and loop_step_model, every corner
   * - R20
     - Phase margin at nominal filter values only: with rppd and cap_cmim 10 % low,
       60 MHz/V gives 42.6 degrees; with both 10 % high, 120 MHz/V crosses over at
       2.52 MHz.
     - PM below target at the filter's corners
     - The gain window is 90 to 145 MHz/V, the model takes the corner's fitted R,
       C1 and C2, the pump's currents at lock and the vco run's gain, and the VCP pin
       carries only 5 fF of estimated wire in every loop bench.
     - pll_model_pm and pll_model_crossover, every corner
   * - R21
     - CI budget: the loop adds at least 12 runs over four corners to a pass already
       over 150 CPU-minutes.
     - pushes CI towards the 2-core limit
     - The vco deck runs once a corner for all the vco rows, and one command a
       corner runs the model's own vco deck, the pump's block runs and one short
       transistor step; the planted fault runs the vco deck alone. The costs are in
       design note 40.
     - the CPU time that .ci/run prints; ci_cpu_time in signoff/pending

6 Finding on the built buffer
=============================

One case was found in the built macro after the reviews above. It is kept below
with its fix (design note 43).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - UP alone steered to VCP, never simulated: the class-A sink fell to 100 uA,
       48.3 deg at fast, 125 C.
     - blocks buffer_pm
     - 300 uA output source, 0.7 pF Miller capacitor, state drive checked
     - buffer_pm at both supply and temperature ends
