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

## 1 Block diagram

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

The blocks are hand-written SPICE subcircuits in `spice/`, one a file.

| Block | File | Contents |
|---|---|---|
| pfd | spice/pfd.spice | tristate PFD, two resettable flip-flops, reset delay, EN holds reset, matched true and complement drivers |
| cp_bias | spice/cp_bias.spice | cascode-gate generators, 10 uA buffer bias, power-down pulls, rail decoupling |
| cp_core | spice/cp_core.spice | NMOS replica, NMOS copy and PMOS replica stacks, UP source and DN sink, four steering switches, output and idle cascodes |
| cp_buffer | spice/cp_buffer.spice | two-stage Miller follower with complementary input pairs and class-A output |
| cp_filter | spice/cp_filter.spice | 10 kOhm rppd in series with 20 pF cap_cmim, 2 pF cap_cmim across |
| cp_top | spice/cp_top.spice | the macro: the five blocks and the wire loads between them |

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| REF, FB | in | 20 MHz CMOS clocks, REF leading gives UP pulses and raises VCP |
| EN | in | high enables, low turns both currents off and leaves VCP high-impedance |
| IREF | in | sinks the 100 uA reference at about 0.75 V, near 0 V while EN is low |
| VCP | out | loop-filter node, window 0.5 V to VDD-0.5 V |
| VDD, VSS | supply | 3.0 to 3.6 V (note that 3.6 V lies above the kit's 3.3 V device rating) |

## 2 Results

Every figure below comes from one run of `make test`, the command that CI runs
(`signoff run` on signoff/walltowall_cp.toml and signoff/cp_core.toml), named
with its date under the table. cp_core is simulated from its extracted layout in
every bench, and the PFD, bias, buffer and filter from their schematics with
estimated wire loads, so each figure is marked "extracted core". Each figure is the
worst over the corners tt, slow, slow_cold and fast, and over the supply and
temperature points that a row names.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| mismatch_sys, systematic \|I_UP - I_DN\| / ICP over the window | at most 2 % | 0.72 % | fast, 125 C, 3.6 V | extracted core |
| core_mismatch_sys, the same on cp_core alone (signoff/cp_core.toml) | at most 2 % | 0.72 % | fast, 125 C, 3.6 V | extracted core |
| icp_deviation, I_UP or I_DN from its value at VDD/2 | at most 3 % | 0.53 % | fast | extracted core |
| mismatch_random, mean +- 3 sigma of (I_UP - I_DN)/ICP, 30 samples | within +-6 % | -1.89 % to 2.31 % | tt | extracted core, mismatch models |
| qnet, net charge per cycle at zero phase error | at most 15 fC | 5.40 fC | fast | extracted core |
| chain_gain_lo_tt, least charge over phase error | at least 95 fC/ns | 98.50 fC/ns | tt | extracted core |
| chain_gain_hi_tt, greatest charge over phase error | at most 105 fC/ns | 100.51 fC/ns | tt | extracted core |
| chain_gain_lo | at least 95 fC/ns | 97.51 fC/ns | fast | extracted core |
| chain_gain_hi | at most 105 fC/ns | 100.94 fC/ns | slow | extracted core |
| supply_current at 3.3 V, 27 C, 20 MHz, reference included | at most 1.6 mA | 0.887 mA | tt | extracted core |
| buffer_pm, buffer phase margin with the idle branch | at least 55 deg | 63.2 deg | fast | extracted core |
| startup, settling of I_UP and I_DN to 1 % | at most 10 us | 0.119 us | slow | extracted core |
| noise (stretch), output noise current at 1 MHz, from .noise | at most 10 pA/rtHz | 8.16 pA/rtHz | slow | extracted core, estimate |
| disable_leakage (own row), VCP current with EN low | at most 5 nA | 1.50 nA | slow | extracted core |
| disable_supply (own row), supply current with EN low | at most 20 uA | 9.38 uA | fast | extracted core |
| powerup_leakage (own row), VCP current after power-up with EN low | at most 5 nA | 1.63 nA | slow | extracted core |
| powerup_supply (own row), supply current after power-up with EN low | at most 20 uA | 9.37 uA | fast | extracted core |
| startup_off (own row), source current with EN low | at most 0.1 uA | 0.00042 uA | tt | extracted core |
| startup_vbn_peak (own row), peak of VBN | at most 3.3 V | 1.44 V | slow_cold | extracted core |
| route_error (own row, signoff/cp_core.toml), current error of the drawn source routes | at most 0.2 % | 0.017 % | fast | layout script and extracted core |

The drawn core has no DRC error in the kit's KLayout deck, and its layout matches
the schematic in 39 devices and 12 ports. Both planted faults were caught: the
cp_bias resistor entered as 9.6 um (tests/faults/bias_resistor_short.patch) failed
mismatch_sys at 6.07 %, and the gate stubs drawn without their Via2
(tests/faults/gate_stub_via.patch) failed LVS.

Run: `bash .ci/run` (which calls `make test`) in a clean clone on 2026-12-22, 25 min
39 s of wall time on 8 cores. Verdicts: SIGNOFF OPEN for walltowall_cp, whose only
failing rows are the ones not built yet, and SIGNOFF PASS for cp_core.

The model (model_agreement), the PFD logic view and its flow (pfd_bench, pfd_reset,
pfd_setup_slack, pfd_hold_slack, pfd_route) and the two planted faults of the model
and the logic are not built yet, so those rows stay open in `signoff/pending`.
The same list holds one 'tool:' item. The extraction gives each antiphase dummy
switch, whose drain and source are one net, the whole net's diffusion a second
time, about 60 fF on each cascode source node that is not drawn. Every row is
judged on that extraction, which errs on the slow side (design note 11).

The crossings of the specification's ranges, the random mismatch at slow and fast
and the buffer margin over the whole window are recorded outside CI, in
doc/crossings.rst, doc/mismatch.rst and doc/pm_sweep.rst, each with the command and
date of its runs. In the crossing record all 108 figures held by a row met their
limits.

The main curves of the same run are drawn by `make plots` (doc/plots.py). The first
figure shows I_UP, I_DN and their mismatch over the window at the four corners, and
the second the gain of every phase step of the chain bench, after the zero-error
charge of its run is taken off.

![sources](doc/sources.png)

![chain](doc/chain.png)

## 3 Layout of cp_core

cp_core holds every transistor whose match sets I_UP and I_DN, and it is the one
block that is drawn. `layout/cp_core.py` places the kit's nmosHV, pmosHV, rppd,
ptap1 and ntap1 PCells from one table of sizes that it checks against
`spice/cp_core.spice`, and routes them by hand in Metal1 to Metal3. The drawn
core measures 108.7 um by 143.0 um (15,547 um2).

The arrangement is shown below, NMOS at the bottom and PMOS at the top.

| Group | Arrangement |
|---|---|
| NMOS bottom units (4 replica R, 4 copy C, 4 DN sink O, each 40/2) | two rows, R C O O C R over O C R R C O, dummies at both row ends, every group centred on the array |
| PMOS bottom units (4 replica R, 4 UP source O, each 60/1) | two rows, R O O R over O R R O, dummies at both row ends |
| switches, dummy switches and cascodes | one column a branch (replica, output, idle, copy), each switch under its own cascode, twins side by side in one orientation |
| copy-stack resistor (rppd, 34 sq) | along the right side of the ptap ring |
| taps | a ptap ring around the NMOS and an ntap ring around the PMOS, each with one strip inside |

Every unit has the same source strap, 0.6 um Metal1 and Metal2 strips down to a 3 um
Metal3 supply track, and a 2.2 um Metal2 spine joins the two rows of each array.
Extraction gives capacitance only, so the layout script sums the resistance of each
group's source route from its own shapes, with the sheet and via resistances of the
kit's Magic technology file. The routes bench of `signoff/cp_core.toml` turns the
largest difference between groups that share a mirror into current through the
group's gm, and the own row route_error holds it below 0.2 %.

| Route | Resistance (Ohm) |
|---|---|
| NMOS replica | 0.913 |
| NMOS copy | 0.851 |
| NMOS DN sink | 0.771 |
| PMOS replica | 0.602 |
| PMOS UP source | 0.678 |
| largest NMOS difference | 0.142 |
| largest PMOS difference | 0.076 |

![cp_core layout](doc/cp_core_layout.png)

## 4 Changes from the 350 nm design

The technique follows the wide-operating-range cascode charge pump of "A Charge
Pump Circuit in a Phase Locked Loop for a CMOS X-Ray Detector" (J.-S. Hwang, Y.-M.
Lee, J.-M. Cheon, 2020), sections 2.3 and 3. There every mirror and source device
had one size per type (PMOS 90/0.35 um, NMOS 30/0.45 um, five fingers each), and the
simulated window at 3.3 V was 0.4 V to 2.5 V with 3.84 % of current mismatch
(Table 2). The table below lists what changed on sg13_hv and why.

