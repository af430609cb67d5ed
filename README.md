# DACQ

DACQ is a four-channel active-quench front end for external single-photon avalanche
diodes on IHP SG13G2. Each channel holds its SPAD cathode at a quench rail VQ of 6.0 to
6.6 V, twice the 3.0 to 3.3 V core supply, with sg13_hv devices rated for 3.3 V. Every
device that touches the cathode sits behind a protective cascode gated at VMID = VQ/2,
and the inner nodes of the cascoded branches are kept at VDD whenever their switch is
off. A channel detects an avalanche as a 200 mV drop, quenches it, holds off, pre-charges
the cathode through the NMOS cascode, recharges it to VQ and re-arms within 8 to 12 ns.
A small logic block latches each channel's detections over a bit period and declares a
one when k of the four channels fired (k = 4 - KSEL, four with the pins open).

```
             VQ ──────────────┬──────────────┬───────────────────────┐
                        dacq_midrail ─VMID─► cascode gates      upper domain (VDD..VQ)
 CATH ◄──┬── dacq_stack ◄─RCH_B──── dacq_shift_up ◄─┐      dacq_comparator ─DET_HI─┐
 (pad)   └──────────────────────────────────────────┼───── (clamp, keepers)        │
                                                    │                             ▼
             core domain (VSS..VDD)  QN,PRE ◄── dacq_holdoff ◄── DET ◄── dacq_shift_dn
                                             (ramps, sequencer)            │ DOUT (VDDD)
                                                                           ▼
 CLK, RST_N, KSEL[1:0] ─ dacq_ksel ──────► dacq_decision (four channels) ──► BIT, HIT[3:0]
```

## Results

Figures come from schematic runs (no layout is drawn yet), with estimated wire loads, by
`signoff sim signoff/dacq.toml BENCH --corner typical` on this landing's cells. The
limits are the specification's. The sign-off run in CI repeats every row at every corner
and prints the open items of `signoff/pending`.

| Row | Limit | Typical | Source |
|---|---|---|---|
| Detection threshold below VQ | 140 to 260 mV | 194 mV | threshold bench, schematic, no mismatch |
| Detection to quench onset | at most 2.5 ns | 1.50 ns | channel bench, schematic |
| Dead time | 8 to 12 ns | 10.75 ns | channel bench, schematic |
| Recharge to within 50 mV | at most 3.0 ns | 2.39 ns | channel bench, schematic |
| Power per channel at 20 Mcounts/s | at most 3.5 mW | see power bench | power bench, schematic |
| Four channels and logic, typical | 0 errors | 0 errors | top bench, schematic, d_cosim |
| MOS stress over 100 events | 3.6 V gate, 4.0 V drain | not measured (see pending) | stress bench |

The channel bench also prints the plan's review cases: the cathode voltage when M2
closes (1.87 V), the keeper lead over QN (0.46 ns) and the keeper to M2 non-overlap at
the device thresholds (0.28 ns). A photon 1.0 ns into recharge still arrives before M2
has lifted the cathode above breakdown, so it gives no second pulse at this landing
(listed in `signoff/pending`).

Power counts VDD as zero when its mean current is negative, because the upper domain
returns its current into VDD and an ordinary regulator cannot sink it. The power bench
prints the returned current (`vdd_return_ua`). The system must either sink that current
on VDD or load VDD with at least as much.

## Supplies

| Net | Range | Use |
|---|---|---|
| VQ | 6.0 to 6.6 V, twice VDD | quench rail, top of the upper domain |
| VDD | 3.0 to 3.3 V | core domain and floor of the upper domain |
| VDDD | 1.08 to 1.32 V | logic and the DOUT outputs |
| IBIAS | 20 uA into the pin | bias of the comparators and the hold-off ramps |

VQ must stay at most 2 VDD + 0.3 V at all times, so VDD comes up first and goes down last.

## Use

The project needs the `signoff` command (installed on this machine), ngspice with the
kit's OSDI models, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is
on the pending list.

- `make` builds the logic for ngspice and runs the whole circuit at typical (the top
  bench, then the channel bench), printing their figures.
- `make test` is the test command: it runs the Python tests and `signoff run` on each
  configuration in `signoff/`, then prints `signoff/pending`. CI calls it from `.ci/run`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels above (`dacq_channel`, `dacq_top`) |
| `benches/` | ngspice decks, the bench SPAD, the stress command and the arrival generator |
| `rtl/` | `dacq_decision` and its d_cosim wrapper |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest for the stress command, the arrivals and the logic |
| `doc/` | design review table and design notes |

## Run times

Measured on this machine, one thread a run: the top bench takes about 4 minutes for its
four bits, and the channel bench about 30 s for its four passes. The top bench was
shortened from 12 bits to 4 (1010) because 12 bits took over 25 minutes a run.
