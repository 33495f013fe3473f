.. ------------------------------------------------------------------------------
.. datasheet.rst : walltowall_cp charge-pump macro datasheet
.. ------------------------------------------------------------------------------

=======================
walltowall_cp datasheet
=======================

walltowall_cp is a PLL charge-pump macro on IHP SG13G2 for the main-clock PLL of a
column-parallel CMOS X-ray detector. A tristate phase-frequency detector compares
two 20 MHz clocks and steers a 100 uA cascode UP source and DN sink into an on-chip
loop filter. Both currents are copied from one 100 uA reference by a wide-swing
current-copy bias, and they stay equal over a control window of 0.5 V to VDD-0.5 V,
from 3.0 to 3.6 V and from -40 to 125 C. Every device is sg13_hv MOS, rppd or
cap_cmim.

1 Description
=============

Each source steers its current below its cascodes, either to VCP or to an idle node
VIDLE. A unity-gain buffer holds VIDLE at VCP, so the drain of each bottom device
does not move when its current changes branch, and no node is switched between VCP
and VIDLE. Each bottom device of the bias has its gate on the drain of its own
cascode and carries an always-on twin of the steering switch, so it sits at the VDS
of the output device that it copies. The cascode gates are set by generators that
track the hv thresholds, which keeps every bottom device just in saturation at the
window ends.

The macro holds six blocks, each a hand-written SPICE subcircuit, and every block
is drawn: cp_core, which holds every transistor whose match sets I_UP and I_DN, in
common centroid, the PFD as one half drawn once and placed twice, mirrored, and the
bias, buffer, trim and filter. The macro is one drawn cell of 429.2 um by 302.3 um
with its LEF (section 7.7). Every bench simulates the blocks from their extracted
layouts, with the wires between them taken from the macro's extraction, and the
macro's own configuration simulates the whole cell extracted at once. A static trim
on the core's sum nodes takes the random UP/DN mismatch of each part below 0.3 % at
test (section 9.5).

::

   REF ─┐                 ┌────────────────────────── cp_core ───────────────────────┐
        ├─ pfd ─ UP,UPB ──┤ PMOS replica ─ bottom ─┬─ sw(UPB) ─ cascode ─┬── VCP ────┼─ cp_filter
   FB  ─┘   │    DN,DNB ──┤                        └─ sw(UP)  ─ cascode ─┼── VIDLE ─┐│
   EN  ─────┤             │ NMOS replica ─ bottom ─┬─ sw(DN)  ─ cascode ─┘          ││
   IREF ────┼─────────────┤  (IREF at VBN)         └─ sw(DNB) ─ cascode ─── VIDLE   ││
            │             └──────── VBN VBNC VBP VBPC ─ cp_bias ─ IBUF              ││
            └──────────────────────────────────── cp_buffer  OUT = INN ────────────┘│
                                                             INP = VCP ◄────────────┘

EN enables cp_bias and cp_buffer directly. The PFD takes its enable from RDY, which
cp_bias raises 0.3 to 0.9 us after EN, once the bias has settled (section 9.2). The
blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Block
     - File
     - Contents
   * - pfd
     - spice/pfd.spice
     - two resettable flip-flops with D high, AND reset through an rppd and MIM delay,
       EN low holds reset, matched true and complement output drivers
   * - cp_bias
     - spice/cp_bias.spice
     - cascode-gate generators, 10 uA buffer bias, power-down pulls, a ready timer
       that holds the PFD in reset after EN rises, and a VBN clamp while it runs
   * - cp_core
     - spice/cp_core.spice
     - NMOS replica, NMOS copy and PMOS replica stacks, UP source and DN sink, four
       steering switches with half-size dummies, output and idle cascodes
   * - cp_buffer
     - spice/cp_buffer.spice
     - two-stage Miller follower with complementary input pairs and a class-A output
       of 300 uA, its reference input behind 50 kOhm and, until RDY, 1 pF
   * - cp_trim
     - spice/cp_trim.spice
     - binary-weighted UP and DN legs of 1 to 16 unit devices, each behind a series
       switch, on the core's sum nodes UPSUM and DNSUM; the code pins and their
       inverters
   * - cp_filter
     - spice/cp_filter.spice
     - 10 kOhm rppd in series with 20 pF cap_cmim, 2 pF cap_cmim across
   * - cp_top
     - spice/cp_top.spice
     - the macro, the six blocks and the wires between them
       (spice/cp_top_wires.spice)

The PFD also has a synthesisable logic view (rtl/pfd.sv) for digital simulation of
the detector PLL, and the macro has a Python model (walltowall/model.py) of its net
charge, static phase offset, ripple and noise. Sections 5 and 8 describe them.

2 Pins
======

The macro has the pins below. Each is a rectangle at the edge of the cell on the
layer given, at the position given in um from the cell's lower left corner, and the
LEF (section 7.7) holds the same shapes.

.. list-table::
   :header-rows: 1
   :widths: 13 9 43 9 9 17

   * - Pin
     - Direction
     - Function
     - Side
     - Layer
     - Position
   * - REF
     - in
     - 20 MHz CMOS clock, rising edges compared; REF leading gives UP pulses and
       raises VCP
     - west
     - Metal3
     - y 260.5 to 261.1
   * - FB
     - in
     - 20 MHz CMOS clock from the divider
     - west
     - Metal3
     - y 221.9 to 222.5
   * - EN
     - in
     - high enables; low holds the PFD in reset, turns both currents off and leaves
       VCP high-impedance
     - west
     - Metal3
     - y 59.13 to 59.73
   * - IREF
     - in
     - sinks the 100 uA reference at about 0.75 V, near 0 V while EN is low
     - west
     - Metal3
     - y 10.63 to 11.23
   * - TRIM0 to TRIM4
     - in
     - static CMOS levels, the magnitude of the trim code in binary, TRIM0 the least
       bit; all low leaves the currents untrimmed
     - west
     - Metal3
     - y 48.13 to 52.73, 1 um pitch
   * - TSIGN
     - in
     - static CMOS level, high adds the trim to UP, low to DN
     - west
     - Metal3
     - y 53.13 to 53.73
   * - VCP
     - out
     - loop-filter node, window 0.5 V to VDD-0.5 V
     - east
     - Metal4
     - y 161.71 to 162.31
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - north
     - Metal4
     - bus, y 296.29 to 302.29
   * - VSS
     - supply
     - ground
     - south
     - Metal4
     - bus, y 0 to 6

3 Operating conditions
======================

Every figure of section 4 holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - supply VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - reference current into IREF (section 9.3)
     -
     - 100 uA
     -
   * - REF and FB frequency
     -
     - 20 MHz
     -
   * - REF, FB and EN edges (10 to 90 %), from 200 Ohm
     -
     - 0.4 ns
     -
   * - VCP window
     - 0.5 V
     -
     - VDD-0.5 V

Note that 3.6 V lies above the kit's 3.3 V rating of sg13_hv devices. Every device
that sees the full supply has at least the length that the process specification
rates for 3.3 V (0.6 um NMOS, 0.5 um PMOS), and the figures at 3.6 V are simulated,
not rated.

4 Electrical characteristics
============================

