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

Figures come from schematic runs (no layout is drawn yet) with estimated wire loads,
all from one sign-off run (`signoff run signoff/dacq.toml` in `.ci/run`, on a clean
clone, the four corners and the mismatch samples). The limits are the specification's.
Open rows are in `signoff/pending`.

| Row | Limit | Typical | Four corners | Source |
|---|---|---|---|---|
| Detection threshold below VQ | 140 to 260 mV | 177 to 216 mV, 30 samples | 155 mV fast_cold to 242 mV slow_hot, 120 samples | threshold bench, schematic |
| Detection to quench onset | at most 2.5 ns | 1.46 ns | 1.24 to 1.88 ns | channel bench, schematic |
| Dead time | 8 to 12 ns | 10.74 ns | 9.27 ns fast_cold to 12.08 ns slow_hot (missed) | channel bench, schematic |
| Recharge to within 50 mV | at most 3.0 ns | 2.40 ns | 1.99 ns fast_cold to 3.12 ns slow_hot (missed) | channel bench, schematic |
| Power per channel at 20 Mcounts/s | at most 3.5 mW | 3.24 mW | typical only | power bench, schematic |
| Four channels and logic | 0 errors | 0 errors, and 0 in 5 samples | 0 at every corner and in all 20 samples | top bench, schematic, d_cosim |
| MOS gate voltage over 100 events | at most 3.6 V | 4.09 V (missed) | 3.86 to 4.22 V (missed) | arrivals bench, schematic |
| MOS drain-source voltage over 100 events | at most 4.0 V | 5.19 V (missed) | 4.86 to 5.19 V (missed) | arrivals bench, schematic |

Every run of the sign-off completes. Each bench powers up from 0 V and checks that
the channel is armed before its first photon. The gate figure is set by a latch of the
recharge up-shifter at the end of the supply ramps, and the drain figure by the PMOS
cascodes of the up-shifters as their latches flip. The devices at the cathode stay
inside their ratings over the 100 arrivals, with at most 3.79 V drain-source on M3r
(the same runs' waveforms, judged device by device).

The channel bench also prints the review cases of the plan: the cathode voltage when
M2 closes (1.89 V), the keeper lead over QN (0.45 ns) and the keeper to M2
non-overlap at the device thresholds (0.29 ns), all at typical. A photon 1.0 ns into
recharge still arrives before M2 has lifted the cathode above breakdown, so it gives
no second pulse.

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
| `benches/` | ngspice decks, the power-up supplies, the bench SPAD, the stress measurement of the arrivals bench and the arrival generator |
| `rtl/` | `dacq_decision` and its d_cosim wrapper |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest for the stress measurement, the arrivals and the logic |
| `doc/` | design review table and design notes |

## Run times

Measured in the sign-off run on 8 cores, eight runs at once, one thread a run: the top
bench takes about 9 minutes for its four bits, the arrivals bench about 15 minutes for
100 arrivals (933 s of ngspice at typical, 84,000 time points), the channel bench
about 100 s for its two passes, and a threshold sample about 20 s. The whole sign-off
run in `.ci/run` took 54 minutes and 370 CPU minutes, most of it in the 24 top runs. The top bench
was shortened from 12 bits to 4 (1010) because 12 bits took over 25 minutes a run.
