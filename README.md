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

Figures come from schematic runs (no layout is drawn yet) with estimated wire loads.
The sign-off run (`signoff run signoff/dacq.toml`, all corners) made every figure below
except the first threshold figure, which is `signoff sim signoff/dacq.toml threshold
--corner typical --samples 0`. The limits are the specification's. Open rows, with
their figures at the other corners, are in `signoff/pending`.

| Row | Limit | Typical | Other corners | Source |
|---|---|---|---|---|
| Detection threshold below VQ | 140 to 260 mV | 194 mV, no mismatch | 168 to 228 mV in the samples that ran; open | threshold bench, schematic |
| Detection to quench onset | at most 2.5 ns | 1.50 ns | 1.25 ns fast_cold, 1.93 ns slow_hot | channel bench, schematic |
| Dead time | 8 to 12 ns | 10.75 ns | 8.04 ns fast_cold, 14.67 ns slow_hot (missed) | channel bench, schematic |
| Recharge to within 50 mV | at most 3.0 ns | 2.39 ns | 1.99 ns fast_cold, 3.12 ns slow_hot (missed) | channel bench, schematic |
| Power per channel at 20 Mcounts/s | at most 3.5 mW | 3.24 mW | typical only | power bench, schematic |
| Four channels and logic | 0 errors | 0 errors | 0 at fast_cold and slow_hot | top bench, schematic, d_cosim |
| MOS gate voltage over 100 events | at most 3.6 V | no value | 3.45 V slow_hot | stress bench, schematic |
| MOS drain-source voltage over 100 events | at most 4.0 V | no value | 4.83 V slow_hot (missed) | stress bench, schematic |

At slow_cold, and in every mismatch sample of the top bench, ngspice stops (no operating
point, or a time step too small), so those figures are missing rather than met. The
stress run completes only at slow_hot.

The channel bench also prints the review cases of the plan: the cathode voltage when
M2 closes (1.87 V), the keeper lead over QN (0.46 ns) and the keeper to M2
non-overlap at the device thresholds (0.28 ns). A photon 1.0 ns into recharge still
arrives before M2 has lifted the cathode above breakdown, so it gives no second pulse.

Power counts VDD as zero whenever its mean current flows back into the supply, because
the upper domain returns its current into VDD and an ordinary regulator cannot sink it.
In the power run at typical (one channel at 20 Mcounts/s, with the bias block on VDD)
VDD still supplies a net 105 uA (`vdd_return_ua` prints -105), so it did not have to
sink current there. The current returned into VDD by four idle channels has not been
measured yet, and the datasheet figure for it is still open.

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
four bits, the stress bench about 10 minutes for 100 arrivals (581 s of ngspice at
slow_hot, 33,000 time points), and the channel bench about 30 s for its three passes.
The top bench was shortened from 12 bits to 4 (1010) because 12 bits took over 25
minutes a run. The whole sign-off run takes about 30 minutes on 8 cores.