The table gives every figure of the specification and the project's own rows, each
the worst over the sign-off corners tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C, slow
passives), slow_cold (ss, 3.0 V, -40 C, slow passives) and fast (ff, 3.6 V, -40 C,
fast passives) unless a corner is named. "Extracted blocks" means the macro with
every block simulated from its extracted layout (capacitance only), the trim at code
zero, and the wires between the blocks from the macro's extraction
(spice/cp_top_wires.spice). Every figure comes from run S unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - mismatch_sys, systematic \|I_UP - I_DN\| / ICP over the window, no mismatch models
     - at most 2 %
     - 0.70 %
     - fast, 125 C, 3.6 V
     - extracted blocks
   * - core_mismatch_sys, the same on cp_core with its bias and buffer (signoff/cp_core.toml)
     - at most 2 %
     - 0.72 %
     - fast, 125 C, 3.6 V
     - extracted core
   * - icp_deviation, I_UP or I_DN over the window from its value at VDD/2
     - at most 3 %
     - 0.52 %
     - fast
     - extracted blocks
   * - mismatch_random, mean and 3 sigma of (I_UP - I_DN)/ICP at VDD/2, 30 samples
     - within +-6 %
     - -2.07 % to 2.16 %
     - tt
     - extracted blocks, mismatch models
   * - qnet, net charge per cycle at zero phase error over the window
     - at most 15 fC
     - 3.95 fC
     - slow
     - extracted blocks
   * - top_qnet (signoff/cp_top.toml), qnet on the macro extracted as one cell with its wiring
     - at most 15 fC
     - 4.14 fC
     - slow
     - extracted macro cell
   * - pfd_qnet (signoff/pfd.toml), qnet with the drawn pfd and the other blocks as schematics
     - at most 15 fC
     - 3.42 fC
     - fast
     - extracted pfd
   * - chain_gain_lo_tt, least charge per cycle over phase error
     - at least 95 fC/ns
     - 98.22 fC/ns
     - tt
     - extracted blocks
   * - chain_gain_hi_tt, greatest charge per cycle over phase error
     - at most 105 fC/ns
     - 100.94 fC/ns
     - tt
     - extracted blocks
   * - chain_gain_lo
     - at least 95 fC/ns
     - 96.08 fC/ns
     - fast
     - extracted blocks
   * - chain_gain_hi
     - at most 105 fC/ns
     - 101.88 fC/ns
     - slow_cold
     - extracted blocks
   * - supply_current at 20 MHz, reference branch included
     - at most 1.6 mA
     - 1.006 mA
     - tt
     - extracted blocks
   * - buffer_pm, buffer phase margin with the idle branch, worst of the four steering states at 3.0 and 3.6 V and -40 and 125 C
     - at least 55 deg
     - 62.3 deg
     - fast, 125 C, 3.6 V, UP alone to VCP
     - extracted blocks
   * - startup, settling of I_UP and I_DN to 1 %
     - at most 10 us
     - 0.99 us
     - slow
     - extracted blocks
   * - noise (stretch), output noise current at 1 MHz, both sources on
     - at most 10 pA/rtHz
     - 8.17 pA/rtHz
     - slow
     - extracted blocks, estimate from .noise
   * - model_agreement, worst \|model - transistors\| of the net charge
     - at most 3 fC
     - 1.38 fC
     - fast
     - model against extracted blocks
   * - pfd_bench, failures of the logic view against its reference model
     - 0
     - 0
     - none
     - logic (Icarus)
   * - pfd_reset, unknown outputs after reset
     - 0
     - 0
     - none
     - logic (Icarus)
   * - pfd_setup_slack, routed PFD, slow and fast corners, 5 % derate
     - at least 0 ns
     - 39.28 ns
     - slow Liberty
     - logic (OpenROAD)
   * - pfd_hold_slack
     - at least 0 ns
     - 0.15 ns
     - fast Liberty
     - logic (OpenROAD)
   * - pfd_route, routing and DRC violations
     - 0
     - 0
     - none
     - logic (OpenROAD)
   * - powerup_leakage (own row), VCP current 3.5 us after a supply ramp with EN low
     - at most 5 nA
     - 2.61 nA
     - slow_cold
     - extracted blocks
   * - powerup_supply (own row), supply current in the same window
     - at most 20 uA
     - 13.3 uA
     - fast
     - extracted blocks
   * - disable_leakage (own row), VCP current with EN low
     - at most 5 nA
     - 1.83 nA
     - slow_cold
     - extracted blocks
   * - disable_supply (own row), supply current with EN low
     - at most 20 uA
     - 13.3 uA
     - fast
     - extracted blocks
   * - startup_off (own row), source current with EN low
     - at most 0.1 uA
     - 0.00051 uA
     - slow
     - extracted blocks
   * - startup_vbn_peak (own row), peak of VBN at the supply ramp and EN edges
     - at most 3.3 V
     - 1.43 V
     - slow_cold
     - extracted blocks
   * - route_error (own row, signoff/cp_core.toml), current error of the drawn source routes
     - at most 0.2 %
     - 0.017 %
     - fast
     - layout script and extracted core
   * - bias_mismatch_sys (signoff/cp_bias.toml), mismatch_sys with the drawn bias alone
     - at most 2 %
     - 0.70 %
     - fast, 125 C, 3.6 V
     - extracted bias, other blocks schematic
   * - buffer_pm_drawn (signoff/cp_buffer.toml), buffer_pm with the drawn buffer alone, four steering states
     - at least 55 deg
     - 68.4 deg
     - slow
     - extracted buffer, other blocks schematic
   * - pfd_width (own row, signoff/pfd.toml), UPB low width less DN high width at zero phase error, loaded by the core's switch gates
     - -40 to 60 ps
     - 1.9 to 26.3 ps
     - slow_cold
     - extracted pfd, other blocks schematic
   * - filter_network_error (signoff/cp_filter.toml), R, C1 and C2 fitted to the extracted filter against the schematic's
     - at most 3 %
     - 0.73 %
     - fast
     - extracted filter and schematic
   * - reenable_step (own row), lasting step of the filter voltage 20 cycles after EN rises, clocks running
     - at most 2 mV
     - 0.83 mV
     - slow
     - extracted blocks
   * - reenable_peak (own row), peak VCP excursion from EN falling to 20 cycles after it rises
     - at most 10 mV
     - 7.33 mV
     - slow
     - extracted blocks
   * - trim_residual (own row), mean and 3 sigma of (I_UP - I_DN)/ICP at VDD/2 with the code found at 27 C and 3.3 V, 30 samples
     - within +-0.3 %
     - -0.117 % to 0.123 %
     - tt
     - extracted blocks, mismatch models
   * - trim_held (own row), the same with the code held, worst of -40 and 125 C at 3.3 V and of 3.0 and 3.6 V at 27 C
     - within +-0.6 %
     - -0.457 % to 0.534 %
     - tt
     - extracted blocks, mismatch models
   * - trim_window (own row), worst \|I_UP - I_DN\| / ICP over the window with the code held, every sample
     - at most 2 %
     - 0.93 %
     - tt, sample 19
     - extracted blocks, mismatch models
   * - trim_step (own row), worst departure of a trim step from 0.125 % of ICP
     - at most 20 %
     - 4.2 %
     - slow
     - extracted blocks
   * - trim_mismatch_sys (signoff/cp_trim.toml), mismatch_sys with the drawn trim at code zero alone
     - at most 2 %
     - 0.72 %
     - fast, 125 C, 3.6 V
     - extracted trim, other blocks schematic