| Item | 350 nm design | walltowall_cp | Reason |
|---|---|---|---|
| bottom device length | 0.35 um (P), 0.45 um (N) | 1 um (P), 2 um (N), 240 and 320 um2 | sg13_hv has little output resistance below 1 um, and the random-mismatch row needs the area |
| cascode length | as the bottom devices | 0.5 um (P), the kit's floor for a full 3.3 V across the device, and 1 um (N) | small gate area, because the charge on the cascode source node reaches VCP on every pulse, except in the NMOS cascodes, which need the output resistance (design note 10) |
| cascode bias point | one size for all devices | VGS of a tenth-size cascode plus 10 uA in 24.7 kOhm of rppd, so each bottom device sits at a VDS of 0.25 V | sets the bottom devices just past saturation at every corner, whatever the hv threshold |
| steering | current steering with a unity-gain buffer on the idle branch (Fig. 1) | switches below the cascodes, always-on twins in the replica stacks, half-size dummy switches | no node moves between VCP and VIDLE, and the switch charge cancels at the cascode sources |
| window reached | 0.4 V to 2.5 V at 3.3 V | 0.5 V to VDD-0.5 V at 3.0 V, 125 C and the slow process (sources bench, mismatch_sys and icp_deviation above) | the wide-swing bias keeps the hv threshold (0.6 to 0.75 V) out of the headroom |

