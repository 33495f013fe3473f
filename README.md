# walltowall_cp

walltowall_cp is a PLL charge-pump macro on IHP SG13G2 for the main-clock PLL of a
column-parallel CMOS X-ray detector. It pumps 100 uA UP and DN currents, copied from
one 100 uA reference, into an on-chip loop filter, and keeps the two currents equal
over a control window of 0.5 V to VDD-0.5 V from a 3.0 to 3.6 V supply and from -40
to 125 C. Every device is sg13_hv MOS, rppd or cap_cmim.

The technique is the wide-swing cascode charge pump with a current-copy bias. Each
bottom device of the bias has its gate on the drain of its own cascode and sits at
the VDS of the output device that it copies, behind an always-on twin of the
steering switch. Each source steers its current below its cascodes, either to VCP or
to an idle node VIDLE that a unity-gain buffer holds at VCP, so no node moves
between the two when the current changes branch.

```
 REF ─┐                 ┌────────────────────────── cp_core ───────────────────────┐
      ├─ pfd ─ UP,UPB ──┤ PMOS replica ─ bottom ─┬─ sw(UPB) ─ cascode ─┬── VCP ────┼─ cp_filter
 FB  ─┘   │    DN,DNB ──┤                        └─ sw(UP)  ─ cascode ─┼── VIDLE ─┐│
 EN  ─────┤             │ NMOS replica ─ bottom ─┬─ sw(DN)  ─ cascode ─┘          ││
 IREF ────┼─────────────┤  (IREF at VBN)         └─ sw(DNB) ─ cascode ─── VIDLE   ││
          │             └──────── VBN VBNC VBP VBPC ─ cp_bias ─ IBUF              ││
          └──────────────────────────────────── cp_buffer  OUT = INN ────────────┘│
                                                           INP = VCP ◄────────────┘
```

## 1 Results