The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and date
   * - A
     - ``bash .ci/run`` in a clean clone, which runs ``make test`` (pytest, then
       ``signoff run`` on each configuration in signoff/), on 2026-12-22, 37.8 min on
       8 cores shared with a second clean-clone run, 148.0 CPU-minutes; SIGNOFF OPEN for walltowall_cp with only reenable_peak open, SIGNOFF
       PASS for cp_core, cp_bias and cp_buffer. The circuit before the ready timer,
       the VBN clamp and the buffer's input filter; the model's predictions below
       are from this run, and run E read the same net charges.
   * - E
     - ``bash .ci/run`` in a clean clone on 2026-12-23, the present circuit, 22.7 min
       alone on 8 cores, 157.2 CPU-minutes; SIGNOFF PASS for walltowall_cp, cp_core,
       cp_bias and cp_buffer
   * - F
     - the same as run E after the disable, re-enable and supply decks went to a
       0.5 ns print step (design note 25), 23.2 min, 158.2 CPU-minutes; SIGNOFF PASS
       for every configuration, every figure as in run E to the digits given here
       but reenable_step (0.83 mV in run E)
   * - G
     - ``bash .ci/run`` in a clean clone of the macro with cp_trim drawn on
       2026-12-23, 26.2 min alone on 8 cores, 179.6 CPU-minutes (design note 29);
       SIGNOFF PASS for walltowall_cp, cp_core, cp_bias, cp_buffer and cp_trim
   * - H
     - ``bash .ci/run`` in a clean clone of the present macro on 2026-12-23, after
       trim_held moved to its own held points, 26.6 min alone on 8 cores, 180.0
       CPU-minutes; SIGNOFF PASS for walltowall_cp, cp_core, cp_bias, cp_buffer and
       cp_trim, every figure as in run G but trim_held
   * - I
     - ``bash .ci/run`` in a clean clone of the present macro on 2026-12-23, after the
       layout scripts' MOS measurement became one class (every GDS identical), 21.8
       min alone on 8 cores, 151.3 CPU-minutes; SIGNOFF PASS for every
       configuration, every figure as in run H
   * - J
     - ``signoff run --release`` on every configuration in a clean clone on 2026-12-23,
       every block drawn, UPB pull-down 13.8/0.6, before the re-enable course of
       design note 34; SIGNOFF PASS for pfd, cp_core, cp_bias, cp_buffer, cp_trim,
       cp_filter and cp_top, SIGNOFF FAIL for walltowall_cp on reenable_step (2.18 mV
       at slow)
   * - K
     - ``bash .ci/run`` in a clean clone of the present macro on 2026-12-23, 37.5 min
       on 8 cores shared with the crossings record, 233.9 CPU-minutes; SIGNOFF PASS
       for every configuration
   * - L
     - ``PATH=/usr/bin:/bin bash .ci/run`` in a clean clone of the last commit with the
       locked limits beside it, on 2026-12-23, after the PCell-library fix of design
       note 36, 27.6 min alone on 8 cores, 199.6 CPU-minutes; SIGNOFF PASS for every
       configuration, every figure as in run K
   * - M
     - ``PATH=/usr/bin:/bin bash .ci/run`` in a clean clone of the last circuit with
       the locked limits beside it, on 2026-12-24, with the main-clock PLL's
       configuration, 47.5 min on 8 cores shared with the first lock record,
       275.3 CPU-minutes; SIGNOFF PASS for every configuration of the macro, with its
       figures as in run L, and SIGNOFF FAIL for pll_top, whose loop bench at two
       corners passed its 30-minute limit under that load and gave no value. The pass
       is therefore not green.
   * - N
     - ``signoff run signoff/pll_top.toml`` alone on 8 cores in the clone of run M,
       on 2026-12-24, 13.3 min, 57.1 CPU-minutes; SIGNOFF PASS for pll_top, 13 of 13
       rows, and the vco fault caught. The figures of sections 11.2 and 11.3 and the
       plot are from this run.
   * - U
     - ``make pll-lock`` on 2026-12-24 with the 300 uA buffer output stage, six runs
       at a time on 8 cores, outside CI (doc/pll_lock.rst, section 11.4); every
       figure of the first lock record as before but the supply, 0.11 mA higher, and
       offsets within 0.1 ps
   * - Q
     - ``bash .ci/run`` in a clean clone of the macro with the 300 uA buffer output
       stage, on 2026-12-24, 42.5 min alone on 8 cores, 321.8 CPU-minutes (308.8 in
       365 ngspice runs, longest 6.47); SIGNOFF PASS for every configuration of the
       macro, every figure as in run S, and SIGNOFF FAIL for pll_top, whose loop
       bench at fast stopped in the loop model (design note 44)
   * - S
     - ``bash .ci/run`` in a clean clone of the last circuit on 2026-12-24, after the
       loop model's fix of design note 44, 43.0 min alone on 8 cores, 323.1
       CPU-minutes (310.0 in 365 ngspice runs, longest 6.65); SIGNOFF PASS for every
       configuration, pll_top included, with 13 of 13 rows met and the vco fault
       caught. The plots of sections 6 and 11 are drawn from this run's folders.
   * - T
     - ``signoff sim signoff/walltowall_cp.toml trim --corner slow`` and ``--corner
       fast`` on 2026-12-24, 30 samples each, outside CI (section 9.5)
   * - R
     - ``make reference-range`` on 2026-12-24, outside CI (doc/reference_range.rst)
   * - B
     - ``signoff sim crossings/walltowall_cp.toml supply --corner sf,fs`` on
       2026-12-22 (supply current 0.887 mA at both, start check passed)

5 Model
=======

The model (walltowall/model.py) takes its parameters from block runs at one corner
and predicts the macro's net charge per cycle, static phase offset, VCP ripple and
output noise over the window. The model bench (walltowall/model_bench.py) makes
those runs and the comparison at each sign-off corner.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - Block run
   * - I_UP(VCP), I_DN(VCP)
     - the sources bench's circuit (cp_bias, cp_core, cp_buffer, cp_trim at code
       zero), DC sweep of VCP
   * - UP and DN widths
     - pfd with REF = FB, loaded by cp_core with its bias and buffer; the UP width is
       the low time of UPB and the DN width the high time of DN, the gates of the
       two output switches
   * - injected charge
     - cp_core with its bias and buffer, UPB and DN driven by pulses of one width
       with the pfd's edges, UP and DNB with the pfd's offsets from them, VCP held
       at five points; the static mismatch charge is taken off
   * - loop filter
     - cp_filter's admittance from 1 kHz to 1 GHz, fitted with R, C1 and C2
   * - noise density
     - .noise of the sources bench's circuit with both sources on, at 1 MHz

With w_UP and w_DN the two widths, Q_inj the injected charge and T the reference
period, the model computes the following, at each VCP.

* Net charge per cycle at zero phase error,
  Q0 = I_UP w_UP - I_DN w_DN + Q_inj.
* Charge at a phase error t (REF leading is positive),
  Q = Q0 + K t, where the gain K is I_UP for t > 0 and I_DN for t < 0, or a gain
  that a loop model hands in.
* Static phase offset, the error at which Q is zero, t_spo = -Q0 / K.
* Offset of a random mismatch m of one part, a share of ICP that the sources run
  does not hold, t_m = -m ICP t_rst / K, untrimmed or as left by the trim. The bench
  prints it for m = 1 % at VDD/2 (offset_per_pct): -14.1 ps at tt, -21.5 ps at
  slow, -14.8 ps at slow_cold and -10.0 ps at fast (run S). Section 9.5 applies it
  to the trim's figures.
* Ripple, the peak-to-peak VCP over one cycle at lock. The UP and DN pulses at the
  static phase offset, with Q_inj at the end of the reset pulse and the mean current
  taken off, drive Z(s) = (1 + s R C1) / (s (C1 + C2) + s^2 R C1 C2) of the fitted
  filter (scipy.signal) for six cycles.
* Output noise, an estimate from .noise, since ngspice has no periodic noise
  analysis. The density with both sources on is scaled by the root of the share of
  the period in which a source is on, (t_rst + \|t_spo\|) / T.