## 5 Use

The project needs the sign-off command `signoff` on the machine. Only a run whose
last line reads SIGNOFF PASS is signed off. ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT` are needed as well.

    make sim     # the chain bench at typical, with its figures
    make test    # pytest, then signoff run on each configuration in signoff/

`make bench BENCH=qnet CORNER=slow` runs one bench at one corner. `make layout` draws
cp_core into `build/gds/cp_core.gds` and prints the resistance of its source routes,
and `make layout-png` also redraws `doc/cp_core_layout.png`. `make test` draws the
layout before sign-off. `.ci/run` installs the Python packages of `requirements.txt`
and runs `make test`.

Three records are made by hand, outside CI, and each rewrites its document in doc/
with the date and command of every run. A run that fails is recorded as failed and
makes the target exit non-zero.

| Target | Runs | Record |
|---|---|---|
| make crossings | sources, pm, startup, disable and qnet at each corner of `crossings/walltowall_cp.toml` | doc/crossings.rst |
| make mismatch | the 30-sample sources run at tt, slow and fast | doc/mismatch.rst |
| make pm-sweep | pm from 0.5 V to VDD-0.5 V in 0.1 V steps at slow_cold and fast, and at its own points | doc/pm_sweep.rst |

## 6 Files

| Folder | Contents |
|---|---|
| spice/ | the blocks and cp_top |
| benches/ | one ngspice deck a bench, the bench fixture, and `clocks.py`, which writes `chain_clocks.spice` |
| walltowall/ | the measurement scripts that turn the benches' tables into figures |
| layout/ | the klayout.db script that draws cp_core, and the route-resistance arithmetic |
| tests/ | pytest tests of the measurement scripts, the layout script's arithmetic and the record reader, and the planted faults in `tests/faults/` |
| signoff/ | the configurations, the locked limits and the list of open items (`signoff/pending`) |
| crossings/ | the configuration of the crossing corners, which includes the sign-off one |
| doc/ | the design review table, the design notes, the plots and the generated records with their generator `records.py` |