Every figure below comes from one run of `make test`, the command that CI runs
(pytest, then `signoff run` on each configuration in signoff/), named with its date
under the table. Every block is drawn, and every bench simulates the blocks from
their extracted layouts, the trim at code zero, with the wires between the blocks
taken from the macro's extraction, so each circuit figure is marked "extracted
blocks". top_qnet simulates the macro extracted as one cell. Each figure is the
worst over the corners tt, slow, slow_cold and fast, and over the supply and
temperature points that a row names. The logic rows run once, at no process corner.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| mismatch_sys, systematic \|I_UP - I_DN\| / ICP over the window | at most 2 % | 0.70 % | fast, 125 C, 3.6 V | extracted blocks |
| core_mismatch_sys, the same on cp_core alone (signoff/cp_core.toml) | at most 2 % | 0.72 % | fast, 125 C, 3.6 V | extracted core |
| icp_deviation, I_UP or I_DN from its value at VDD/2 | at most 3 % | 0.52 % | fast | extracted blocks |
| mismatch_random, mean +- 3 sigma of (I_UP - I_DN)/ICP, 30 samples | within +-6 % | -2.07 % to 2.16 % | tt | extracted blocks, mismatch models |
| qnet, net charge per cycle at zero phase error | at most 15 fC | 3.95 fC | slow | extracted blocks |
| top_qnet (signoff/cp_top.toml), the same on the macro extracted as one cell | at most 15 fC | 4.14 fC | slow | extracted macro cell |
| pfd_qnet (signoff/pfd.toml), the same with the drawn pfd alone | at most 15 fC | 3.42 fC | fast | extracted pfd |
| model_agreement, worst \|model - transistors\| of the net charge at five window points | at most 3 fC | 1.38 fC | fast | model and extracted blocks |
| chain_gain_lo_tt, least charge over phase error | at least 95 fC/ns | 98.22 fC/ns | tt | extracted blocks |
| chain_gain_hi_tt, greatest charge over phase error | at most 105 fC/ns | 100.94 fC/ns | tt | extracted blocks |
| chain_gain_lo | at least 95 fC/ns | 96.08 fC/ns | fast | extracted blocks |
| chain_gain_hi | at most 105 fC/ns | 101.88 fC/ns | slow_cold | extracted blocks |
| supply_current at 3.3 V, 27 C, 20 MHz, reference included | at most 1.6 mA | 1.006 mA | tt | extracted blocks |
| buffer_pm, buffer phase margin with the idle branch, four steering states, 3.0 and 3.6 V, -40 and 125 C | at least 55 deg | 62.3 deg | fast, 125 C, 3.6 V, UP alone to VCP | extracted blocks |
| pfd_bench, failures of the PFD logic view against its reference model | 0 | 0 | none | logic, Icarus |
| pfd_reset, unknown outputs after reset | 0 | 0 | none | logic, Icarus |
| pfd_setup_slack, routed PFD, slow and fast corners, 5 % derate | at least 0 ns | 39.28 ns | slow Liberty | logic, OpenROAD |
| pfd_hold_slack | at least 0 ns | 0.15 ns | fast Liberty | logic, OpenROAD |
| pfd_route, routing and DRC violations | 0 | 0 | none | logic, OpenROAD |
| startup, settling of I_UP and I_DN to 1 % | at most 10 us | 0.99 us | slow | extracted blocks |
| noise (stretch), output noise current at 1 MHz, from .noise | at most 10 pA/rtHz | 8.17 pA/rtHz | slow | extracted blocks, estimate |
| disable_leakage (own row), VCP current with EN low | at most 5 nA | 1.83 nA | slow_cold | extracted blocks |
| disable_supply (own row), supply current with EN low | at most 20 uA | 13.3 uA | fast | extracted blocks |
| powerup_leakage (own row), VCP current after power-up with EN low | at most 5 nA | 2.61 nA | slow_cold | extracted blocks |
| powerup_supply (own row), supply current after power-up with EN low | at most 20 uA | 13.3 uA | fast | extracted blocks |
| startup_off (own row), source current with EN low | at most 0.1 uA | 0.00051 uA | slow | extracted blocks |
| startup_vbn_peak (own row), peak of VBN | at most 3.3 V | 1.43 V | slow_cold | extracted blocks |
| route_error (own row, signoff/cp_core.toml), current error of the drawn source routes | at most 0.2 % | 0.017 % | fast | layout script and extracted core |
| bias_mismatch_sys (signoff/cp_bias.toml), mismatch_sys with the drawn bias alone | at most 2 % | 0.70 % | fast, 125 C, 3.6 V | extracted bias |
| buffer_pm_drawn (signoff/cp_buffer.toml), buffer_pm with the drawn buffer alone, four steering states | at least 55 deg | 68.4 deg | slow | extracted buffer |
| pfd_width (own row, signoff/pfd.toml), UPB low width less DN high width | -40 to 60 ps | 1.9 to 26.3 ps | slow_cold | extracted pfd |
| filter_network_error (signoff/cp_filter.toml), R, C1 and C2 of the extracted filter against the schematic's | at most 3 % | 0.73 % | fast | extracted filter |
| reenable_step (own row), lasting VCP step 20 cycles after EN rises under running clocks | at most 2 mV | 0.83 mV | slow | extracted blocks |
| reenable_peak (own row), peak VCP excursion after EN rises under running clocks | at most 10 mV | 7.33 mV | slow | extracted blocks |
| trim_residual (own row), mean +- 3 sigma of (I_UP - I_DN)/ICP at VDD/2 with the code found at 27 C and 3.3 V, 30 samples | within +-0.3 % | -0.117 % to 0.123 % | tt | extracted blocks, mismatch models |
| trim_held (own row), the same with the code held, worst of -40 and 125 C at 3.3 V and of 3.0 and 3.6 V at 27 C | within +-0.6 % | -0.457 % to 0.534 % | tt | extracted blocks, mismatch models |
| trim_window (own row), worst \|I_UP - I_DN\| / ICP over the window with the code held | at most 2 % | 0.93 % | tt | extracted blocks, mismatch models |
| trim_step (own row), worst departure of a trim step from 0.125 % of ICP | at most 20 % | 4.2 % | slow | extracted blocks |
| trim_mismatch_sys (signoff/cp_trim.toml), mismatch_sys with the drawn trim alone at code zero | at most 2 % | 0.72 % | fast, 125 C, 3.6 V | extracted trim |