The bench then simulates the whole macro at the same five points (the qnet deck)
and prints the worst difference of the net charge. No result of the whole macro is
a model input. The predictions of run S are listed below. The charges are the worst
over the window, with their sign, and the offset is given over the window.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 12 10 12 11 11

   * - Corner
     - t_rst (ns)
     - w_UP - w_DN (ps)
     - Q0 model (fC)
     - Q0 transistors (fC)
     - difference (fC)
     - offset (ps)
     - ripple (mV)
     - noise (pA/rtHz)
   * - tt
     - 1.412
     - +8.7
     - +1.10
     - -1.19
     - 1.07
     - -11.0 to 2.2
     - 0.57
     - 1.32
   * - slow
     - 2.147
     - +2.5
     - +4.76
     - +3.95
     - 0.81
     - -47.6 to -19.5
     - 2.29
     - 1.71
   * - slow_cold
     - 1.480
     - +26.8
     - +2.34
     - +1.22
     - 1.12
     - -23.4 to -15.8
     - 1.11
     - 1.27
   * - fast
     - 1.004
     - +6.6
     - -2.09
     - -3.42
     - 1.38
     - 13.7 to 20.8
     - 1.20
     - 1.06

The offset is negative, REF lagging FB, where the net charge is positive. With the
reset delay of design note 30 and the UPB pull-down centred on the macro with every
block drawn, the offset lies within 11 ps over the window at typical, and spans
-47.6 to -19.5 ps at slow, -23.4 to -15.8 ps at slow_cold and 13.7 to 20.8 ps at fast,
so the aim of 10 ps is missed at those corners. The model's net charge stands 0.8 to
1.4 fC from the transistors', against 0.4 to 0.5 fC with the pfd as a schematic (run
A). The ripple and noise columns are the worst over the window. The filter fitted at
each corner, now the extracted filter, ranges from 8.91 kOhm, 18.07 pF and 1.83 pF at
fast to 11.20 kOhm, 22.07 pF and 2.23 pF at slow.

6 Typical characteristics
=========================

Every curve below is drawn by ``make plots`` (doc/plots.py) from the run folders of
run S.
The first figure shows I_UP and I_DN over VCP and their systematic mismatch at each
corner (sources bench, extracted blocks).

.. image:: sources.png

The next figure shows the charge per cycle of the chain bench's free-filter macro at
VCP = VDD/2 over its phase steps.

.. image:: charge.png

The gain of every phase step of the chain bench, at the three VCP points, after the
zero-error charge of its run is taken off, is shown next.

.. image:: chain.png

The model's static phase offset over VCP, and its net charge at zero phase error
beside the transistors', are shown next.

.. image:: model.png

7 Layout
========

Every block is drawn, each by its own klayout.db script in layout/ from the kit's
PCells, with routing placed by hand in Metal1 to Metal4 (the MIM plates in Metal5 and
TopMetal1). Each script reads or checks its sizes against the block's SPICE file.
layout/cp_top.py then places the six block GDS as cells of the macro and joins them
with hand-placed straps, and writes the macro's LEF from the same shapes. Each block
and the macro have no DRC error in the kit's KLayout deck and match their schematics
in LVS, each in its own configuration (run S). The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Cell
     - Size
     - Area
     - LVS
   * - pfd
     - 81.1 um x 100.9 um
     - 8,179 um2
     - 100 devices, 9 ports
   * - cp_core
     - 108.7 um x 143.0 um
     - 15,547 um2
     - 39 devices, 14 ports
   * - cp_bias
     - 92.1 um x 125.2 um
     - 11,531 um2
     - 30 devices, 9 ports
   * - cp_buffer
     - 124.4 um x 133.0 um
     - 16,546 um2
     - 38 devices, 8 ports
   * - cp_trim
     - 224.4 um x 52.4 um
     - 11,751 um2
     - 86 devices, 12 ports
   * - cp_filter
     - 158.0 um x 121.0 um
     - 19,118 um2
     - 6 devices, 2 ports
   * - cp_top, the macro cell
     - 429.2 um x 302.3 um
     - 129,750 um2
     - 299 devices, 13 ports

7.1 cp_core
-----------

``layout/cp_core.py`` places the kit's
nmosHV, pmosHV, rppd, ptap1 and ntap1 PCells from one table of sizes, which it checks
against spice/cp_core.spice, and routes them by hand in Metal1 to Metal3. The core
measures 108.7 um by 143.0 um (15,547 um2). It has no DRC error in the kit's KLayout
deck, and its layout matches the schematic in 39 devices and 14 ports (run S,
signoff/cp_core.toml). The drains of the UP and DN bottom units, UPSUM and DNSUM,
are pins on their own Metal3 tracks at the core's edge, where the trim joins them.

The arrangement is listed below, NMOS at the bottom and PMOS at the top.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Group
     - Arrangement
   * - NMOS bottom units (4 replica R, 4 copy C, 4 DN sink O, each 40/2)
     - two rows, R C O O C R over O C R R C O, dummies at both row ends, every group
       centred on the array
   * - PMOS bottom units (4 replica R, 4 UP source O, each 60/1)
     - two rows, R O O R over O R R O, dummies at both row ends
   * - switches, dummy switches and cascodes
     - one column a branch (replica, output, idle, copy), each switch under its own
       cascode, twins side by side in one orientation
   * - copy-stack resistor (rppd, 34 sq)
     - along the right side of the ptap ring
   * - taps
     - a ptap ring around the NMOS and an ntap ring around the PMOS, each with one
       strip inside

Extraction gives capacitance only, so the layout script sums the resistance of each
group's source route from its own shapes and the kit's sheet and via resistances.
The largest difference between groups that share a mirror is 0.142 Ohm (NMOS) and
0.076 Ohm (PMOS), which the routes bench turns into a current error of 0.017 %
(route_error, at most 0.2 %).

.. image:: cp_core_layout.png

7.2 cp_bias
-----------

The NMOS row (the ready logic and the VBN clamp, enable inverter, pull-downs, the
three 10 uA sinks XNA, XNB and XNI side by side in one orientation between dummies,
and the NMOS generator XMCN) faces
a ptap strip and the VSS rail. The mirrored PMOS row (pull-ups, the mirror pair XPD
and XPB between dummies, and the PMOS generator XMCP) faces an ntap strip and the
VDD rail under one NWell, with the 0.5/30 timer source XTP at its left end. The
timer's MIM sits over the risers at the left end of the NMOS band. Each generator's
rppd sits beside its MOS, drawn as five
straight segments of 19.2 um joined in Metal1, which extract about 1.1 % above the
schematic's single resistor (design note 19). The decoupling MIMs sit beyond the
rails, those of VBN and VBNC below the NMOS row and those of VBP and VBPC above the
PMOS row. bias_mismatch_sys, the systematic mismatch with the drawn bias and the
other blocks as schematics, is 0.70 % at its worst (fast, 125 C, 3.6 V; limit 2 %,
run S).

.. image:: cp_bias_layout.png

7.3 cp_buffer
-------------

Both input pairs are common-centroid quads of two rows, D A B D over D B A D, with
shorted dummies at the row ends and both rows facing the same way, so each half is
wired like its partner. The summing stage's matched pairs sit side by side in one
orientation, the NMOS and PMOS summing rows face each other across the well edge, and
the Miller capacitor and its zero resistor sit beside the output stage. The input
filter sits right of the NMOS quad: its rppd as twelve 8 um segments with both heads
on the bottom channel, its 1 pF MIM beside them, and the switch XS_IN at the end of
the quad's second row, a few um from the MIM's bottom plate.
buffer_pm_drawn, the phase margin with the drawn buffer and the other blocks as
schematics, is 68.4 deg at its worst (slow; limit 55 deg, run S). The routing was
arranged for it (design note 20). The class-A output source carries 300 uA, so the
output sink keeps 200 uA or more while it sources the DN sink's 100 uA with UP alone
steered to VCP, the state of least margin (design note 43). The margin over the
whole window at both supply and temperature ends is recorded in doc/pm_sweep.rst.

