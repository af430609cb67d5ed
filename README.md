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

The datasheet (`doc/datasheet.rst`) gives every figure with its source and run. The
schematic figures below come from the clean-clone CI run of commit 0616897
(`signoff/dacq.toml` at the four corners). The extracted ones come from `signoff sim` runs of
the benches of `signoff/channel.toml` at each corner on commit a06fdfa, whose circuit and
drawing are the same, and the extracted power from the power bench on that drawing.
`signoff/dacq.toml` still judges the schematics. The drawn channel passes DRC and LVS, but
its extracted dead time, recharge and stress rows miss, and it misses its area and wiring
budgets; those rows are open in `signoff/pending`.

| Row | Limit | Typical | Four corners | Source |
|---|---|---|---|---|
| Detection threshold below VQ | 140 to 260 mV | 179 to 211 mV | 158 to 232 mV, 120 mismatch samples | schematic |
| Detection to quench onset | at most 2.5 ns | 1.27 ns | 1.16 to 1.55 ns | schematic |
| Detection to quench onset | at most 2.5 ns | 1.79 ns | 1.60 to 2.22 ns | extracted |
| Detection to quench onset, photon after a second at rest | at most 2.5 ns | 1.79 ns | 1.60 to 2.23 ns | extracted |
| Dead time | 8 to 12 ns | 9.70 ns | 8.83 to 10.29 ns | schematic |
| Dead time | 8 to 12 ns | 13.00 ns | 11.75 to 14.10 ns (missed) | extracted |
| Recharge to within 50 mV | at most 3.0 ns | 1.92 ns | 1.60 to 2.45 ns | schematic |
| Recharge to within 50 mV | at most 3.0 ns | missed | missed at every corner (M2's turn-off lifts the cathode above VQ + 50 mV; the figures count only VQ - 50 mV) | extracted |
| Power per channel at 20 Mcounts/s | at most 3.5 mW | 3.08 mW | typical only | schematic |
| Power per channel at 20 Mcounts/s | at most 3.5 mW | 3.72 mW (missed) | typical only | extracted |
| Four channels and logic | 0 errors | 0 | 0 at four corners and 20 mismatch samples | schematic and RTL |
| MOS gate voltage over 100 events | at most 3.6 V | 3.59 V | 3.28 to 3.59 V | schematic |
| MOS gate voltage over 100 events | at most 3.6 V | missed | missed at typical and fast_cold: m2_safe in the hold-off rises above VDD, so xar3 sees more than 3.6 V gate to source and xms5 and xms6 gate to drain | extracted |
| MOS drain-source voltage over 100 events | at most 4.0 V | 3.84 V | 3.55 to 3.96 V | schematic |
| MOS drain-source voltage over 100 events | at most 4.0 V | missed | missed at typical and fast_cold: the PMOS cascodes xpa and xpb of xrch and xqn in dacq_shift_up see more than 4.0 V | extracted |
| Model against channel, counted rate | within 5 % | -2.17 % | -2.17 to 0 % | model and schematic |
| Logic bench, reset test, flow slack | 0 failures, 0 unknown, slack at least 0 | 0 of 1278, 0, +0.12 ns setup and hold | flow at slow and fast | RTL and routed logic |

Power counts VDD as zero whenever its mean current flows back into the supply. VDD takes
back spikes of up to 12.9 mA at the quench and recharge edges and needs local
decoupling.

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
kit's OSDI models, Icarus Verilog, KLayout with its Python module (`PYTHON_EXE`),
yosys, OpenROAD with its flow (`FLOW_HOME`) and the IHP SG13G2 kit under `PDK_ROOT`.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is on the pending list.

- `make` builds the logic for ngspice and runs the whole circuit at typical (the top
  bench, then the channel bench), printing their figures.
- `make layout` draws the channel into `build/layout/dacq_channel.gds`, which
  `signoff/channel.toml` checks. `make lvs-klayout` runs the kit's own KLayout LVS deck on
  it once (outside CI; doc/layout.rst records its result). The sign-off's LVS is the one
  that gates.
- `make test` is the test command: it runs the Python tests, draws the layout and runs
  `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. CI
  calls it from `.ci/run`.
- `make crossings`, `make powerup` and `make top12` are runs outside CI
  (benches/recorded.toml): the channel and threshold benches at the four crossings of
  the supply, temperature, transistor and passive corners that the sign-off corners
  leave out (doc/crossings.rst), the power-up and power-down ramps in both orders at 1
  and 10 us, and the top bench with twelve bits.
- `doc/plot_event.py` and `doc/plot_model.py` make the datasheet's plots from channel,
  `ber` and `arrivals` run folders.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels above (`dacq_channel`, `dacq_top`) |
| `benches/` | ngspice decks, the power-up supplies, the bench SPAD, the stress, rest, power-up and logic commands, the arrival generator and the configuration of the runs outside CI |
| `model/` | the channel model, its timing from a channel run, the bit-error search and the model's decision function |
| `rtl/` | `dacq_decision` and its d_cosim wrapper |
| `flow/` | the OpenROAD flow script, configuration and constraints of the decision logic |
| `layout/` | the klayout.db script that draws the channel, and pictures of it |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | pytest for the commands, the model and the logic; test cases; the planted faults |
| `doc/` | datasheet, design review table, design notes, layout, logic, model and crossing notes |

## Run times

The clean-clone run of `.ci/run` on commit 0616897 took 30.0 minutes on 8 cores and 217 CPU
minutes, and ended SIGNOFF OPEN for `signoff/channel.toml` and SIGNOFF PASS for
`signoff/dacq.toml`, whose spec took 27.8 minutes. Each run is one thread, so a bench's CPU
minutes are the sum of its runs' times, measured under the load of the whole run:

| Bench | Runs | CPU minutes | Wall minutes |
|---|---|---|---|
| top | 24 (4 corners, 20 mismatch samples) | 97.6 | 20.8 |
| arrivals | 4 | 53.9 | 14.4 |
| threshold | 120 (30 mismatch samples at 4 corners) | 31.3 | 4.0 |
| recovery | 4 | 15.2 | 4.4 |
| power | 1 | 3.5 | 3.5 |
| channel, extracted (signoff/channel.toml) | 4 | 3.0 | 0.8 |
| idle, extracted (signoff/channel.toml) | 4 | 2.8 | 0.8 |
| ber | 4 | 2.0 | 1.4 |
| channel | 4 | 1.5 | 0.4 |
| idle | 4 | 1.3 | 0.7 |
| logic_flow | 1 | 0.9 | 0.9 |
| rest, nobias, logic_bench, logic_reset, wiring | 4, 4, 1, 1, 4 | under 1 each | under 1 |

The planted faults add their rows' runs on patched copies (under a minute of wall time
in that run). The arrivals runs simulate 100 arrivals each and the top runs four bits.
The idle runs cross a second of rest in large steps, which costs little, because nothing
moves.