Each drawn block and the macro cell have no DRC error in the kit's KLayout deck, and
each layout matches its schematic (pfd in 100 devices and 9 ports, cp_core in 39 and
14, cp_bias in 30 and 9, cp_buffer in 38 and 8, cp_trim in 86 and 12, cp_filter in 6
and 2, cp_top in 299 and 13). The macro's LEF passed signoff's lef check (size 429.22
by 302.29 um, 13 pins, no metal outside a PIN or OBS). All eleven planted faults were
caught, each a patch applied to a copy:

| Fault | Caught by | Figure of the faulty copy |
|---|---|---|
| tests/faults/pfd_dn_falling_edge.patch, the logic view's DN flip-flop on the falling FB edge | pfd_bench | 28236 failures |
| tests/faults/pfd_pass_gate_rail.patch, the PMOS of the true-path pass gate in the pfd half on VDD, drawn as the schematic says, which moves the model's UP-DN width difference (signoff/pfd.toml) | pfd_width | 69.3 to 368.5 ps |
| tests/faults/bias_resistor_short.patch, the cp_bias resistor entered as 9.6 um (signoff/cp_core.toml) | core_mismatch_sys | 6.07 % |
| tests/faults/gate_stub_via.patch, the cp_core gate stubs drawn without their Via2 (signoff/cp_core.toml) | LVS | layout does not match |
| tests/faults/bias_resistor_head_via.patch, the inner head of each generator resistor of cp_bias without its Via2 (signoff/cp_bias.toml) | LVS | nx and px unmatched |
| tests/faults/buffer_tail_link.patch, the tail jumper of the NMOS input quad of cp_buffer left out (signoff/cp_buffer.toml) | LVS | layout does not match |
| tests/faults/trim_leg_via.patch, the strips of DN leg 2 of cp_trim without their Via2 (signoff/cp_trim.toml) | LVS | nl0, nl1, nl2 and 2 more unmatched |
| tests/faults/pfd_reset_trunk.patch, the pfd's rstb trunk started at the axis, short of the DN half (signoff/pfd.toml) | LVS | rstb split from the DN half's gates |
| tests/faults/filter_resistor_short.patch, the filter's rppd drawn 57.75 um long instead of 77 um (signoff/cp_filter.toml) | filter_network_error | 24.9 % |
| tests/faults/top_filter_tap_via.patch, the Via3 between the macro's VCP strap and the filter left out (signoff/cp_top.toml) | LVS | VCP lacks the filter |
| tests/faults/vco_resistor_leg.patch, one net name of the vco's control resistor slipped, which leaves a third of it in the control NMOS's source (signoff/pll_top.toml) | vco_gain | 187 to 315 MHz/V |

Run: `bash .ci/run` (which calls `make test`) in a clean clone of the last circuit on
2026-12-24 (run S of the datasheet), 43.0 min of wall time alone on 8 cores, 323.1
CPU-minutes (310.0 of them in 365 ngspice runs), the longest ngspice run 6.65
CPU-minutes. It is above the 150 CPU-minutes that CI aims at on a 2-core machine:
drawing the pfd and filter, the PLL's configuration and the pm bench's supply and
temperature points cost it (design notes 35, 40 and 43). The overrun stands in
signoff/pending.
Verdicts: SIGNOFF PASS for walltowall_cp, pfd, cp_core, cp_bias, cp_buffer, cp_trim,
cp_filter, cp_top and pll_top. Run Q, the same pass before the loop model's fix of
design note 44, read every figure of the macro as run S and SIGNOFF FAIL for
pll_top, whose loop bench at fast gave no value.

`signoff/pending` holds one 'tool:' item, the CI time and the open items of the
closed loop and of the power-down. The extraction gives each antiphase dummy switch,
whose drain and source are one net, the whole net's diffusion a second time, about
60 fF on each cascode source node that is not drawn. Every row is judged on that
extraction, which errs on the slow side (design note 11).

The net charge at zero phase error was centred again after the reset delay became an
rppd and MIM and the pfd was drawn (design note 30), and reads 3.95 fC at its worst
(slow). The aim of 2 fC and of a static phase offset of 10 ps at every corner is
missed at slow and fast after the recorded attempts of design notes 22 and 30.

