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

Every figure below comes from the schematic (no layout is extracted yet) and from one
run: `make test` (`signoff run signoff/walltowall_cp.toml`) on 2026-12-21, whose
verdict was SIGNOFF OPEN. Each figure is the worst over the corners tt, slow,
slow_cold and fast, and over the supply and temperature points that a row names.
The rows that are not built yet stand in `signoff/pending` and are listed after the
table.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| mismatch_sys, systematic \|I_UP - I_DN\| / ICP over the window | at most 2 % | 1.46 % | fast, 125 C, 3.6 V | schematic |
| icp_deviation, I_UP or I_DN from its value at VDD/2 | at most 3 % | 0.71 % | fast | schematic |
| mismatch_random, mean +- 3 sigma of (I_UP - I_DN)/ICP, 30 samples | within +-6 % | 2.30 % | tt | schematic |
| qnet, net charge per cycle at zero phase error | at most 15 fC | 4.05 fC | fast | schematic |
| chain_gain_lo_tt, least charge over phase error | at least 95 fC/ns | 99.08 fC/ns | tt | schematic |
| chain_gain_hi_tt, greatest charge over phase error | at most 105 fC/ns | 101.04 fC/ns | tt | schematic |
| chain_gain_lo | at least 95 fC/ns | 98.32 fC/ns | fast | schematic |
| chain_gain_hi | at most 105 fC/ns | 102.80 fC/ns | slow_cold | schematic |
| supply_current at 3.3 V, 27 C, 20 MHz, reference included | at most 1.6 mA | 0.889 mA | tt | schematic |
| buffer_pm, buffer phase margin with the idle branch | at least 55 deg | 63.8 deg | fast | schematic |
| startup, settling of I_UP and I_DN to 1 % | at most 10 us | 0.112 us | slow | schematic |
| noise (stretch), output noise current at 1 MHz, from .noise | at most 10 pA/rtHz | 8.25 pA/rtHz | slow | schematic, estimate |
| disable_leakage (own row), VCP current with EN low | at most 5 nA | 1.49 nA | slow | schematic |
| disable_supply (own row), supply current with EN low | at most 20 uA | 9.38 uA | fast | schematic |
| startup_off (own row), source current with EN low | at most 0.1 uA | 0.0009 uA | slow | schematic |
| startup_vbn_peak (own row), peak of VBN | at most 3.3 V | 1.44 V | slow_cold | schematic |

The model (model_agreement), the PFD logic view and its flow (pfd_bench, pfd_reset,
pfd_setup_slack, pfd_hold_slack, pfd_route), the layout of cp_core and the four
planted faults are not built yet, so those rows are open.

The main curves of the same run are drawn by `make plots` (doc/plots.py). The first
figure shows I_UP, I_DN and their mismatch over the window at the four corners, and
the second the gain of every phase step of the chain bench, after the zero-error
charge of its run is taken off.

![sources](doc/sources.png)

![chain](doc/chain.png)

## 3 Changes from the 350 nm design

The technique follows the wide-operating-range cascode charge pump of "A Charge
Pump Circuit in a Phase Locked Loop for a CMOS X-Ray Detector" (J.-S. Hwang, Y.-M.
Lee, J.-M. Cheon, 2020), sections 2.3 and 3. There every mirror and source device
had one size per type (PMOS 90/0.35 um, NMOS 30/0.45 um, five fingers each), and the
simulated window at 3.3 V was 0.4 V to 2.5 V with 3.84 % of current mismatch
(Table 2). The table below lists what changed on sg13_hv and why.

| Item | 350 nm design | walltowall_cp | Reason |
|---|---|---|---|
| bottom device length | 0.35 um (P), 0.45 um (N) | 1 um (P), 2 um (N), 240 and 320 um2 | sg13_hv has little output resistance below 1 um, and the random-mismatch row needs the area |
| cascode length | as the bottom devices | 0.5 um (P), 0.6 um (N), the kit's floor for a full 3.3 V across the device | small gate area, because the charge on the cascode source node reaches VCP on every pulse |
| cascode bias point | one size for all devices | VGS of a tenth-size cascode plus 10 uA in 24.7 kOhm of rppd, so each bottom device sits at a VDS of 0.25 V | sets the bottom devices just past saturation at every corner, whatever the hv threshold |
| steering | current steering with a unity-gain buffer on the idle branch (Fig. 1) | switches below the cascodes, always-on twins in the replica stacks, half-size dummy switches | no node moves between VCP and VIDLE, and the switch charge cancels at the cascode sources |
| window reached | 0.4 V to 2.5 V at 3.3 V | 0.5 V to VDD-0.5 V at 3.0 V, 125 C and the slow process (sources bench, mismatch_sys and icp_deviation above) | the wide-swing bias keeps the hv threshold (0.6 to 0.75 V) out of the headroom |

## 4 Use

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

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | the blocks and cp_top |
| benches/ | one ngspice deck a bench, the bench fixture, and `clocks.py`, which writes `chain_clocks.spice` |
| walltowall/ | the measurement scripts that turn the benches' tables into figures |
| layout/ | the klayout.db script that draws cp_core, and the route-resistance arithmetic |
| tests/ | pytest tests of the measurement scripts, the layout script's arithmetic and the record reader |
| signoff/ | the configurations, the locked limits and the list of open items (`signoff/pending`) |
| crossings/ | the configuration of the crossing corners, which includes the sign-off one |
| doc/ | the design review table, the design notes, the plots and the generated records with their generator `records.py` |
