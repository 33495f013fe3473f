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
| REF, FB | in | 20 MHz CMOS clocks; REF leading gives UP pulses and raises VCP |
| EN | in | high enables; low turns both currents off and leaves VCP high-impedance |
| IREF | in | sinks the 100 uA reference at about 0.75 V, near 0 V while EN is low |
| VCP | out | loop-filter node, window 0.5 V to VDD-0.5 V |
| VDD, VSS | supply | 3.0 to 3.6 V; note that 3.6 V lies above the kit's 3.3 V device rating |

## 2 Results

RESULTS

## 3 Use

The sign-off command `signoff` must be installed on the machine; the project needs
it, and only a run whose last line reads SIGNOFF PASS is signed off. ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT` are needed as well.

    make sim     # the chain bench at typical, with its figures
    make test    # pytest, then signoff run on each configuration in signoff/

`make bench BENCH=qnet CORNER=slow` runs one bench at one corner. `.ci/run` installs
the Python packages of `requirements.txt` and runs `make test`.

## 4 Files

| Folder | Contents |
|---|---|
| spice/ | the blocks and cp_top |
| benches/ | one ngspice deck a bench, the bench fixture, and `clocks.py`, which writes `chain_clocks.spice` |
| walltowall/ | the measurement scripts that turn the benches' tables into figures |
| tests/ | pytest tests of the measurement scripts |
| signoff/ | the configuration, the locked limits and the list of open items (`signoff/pending`) |
| doc/ | the design review table and the design notes |