The crossings of the specification's ranges, the random mismatch at slow and fast,
the buffer margin over the whole window and the reference range are recorded outside
CI, in doc/crossings.rst, doc/mismatch.rst, doc/pm_sweep.rst and
doc/reference_range.rst, each with the command and date of its runs, all made on
2026-12-24 on the present circuit. Every crossing met its limits; the least buffer
margin there is 62.2 deg (ss with fast passives, 125 C, 3.6 V). The margin sweep
reads 62.32 deg at its least (fast, VCP 2.0 V, UP alone to VCP, 125 C, 3.6 V), within
0.01 deg of the pm bench's own points. mismatch_sys and icp_deviation hold from 80
to 150 uA of IREF at every corner in the reference-range record.

The trim (datasheet section 9.5) takes the random mismatch of 30 samples at tt from
-2.07 % to 2.16 % (mean +- 3 sigma) to -0.12 % to 0.12 % at the trim point, 27 C and
3.3 V, and to -0.46 % to 0.53 % with the code held at -40 and 125 C and at 3.0 and
3.6 V.

The main-clock PLL, the specification's later work, closes the macro with a ring VCO
and a divider by 8 into a 20 MHz to 160 MHz loop (pll_top, datasheet section 11). Its
rows are the project's own, in signoff/pll_top.toml, and stand on the schematics of
the vco and divider, which are not drawn yet, and of the macro's blocks. Each figure
is the worst over the four corners, from run S of the datasheet.

| Row | Limit | Figure | Where |
|---|---|---|---|
| vco_f_low, CLK with VCP at 0.5 V | at most 110 MHz | 99.4 MHz | slow_cold |
| vco_f_high, CLK with VCP at VDD-0.5 V | at least 220 MHz | 282.6 MHz | slow |
| vco_gain at 160 MHz | 90 to 145 MHz/V | 103.7 to 123.4 MHz/V | slow, slow_cold |
| vco_lock_window, VCP of 160 MHz inside 0.8 V to VDD-0.8 V | at least 0 V | 0.403 V | slow |
| vco_duty at 160 MHz | 45 to 55 % | 48.5 to 49.5 % | slow_cold, slow |
| vco_supply, vco and divider at 160 MHz | at most 0.6 mA at tt | 0.202 mA | tt |
| divider_ratio with VCP at VDD | exactly 8 | 8 | every corner |
| pll_model_pm, the sampled loop | at least 45 deg | 46.9 deg | fast |
| pll_model_crossover | at most 2.6 MHz | 2.57 MHz | slow_cold |
| pll_model_lock_low, the model's lock from VCP at 0.5 V | at most 5 us | 0.98 us | fast |
| pll_model_lock_high, the same from VDD-0.2 V | at most 5 us | 1.38 us | fast |
| loop_step_settle, error left 10 cycles after a 5 ns REF step on transistors | at most 20 % | 10.2 % | fast |
| loop_step_model, the transistor loop against the model over those cycles | at most 0.5 ns | 0.34 ns | slow |

The lock record, doc/pll_lock.rst (`make pll-lock`, run U of the datasheet), locked
the transistor loop from 0.5 V and from VDD-0.2 V at every corner in 1.07 to 1.92 us,
with CLK at 160.0 MHz, a duty of 48.4 to 49.4 %, a static phase offset of -56.2 to
0.1 ps and 1.03 to 1.21 mA for the macro, vco and divider. VCP in lock agrees with
the model within 0.65 mV. The lock times agree within 20 % but from 0.5 V at typical,
where the transistors lock 24.7 % sooner (datasheet section 11.4). The jitter budget
is not simulated, and the vco, divider and pll_top are not drawn; all four stand in
signoff/pending. So does the charge that the buffer's input capacitor takes from VCP
when EN falls, 4.4 % of the move of VCP since RDY rose (design note 41).

The datasheet, `doc/datasheet.rst`, gives the block diagram, the pins, the operating
conditions, every figure with its limit, corner, source and run, the model's
predictions per corner, the main curves, the layouts of the drawn blocks, the logic view,
application notes for the macro in a loop, and what changed from the 350 nm design.

## 2 Use