.. image:: cp_buffer_layout.png

7.4 cp_trim
-----------

Each side's 31 unit devices stand in one row, the legs in the order 4, 3, 2, 1, 0
with a dummy unit at each end, so every leg's units are adjacent and its drain strap
is short. The DN row (NMOS units 0.4/4.4) sits over a ptap strip and the VSS rail,
the UP row (PMOS units 1/3) under the VDD rail and an ntap strip in one NWell, and
both rows end at the right edge in their leg switches and side switch, beside the
UPSUM and DNSUM pins. The six code inverters fill a short row of their own above.
Every pin is on the right edge, towards the core. The block measures 224.4 um by
52.4 um (11,751 um2), and 3,000 um2 at its top left are unused. trim_mismatch_sys,
the systematic mismatch with the drawn trim on the core's sum nodes at code zero and
the other blocks as schematics, is 0.72 % at its worst (fast, 125 C, 3.6 V; limit 2 %,
run S).

.. image:: cp_trim_layout.png

7.5 pfd
-------

``layout/pfd.py`` draws one half of the detector (input inverter, edge gate, arm and
clear latches, output gate, detect tap, buffer, split, predrivers, output stage and
cross-couple) once, in a cell of its own, and places it twice: the UP half above the
axis and the DN half as its mirror image below. UP and DN therefore see the same
wiring. The halves differ in one device, the pull-down of the complement output
(Xup_c3_n 12.7/0.6 against Xdn_c3_n 8/0.6), which is the half's one parameter; the
script reads both halves from spice/pfd.spice and stops if any other pair differs in
size or nets. The reset section lies on the axis: the two NAND gates, the rppd and
MIM of the reset delay and the reset driver, with rstb in one straight Metal4 trunk
from half to half. REF, FB and EN enter on the left edge, UP, UPB, DN and DNB leave
on the right edge towards the core, and the Metal3 supply rails run the full width.
pfd_qnet, the net charge with the drawn pfd and the other blocks as schematics, is
3.42 fC at its worst (fast; limit 15 fC, run S), and pfd_width, the UP-DN width
difference, lies from 1.9 to 26.3 ps (limits -40 and 60 ps).

.. image:: pfd_layout.png

7.6 cp_filter
-------------

The ripple capacitor sits at the foot of the left column with the zero resistor, one
straight 77 um rppd, above it, and the four integrating capacitors fill a 2 x 2 array
to the right. Every bottom plate is one Metal5 sheet that reaches the VSS rail along
the bottom edge, and the top plates join in TopMetal1. VCP and VSS leave on the left
edge in Metal3, and nz is labelled, so that the benches' .ic lines and start checks
find it in the extracted filter. filter_network_error, the worst difference of R, C1
and C2 fitted to the extracted filter against the schematic's at the same corner, is
0.73 % (fast; limit 3 %, run S). The extracted wiring adds about 13 fF at VCP, which
is the largest of the three differences.

.. image:: cp_filter_layout.png

7.7 Macro cell
--------------

The floorplan of cp_top is shown below. The west column holds cp_trim at the bottom,
cp_bias and then the pfd, with their ports facing the channel to cp_core in the
middle. East of the core, the filter (turned by 270 degrees) sits under cp_buffer,
and the VCP strap runs between them from the core's output to the pin on the east
edge. No logic strap comes within about 17 um of VCP. VDD and VSS are 6 um Metal4
buses along the top and bottom edges, with 3 um trunks and 5 um straps to the
blocks' rails. A strip 60 um wide along the east edge (x from 369.2 to 429.2 um) is
left free for the VCO that closes the loop, crossed only by the VCP strap and the
supply buses. The LEF (build/lef/cp_top.lef, written by ``make layout``) gives the
size, each pin on its layer, and an OBS over the whole outline on Metal1 to
TopMetal1. top_qnet, the net charge of the macro extracted as one cell with its
wiring, is 4.14 fC at its worst (slow; limit 15 fC, run S).

.. image:: cp_top_layout.png

The wires between the blocks were taken from the macro's extraction, each net's
capacitance less the blocks' own, and stand in spice/cp_top_wires.spice, which the
benches that simulate the blocks one by one load in place of the estimates that
stood there before. The list below compares them.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Net
     - Extracted (fF)
     - Estimate (fF)
     - Route
   * - UP, UPB, DN, DNB
     - 23.8, 23.6, 26.9, 23.2
     - 15 each
     - pfd to the switch gates
   * - IREF (VBN), VBNC, VBP, VBPC
     - 34.5, 15.1, 40.3, 17.9
     - 20 each
     - bias rails along the core
   * - IBUF, VIDLE, VCP
     - 37.3, 13.1, 20.1
     - 10, 15, 30
     - buffer, idle branch, filter
   * - EN, RDY
     - 56.2, 51.6
     - 20, 10
     - west column to the buffer and the pfd
   * - UPSUM, DNSUM
     - 57.5, 39.9
     - 8 each
     - core to the far end of cp_trim (design note 32)

8 Logic view of the PFD
=======================

rtl/pfd.sv describes the PFD for digital simulation of the detector PLL. REF rising
sets UP, FB rising sets DN, both set clear both after the reset delay, and EN low
holds both clear. UPB and DNB are the complements. The reset delay of the transistor
PFD at typical (1.4 ns) is modelled in simulation only, and synthesis reads the
plain reset logic.