The project needs the sign-off command `signoff` on the machine. Only a run whose
last line reads SIGNOFF PASS is signed off. ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT` are needed as well.

    make sim     # the chain bench at typical, with its figures
    make test    # pytest, then signoff run on each configuration in signoff/
    make rtl     # the PFD logic view's bench and reset test in Icarus
    make flow    # the PFD logic view through the kit's stock OpenROAD flow
    make plots   # the datasheet's curves from the sign-off run's folders

`make bench BENCH=qnet CORNER=slow` runs one bench at one corner. `make layout` draws
the six blocks (pfd, cp_core, cp_bias, cp_buffer, cp_trim, cp_filter) and then the
macro cell cp_top from their GDS into `build/gds/`, writes the macro's LEF to
`build/lef/cp_top.lef` and prints the resistance of the core's source routes, and
`make layout-png` also redraws `doc/BLOCK_layout.png`.
`make test` draws the layouts before sign-off. The Python packages live in a virtual
environment, `build/venv`, which make creates from `requirements.txt`, so the
distribution's own interpreter can come first on PATH. `.ci/run` installs the apt
packages that the project uses, runs `make test`, and prints the CPU time of the
pass and of its longest ngspice runs. Icarus, Yosys and the OpenROAD flow of the kit
(`$FLOW_HOME`) are needed for the logic rows.

Five records are made by hand, outside CI, and each rewrites its document in doc/
with the date and command of every run. A run that fails is recorded as failed and
makes the target exit non-zero.

| Target | Runs | Record |
|---|---|---|
| make crossings | sources, pm, startup, disable and qnet at each corner of `crossings/walltowall_cp.toml` | doc/crossings.rst |
| make mismatch | the 30-sample sources run at tt, slow and fast | doc/mismatch.rst |
| make pm-sweep | pm from 0.5 V to VDD-0.5 V in 0.1 V steps at tt, slow_cold and fast, at both supply and temperature ends, and at its own points | doc/pm_sweep.rst |
| make reference-range | the sources bench at IREF of 50, 80, 100, 120 and 150 uA at the four corners | doc/reference_range.rst |
| make pll-lock | pll_top from EN rising with VCP at 0.5 V and at VDD-0.2 V at the four corners, an EN cycle in lock at tt, and one run at tt with the macro's blocks extracted, each against the loop model | doc/pll_lock.rst |

## 3 Files

| Folder | Contents |
|---|---|
| spice/ | the blocks, cp_top, the wires between the blocks that the macro's extraction gives (`cp_top_wires.spice`), and the main-clock PLL's vco, divider and top level pll_top |
| benches/ | one ngspice deck a bench (chain and powerup have one deck a macro), the bench fixture, `clocks.py`, which writes `chain_clocks.spice`, in `benches/model/` the block runs of the model, and the PLL's vco, loop-step and lock decks |
| walltowall/ | the measurement scripts that turn the benches' tables into figures, the macro's model (`model.py`), the model bench (`model_bench.py`), the bench that runs the single-macro decks of chain and powerup at once (`split_bench.py`), the trim search and its code choice (`trim_bench.py`, `trim.py`), the PLL's vco figures (`vco.py`), loop model (`loop.py`), loop bench (`loop_bench.py`) and lock runs (`lock_bench.py`), and the deck runner they use (`decks.py`) |
| rtl/ | the PFD logic view in SystemVerilog |
| tb/ | the self-checking Icarus bench and the reset test of the logic view |
| flow/ | the stock-flow settings and script for the logic view, and the slack and violation reader |
| layout/ | one klayout.db script a drawn block (pfd, cp_core, cp_bias, cp_buffer, cp_trim, cp_filter) and one for the macro cell (cp_top, with its LEF), the kit facts they share (`kit.py`), and the route-resistance arithmetic |
| tests/ | pytest tests of the measurement scripts, the model, the layout script's arithmetic and the record reader, their small input tables in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | the configurations, the locked limits and the list of open items (`signoff/pending`) |
| crossings/ | the configuration of the crossing corners, which includes the sign-off one |
| records/ | the configurations of the PLL's lock record, one on the macro's schematics that includes signoff/pll_top.toml and one with the macro's blocks extracted |
| doc/ | the datasheet, the design review table, the design notes, the plots with their generator `plots.py`, and the generated records with their generator `records.py` |