tb/pfd_tb.sv checks the view against a reference model of its own over directed and
random phase sequences (REF leading and lagging, equal edges, missing edges, EN
toggling, EN falling during a pulse), with a fixed seed and 4000 random cycles.
tb/pfd_reset_tb.sv starts from unknown state, applies EN low and counts every output
that is unknown at each check. flow/run.sh takes rtl/pfd.sv through the kit's stock
OpenROAD flow for ihp-sg13g2 with its slow and fast Liberty corners, REF and FB as
20 MHz clocks and a 5 % timing derate, and reads the slack of the routed result with
one corner loaded at a time. The results of run A are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Run A
   * - testbench failures (43020 checks)
     - 0
     - 0
   * - unknown outputs in the reset test (1024 checks)
     - 0
     - 0
   * - worst setup slack (EN to a flip-flop's reset, slow Liberty)
     - at least 0 ns
     - 39.28 ns
   * - worst hold slack (flip-flop output to the reset pins, fast Liberty)
     - at least 0 ns
     - 0.15 ns
   * - routing and DRC violations
     - 0
     - 0

9 Application notes
===================

9.1 Loop filter
---------------

The filter is on chip: 10 kOhm of rppd (38.5 squares at 2 um) in series with 20 pF
of cap_cmim, shunted by 2 pF. Its zero lies at 0.80 MHz and its second pole at
8.8 MHz at typical. The rppd moves by about 10 % and the cap_cmim by 10 % with their
corners, and the model takes the filter's values from the corner. VCP drives the
VCO's control input directly, and any load on VCP adds to the 2 pF.

9.2 Power-down
--------------

EN low holds the PFD in reset, pulls VBN and VBNC to VSS and VBP and VBPC to VDD,
and turns the buffer off. Both currents then stop and VCP is high-impedance, so the
filter holds the control voltage. The disable and powerup benches hold the mean VCP
current below 5 nA (section 4). On the 22 pF filter that limit moves VCP by at most
0.23 V per ms, and the worst figure, 2.61 nA, by 0.12 V per ms, so the time held in
power-down sets how far the loop must relock. After EN rises the currents settle
within 1 % in the startup figure of section 4. EN may be held low through a supply
ramp.

EN reaches the PFD through RDY, which cp_bias raises 0.3 to 0.9 us after EN rises
and drops within 2 ns of EN falling. Until then the PFD stays in reset, a diode on
VBN keeps the bias from overshooting as it starts, and the buffer's reference input
is held on 1 pF behind 50 kOhm, so the kick of its input stage reaches VCP slowly
(design note 23). Taking EN low and high again while the clocks run moves VCP by at
most 7.33 mV (reenable_peak, slow) and leaves the filter within 0.83 mV of its course
20 cycles later (reenable_step, slow). That course drifts by the net charge of each
cycle only once RDY has risen (design note 34). The first correction after EN rises comes
with RDY, so a loop relocks from that time.

The buffer's input capacitor floats while RDY is high and is grounded again when EN
falls, so it then draws from VCP 1 pF times the move of VCP since RDY last rose. On
the 22 pF filter that is 4.4 % of the move, 38.6 mV after a move from 0.5 V to
1.381 V in a scratch deck of the macro on its free filter at typical (design note
41), with VCP read 0.5 us after EN fell. The reenable figures above cycle EN at the
VCP where RDY rose and do not include it. The fix is open in signoff/pending.

9.3 Reference current
---------------------

IREF sinks the reference at the gate of the NMOS replica, about 0.75 V at 100 uA.
ICP equals IREF by design, so the gain of the detector and pump scales with the
reference. The benches feed IREF from a 100 uA source on the same supply with 10
MOhm across, clamped to VDD by a kit diode, as a reference that shares the supply
behaves. While EN is low the bias pulls IREF to near 0 V, so the reference must
work into 0 V.

Every row of section 4 is signed off at 100 uA. The mismatch_sys and icp_deviation
limits also hold from 80 to 150 uA at every sign-off corner, in the reference-range
record (doc/reference_range.rst, ``make reference-range``, run R), which ran 50, 80,
100, 120 and 150 uA on the extracted core, bias and buffer. The worst figures per
current are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - IREF
     - mismatch_sys (at most 2 %)
     - icp_deviation (at most 3 %)
     - Result
   * - 50 uA
     - 2.70 % (fast, 125 C, 3.6 V)
     - 1.00 % (fast)
     - mismatch_sys missed
   * - 80 uA
     - 1.07 % (fast, 125 C, 3.6 V)
     - 0.66 % (fast)
     - met
   * - 100 uA
     - 0.70 % (fast, 125 C, 3.6 V)
     - 0.52 % (fast)
     - met
   * - 120 uA
     - 0.56 % (fast, 125 C, 3.6 V)
     - 0.42 % (fast)
     - met
   * - 150 uA
     - 0.78 % (slow, 125 C, 3.6 V)
     - 0.74 % (slow)
     - met

The cascode-gate generators drop 10 uA through their rppd, a current copied from
IREF, so the VDS of the bottom devices follows IREF (0.14 V at 50 uA, 0.34 V at
150 uA) while their saturation voltage falls less. Below about 80 uA the bottom
devices leave saturation at 125 C and the mismatch between the replica and the
output stacks grows, and at 150 uA the DN cascode starts to leave saturation at
VCP = 0.5 V (design note 28). Nothing was run between 50 and 80 uA or above 150 uA.

9.4 Simulating the macro in a loop
----------------------------------

At zero phase error, between pulses both sources steer to the idle branch, so VCP on
a free filter is a node with no DC path. An operating point must be given to it,
and ngspice's own stepping fails at the cold corners on the floating switch nodes.
These settings reached an operating point at every sign-off corner and at sf and fs.

* Load the kit's models and the cells as the sign-off header does, and set
  ``.options method=gear reltol=1e-4 rshunt=1e12``. The shunt of 1 TOhm from every
  node lets the operating point converge at slow_cold; it draws at most 3.6 pA.
* Set the filter's two nodes with ``.ic v(vcp)=V v(xdut.xfilter.nz)=V``, V inside the
  window (nz is a labelled net of the drawn filter, so the line holds for the
  extracted filter too), and start the transient without uic, so the operating point is solved with
  VCP held there.
* Ramp nothing. The supply, EN, REF and FB can start at their levels, with REF and
  FB low.

ngspice falls back to a transient operating point when gmin and source stepping
fail, and that start drops the .ic values without an error. A run must therefore
write VCP and the filter's inner node at t = 0 and compare them with V: the chain
and supply benches do so and fail when either is more than 5 mV away
(walltowall/figures.py, check_start). The supply bench passed that check at sf and
fs (run B).

9.5 Trimmed mode
----------------

The random UP/DN mismatch of one part, up to 2.2 % at three sigma (mismatch_random),
sets a static phase offset of about t_rst times that share, 30 ps at typical
(section 5). cp_trim adds unit currents to the UP or the DN sum node of the core:
each unit is a long device on the bottom devices' gate, so it follows them over
temperature and IREF, and each bit is 1, 2, 4, 8 or 16 units behind one series
switch, so the code is monotonic. The code is found once at test and held in the
part's fuses or registers. The code table is below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Code
     - Pins
     - Current added
   * - 0
     - all low
     - none
   * - +n, n = 1 to 31
     - TSIGN high, n on TRIM4 to TRIM0
     - n units to UP, raising (I_UP - I_DN)/ICP by about n x 0.125 %
   * - -n, n = 1 to 31
     - TSIGN low, n on TRIM4 to TRIM0
     - n units to DN, lowering it by about n x 0.125 %

The measured steps at each corner, with no mismatch models, are listed below
(trim_steps bench, run S). The least step, the step into TRIM4 and the mean step to
full scale of each side stay within the 20 % that the search allows (trim_step).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Least step, UP
     - Least step, DN
     - Step into TRIM4, UP / DN
     - Full scale, UP
     - Full scale, DN
     - Worst departure
   * - tt
     - 0.123 %
     - 0.127 %
     - 0.123 / 0.126 %
     - 3.82 %
     - 3.94 %
     - 2.0 %
   * - slow
     - 0.125 %
     - 0.130 %
     - 0.124 / 0.127 %
     - 3.87 %
     - 4.01 %
     - 4.2 %
   * - slow_cold
     - 0.126 %
     - 0.127 %
     - 0.125 / 0.126 %
     - 3.89 %
     - 3.94 %
     - 1.8 %
   * - fast
     - 0.120 %
     - 0.126 %
     - 0.120 / 0.124 %
     - 3.73 %
     - 3.88 %
     - 3.8 %

The full scale is the share moved by code +31 or -31 from code zero; nominally
3.875 %.

The trim is found at 27 C and 3.3 V with VCP at VDD/2. The trim bench
(walltowall/trim_bench.py) runs the search as a test would, one mismatch sample at
a time. It reads (I_UP - I_DN)/ICP with the code at zero, takes the code nearest to
cancelling it on the nominal step, measures that code and both neighbours, and keeps
the one with the least residual. It then holds the code and reads the share again
at VDD/2 at -40 and 125 C (3.3 V) and at 3.0 and 3.6 V (27 C), the held points of
trim_held, and over the whole window at 3.0 and 3.6 V, each at -40 and 125 C, the
points of mismatch_sys. At VDD/2 these last four, where supply and temperature move
together, are given as well. The figures over 30 samples are below (run S).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 30 samples at tt
     - Mean +- 3 sigma
     - Samples
     - Limit
   * - untrimmed (I_UP - I_DN)/ICP at the trim point
     - -2.07 % to 2.16 % (mismatch_random)
     - -1.92 % to 1.24 %
     - within +-6 %
   * - residual at the trim point (trim_residual)
     - -0.117 % to 0.123 %
     - -0.053 % to 0.071 %
     - within +-0.3 %
   * - held, worst of the four held points (trim_held)
     - -0.457 % to 0.534 %
     - -0.240 % to 0.461 %
     - within +-0.6 %
   * - held at VDD/2, worst of 3.0 and 3.6 V each at -40 and 125 C
     - -0.516 % to 0.597 %
     - -0.263 % to 0.484 %
     -
   * - trimmed window, worst sample (trim_window)
     - 0.93 %
     - 0.53 % to 0.93 %
     - at most 2 %

The codes chosen ran from -10 to +16. Run T took the same search at the slow
(ss, slow passives) and fast (ff, fast passives) corners, the trim point again at
27 C and 3.3 V, outside CI, with the results below (mean +- 3 sigma of 30 samples).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt (run S)
     - slow (run T)
     - fast (run T)
   * - residual at the trim point
     - -0.117 % to 0.123 %
     - -0.117 % to 0.136 %
     - -0.116 % to 0.106 %
   * - held (trim_held's points)
     - -0.457 % to 0.534 %
     - -0.408 % to 0.496 %
     - -0.371 % to 0.548 %
   * - held at VDD/2, supply and temperature moved together
     - -0.516 % to 0.597 %
     - -0.467 % to 0.563 %
     - -0.402 % to 0.609 %
   * - trimmed window, worst sample
     - 0.93 %
     - 0.78 %
     - 1.02 %

The residual and the held figures meet their targets at all three processes. Where
supply and temperature move together, the fast process exceeds 0.6 % at 3.6 V and
125 C, where the drift of the mismatch with temperature is largest; that point is
outside the held target, which the specification of the trim sets at -40 and 125 C
at the trim supply.

A held code leaves what the trim cannot follow: the quantisation (at most
0.0625 %), the legs' own mismatch, and the drift of each part's mismatch with
temperature, since the mismatch of the bottom devices follows their gm/ID. The
trimmed offset is correspondingly smaller, about 14.1 ps for each percent of
mismatch at typical (offset_per_pct of the model, run S), so 7.5 ps at the held
three-sigma figure and 1.7 ps at the trim point, against 30.5 ps untrimmed. A leg
adds a current that does not follow VCP, so the spread of the systematic mismatch
over the window stays, and the window with the code applied stays within the 2 % of
mismatch_sys (trim_window). With EN low, VBN and VBP turn every leg off; the disable bench at slow
read 1.37 nA with the code at -31 and 1.73 nA at +31 against 1.37 nA at zero, within
the 0.4 nA that the solver alone moves that figure (design note 29).

10 Changes from the 350 nm design
=================================

The technique follows the wide-operating-range cascode charge pump of "A Charge
Pump Circuit in a Phase Locked Loop for a CMOS X-Ray Detector" (J.-S. Hwang, Y.-M.
Lee, J.-M. Cheon, 2020), sections 2.3 and 3. There every mirror and source device
had one size per type (PMOS 90/0.35 um, NMOS 30/0.45 um, five fingers each), and the
simulated window at 3.3 V was 0.4 V to 2.5 V with 3.84 % of current mismatch (Table
2). The table lists what changed on sg13_hv and why.

.. list-table::
   :header-rows: 1
   :widths: 16 20 30 34

   * - Item
     - 350 nm design
     - walltowall_cp
     - Reason
   * - bottom device length
     - 0.35 um (P), 0.45 um (N)
     - 1 um (P), 2 um (N), 240 and 320 um2
     - sg13_hv has little output resistance below 1 um, and the random-mismatch row
       needs the area
   * - cascode length
     - as the bottom devices
     - 0.5 um (P), the kit's floor for a full 3.3 V across the device, and 1 um (N)
     - small gate area, because the charge on the cascode source node reaches VCP on
       every pulse, except in the NMOS cascodes, which need the output resistance
   * - cascode bias point
     - one size for all devices
     - VGS of a tenth-size cascode plus 10 uA in 24.7 kOhm of rppd, so each bottom
       device sits at a VDS of 0.25 V
     - sets the bottom devices just past saturation at every corner, whatever the hv
       threshold
   * - steering
     - current steering with a unity-gain buffer on the idle branch
     - switches below the cascodes, always-on twins in the replica stacks, half-size
       dummy switches
     - no node moves between VCP and VIDLE, and the switch charge cancels at the
       cascode sources
   * - output window
     - 0.4 V to 2.5 V at 3.3 V
     - 0.5 V to VDD-0.5 V at 3.0 V, 125 C and the slow process
     - the wide-swing bias keeps the hv threshold (0.6 to 0.75 V) out of the headroom

11 Main-clock PLL
=================

The macro closes the detector's main-clock PLL, the specification's later work.
pll_top holds cp_top, a ring VCO (vco) and a divider by 8 (divider) on the same
supply and sg13_hv devices. REF is 20 MHz and CLK, the counter clock of the
column-parallel converters, is 160 MHz. The loop filter is the macro's own. The vco
and divider are schematics, not yet drawn, and pll_top carries estimated wire loads
on CLK (10 fF), FB (50 fF), VCP (5 fF) and IREF (50 fF), so the rows of this section
stand on the schematics of the vco and divider (signoff/pending lists their layouts
and the jitter budget).

::

    REF ──► cp_top ──────────── VCP ──┬──────────► VCP (test only, unloaded)
    EN  ──►   │ FB ◄───┐              │
    IREF ─►───┼─ IREF ─┼──► vco ◄─────┘
              │        │     │ CLK
              │        └─ divider ◄──┴──────────► CLK (160 MHz)

11.1 Pins
---------

pll_top has the pins below. The trim pins are those of the macro.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - REF
     - in
     - 20 MHz CMOS reference clock
   * - EN
     - in
     - high enables the macro, the vco and the divider; low stops the ring with CLK
       low, holds the divider in reset with FB low, and leaves VCP high-impedance
   * - IREF
     - in
     - 100 uA reference current into the macro; the vco copies 15 uA from it
   * - TRIM0 to TRIM4, TSIGN
     - in
     - static trim code of the macro (section 9.5)
   * - CLK
     - out
     - 160 MHz CMOS main clock in lock
   * - VCP
     - analog
     - control voltage, for test only; it must stay unloaded, since 1 pF on it costs
       about 3.5 degrees of phase margin
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V

11.2 VCO and divider
--------------------

The vco sums 15 uA copied from IREF and the current of a 16/0.6 NMOS on VCP over
38 kOhm of rppd into a PMOS diode, so f = f0 + Kv (VCP - VGS). A PMOS and an NMOS
mirror starve five inverters 1:1, and three inverters square the ring into CLK.
EN low pulls both mirror gates off, opens the control resistor and holds one ring
node high, so CLK rests low and no current flows. The divider is three static
master-slave toggle flip-flops in a ripple chain, held in reset while EN is low.
The vco bench (benches/vco.sp) holds VCP from a source behind the filter's zero
resistor and ripple capacitor at 0.5 V, 0.9 to 2.1 V, VDD-0.5 V and VDD, with the
divider on CLK and the pfd's FB input on the divider, and IREF from the macro's own
bias and core. The table gives its figures at each corner (run S).

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow
     - slow_cold
     - fast
   * - vco_f_low, CLK at VCP = 0.5 V (MHz)
     - at most 110
     - 76.6
     - 97.3
     - 99.4
     - 62.5
   * - vco_f_high, CLK at VCP = VDD-0.5 V (MHz)
     - at least 220
     - 316.8
     - 282.6
     - 314.4
     - 326.9
   * - CLK at VCP = VDD (MHz)
     - none
     - 348.7
     - 302.6
     - 349.0
     - 367.3
   * - VCP at 160 MHz (V)
     - 0.8 to VDD-0.8
     - 1.412
     - 1.203
     - 1.217
     - 1.628
   * - vco_gain at 160 MHz (MHz/V)
     - 90 to 145
     - 111.8
     - 103.7
     - 123.4
     - 107.0
   * - vco_duty, CLK duty at 160 MHz (%)
     - 45 to 55
     - 49.1
     - 49.5
     - 48.5
     - 48.9
   * - vco_supply, vco and divider at 160 MHz (mA)
     - at most 0.6 at tt
     - 0.202
     - 0.164
     - 0.163
     - 0.256
   * - divider_ratio with VCP at VDD
     - exactly 8
     - 8
     - 8
     - 8
     - 8

The curves of the vco at the four corners and the loop's phase step are plotted
below (run S).

.. image:: pll.png

11.3 Loop
---------

The loop bench (walltowall/loop_bench.py) runs, at each corner, the vco deck for the
model's frequency table, the pump's block runs of section 5 with the filter fitted
by AC, and the loop model (walltowall/loop.py). The model samples the loop once a
reference period (impulse-invariant), which at gains of 100 to 120 MHz/V gives 5 to 7
degrees less margin than the continuous loop, and runs the lock cycle by cycle with the tristate detector,
the filter solved exactly between events and the VCO's phase integrated over the
table. The bench then starts pll_top, with the macro's schematics, in lock at the
VCP of 160 MHz, steps REF 5 ns ahead and follows 10 cycles against the model
started from the same VCP and phase error (design note 39). The table gives the
figures of run S.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow
     - slow_cold
     - fast
   * - pll_model_pm, phase margin (deg)
     - at least 45
     - 49.3
     - 50.5
     - 49.1
     - 46.9
   * - pll_model_crossover (MHz)
     - at most 2.6
     - 2.25
     - 2.23
     - 2.57
     - 2.05
   * - pll_model_lock_low, model's lock from VCP = 0.5 V, detector free at EN (us)
     - at most 5
     - 0.88
     - 0.58
     - 0.73
     - 0.98
   * - pll_model_lock_high, the same from VDD-0.2 V (us)
     - at most 5
     - 0.93
     - 1.28
     - 1.33
     - 1.38
   * - static phase offset, model (ps)
     - none
     - -40
     - -57
     - -46
     - -26
   * - VCP ripple in lock, model (mV pp)
     - none
     - 2.1
     - 2.7
     - 2.2
     - 1.5
   * - reference spur, model (dBc)
     - none
     - -73.8
     - -68.6
     - -72.0
     - -80.1
   * - loop_step_settle, error left after 10 cycles of a 5 ns step (%)
     - at most 20
     - 7.9
     - 9.4
     - 6.6
     - 10.2
   * - loop_step_model, transistors against the model over the 10 cycles (ns)
     - at most 0.5
     - 0.10
     - 0.34
     - 0.12
     - 0.12

The crossover at slow_cold, 2.57 MHz, lies close to its limit: the gain there is the
highest of the corners (123 MHz/V) and the filter's passives are at their slow
corner.

11.4 Lock on transistors
------------------------

`make pll-lock` runs pll_top with the macro's schematics from EN rising, REF running,
once with both filter capacitors at 0.5 V and once at VDD-0.2 V at each corner, an
EN cycle in lock at typical, and the lock from 0.5 V at typical once more with every
block of the macro extracted (run U, doc/pll_lock.rst). A run counts as locked from
the REF edge after which every cycle has its phase error within 1 ns and VCP within
5 mV of its final value. The model's run starts at RDY from the transistor run's
VCP and REF phase, with the divider's phase set so that its first comparison matches
the transistors' (design note 42). Every run locked within 5 us, the limit that
pll_model_lock_low and pll_model_lock_high hold the model to. The table gives the
figures of run U, taken over the last 10 cycles where they concern the loop in lock.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - RDY after EN (us)
     - 0.50
     - 0.88
     - 0.52
     - 0.31
   * - lock from VCP = 0.5 V, transistors (us)
     - 1.07
     - 1.72
     - 1.37
     - 1.12
   * - the same, model (us)
     - 1.42
     - 1.62
     - 1.32
     - 1.27
   * - largest phase error after RDY, from 0.5 V (ns)
     - 39.5
     - 31.6
     - 31.9
     - 62.1
   * - lock from VCP = VDD-0.2 V, transistors (us)
     - 1.52
     - 1.92
     - 1.62
     - 1.52
   * - the same, model (us)
     - 1.42
     - 2.12
     - 1.77
     - 1.72
   * - static phase offset (ps)
     - -19.4
     - -56.2
     - -29.1
     - 0.1
   * - VCP in lock (V)
     - 1.4107
     - 1.1994
     - 1.2142
     - 1.6272
   * - VCP in lock, transistors less model (mV)
     - 0.65
     - -0.49
     - -0.51
     - 0.63
   * - VCP ripple (mV pp)
     - 7.70
     - 7.07
     - 5.48
     - 8.97
   * - reference spur (dBc)
     - -66.2
     - -65.8
     - -67.1
     - -66.6
   * - CLK (MHz)
     - 160.0
     - 160.0
     - 160.0
     - 160.0
   * - CLK duty (%)
     - 49.0
     - 49.4
     - 48.4
     - 48.9
   * - supply of macro, vco and divider (mA)
     - 1.11
     - 1.03
     - 1.03
     - 1.21

VCP in lock agrees with the model within 0.65 mV at every corner, against the 10 mV
aimed at. The lock times agree within 20 % except from 0.5 V at typical, where the
transistors lock 24.7 % sooner than the model. There the phase errors of the two
agree within 2.5 ns in every cycle of the acquisition (39.5 and 37.0 ns in the
second cycle, 7.2 and 8.4 ns in the ninth), and the difference lies in the VCP
criterion. After the phase error has settled the model's VCP swings to 14 mV above
and 12 mV below its final value and enters the 5 mV window only at 1.42 us, while
the transistors' VCP peaks 12 mV above it and decays without a swing from 1.07 us.
Why the model rings more in VCP at this corner is not traced.

The ripple is a spike within about 1 ns of each reset, as the switches' charge moves
in and out of the ripple capacitor. From 5 ns after the REF edge to the next edge VCP
moves by 0.40 to 0.59 mV pp (read from the same runs' tables). The model, which holds
the net charge of each reset and not its movement within the reset, gives 1.5 to 2.7
mV pp and -68.6 to -80.1 dBc (section 11.3), so the spur of the transistor runs,
-65.8 to -67.1 dBc, is the figure to use.

The run with the macro's blocks extracted locked in 1.17 us at typical against 1.07 us
on the schematics and 1.47 us in the model (20.5 % apart, just outside the 20 %, for
the reason given above). It ends with VCP 0.4 mV from the schematic run's, a static
phase offset of 15.5 ps (-19.4 ps on the schematics, since the extracted pfd and core
carry a different net charge) and 4.3 mV pp of ripple.

In the EN cycle at typical, EN fell in lock, stayed low for 2 us and rose again. VCP
fell by 39.0 mV across the cycle, nearly all of it when EN fell, which is the charge
of the buffer's input capacitor of section 9.2. The loop was locked again 1.01 us
after EN rose, against 1.21 us in the model, with a largest phase error of 21.6 ns
after RDY.

11.5 Jitter
-----------

The jitter targets of the main-clock PLL (period jitter of CLK in lock at most 3 ps
rms, accumulated jitter over 1000 cycles at most 15 ps rms) are not simulated.
It needs the noise of the drawn vco and comes with its layout, and it stays open in
signoff/pending (pll_jitter).
