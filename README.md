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

Figures come from schematic runs with estimated wire loads. Four blocks are drawn
(layout/), but the channel is not, so nothing is extracted yet. The figures below are
from `signoff sim` runs of each bench at the four corners made on the circuit of
commit 3ff99f1 before its CI run, or from the clean-clone CI run of that commit where
the row says so. The limits are the specification's. Open rows are in
`signoff/pending`.

| Row | Limit | Typical | Four corners | Source |
|---|---|---|---|---|
| Detection threshold below VQ | 140 to 260 mV | 184 to 218 mV, 30 samples | 162 mV fast_cold to 242 mV slow_hot in 118 of 120 samples; 2 fast_cold samples stopped (see below) | threshold bench, schematic, clean-clone CI run of 3ff99f1 |
| Detection to quench onset | at most 2.5 ns | 1.81 ns | 1.53 ns fast_cold to 2.35 ns slow_hot | channel bench, schematic |
| Dead time | 8 to 12 ns | 10.73 ns | 9.67 ns fast_cold to 11.56 ns slow_hot | channel bench, schematic |
| Recharge to within 50 mV | at most 3.0 ns | 2.56 ns | 2.11 ns fast_cold to 3.35 ns slow_hot (missed) | channel bench, schematic |
| Power per channel at 20 Mcounts/s | at most 3.5 mW | 3.39 mW | typical only | power bench, schematic |
| Four channels and logic | 0 errors | 0 errors | 0 at slow_hot; the other corners and the 20 samples run in CI | top bench, schematic, d_cosim |
| MOS gate voltage over 100 events | at most 3.6 V | 3.69 V (missed) | 3.40 V slow_cold to 3.89 V slow_hot (missed) | arrivals bench, schematic, clean-clone CI run of 3ff99f1 |
| MOS drain-source voltage over 100 events | at most 4.0 V | 3.83 V | 3.60 V slow_cold to 3.89 V slow_hot | arrivals bench, schematic, clean-clone CI run of 3ff99f1 |

Each bench powers up from 0 V and checks that the channel is armed before its first
photon. In the CI run of 3ff99f1, 2 of the 30 fast_cold threshold samples stopped in
the power-up quench (time step too small at IBIAS), so the threshold row failed there.
The benches now put 1 pF of pad capacitance on IBIAS, with which all 30 fast_cold
samples completed in a separate run; the design notes give the details. The gate
figure is set by the hold-off's latch devices and, at slow_hot, by the down-shifter's
core latch at the end of the power-up.

The dead time is one ramp on cap_cmim, charged by a mirror of IBIAS, whose trips at
1/32 and 1/2 of VDD are read by PMOS-input comparators. The channel bench prints its
parts: detection to DET 1.47 ns, the ramp from DET to the last trip 8.92 ns and the
last trip to re-arm 0.34 ns, all at typical. M2 opens once DET has fallen, 9.69 ns
after detection at typical but 12.40 ns at slow_hot, 0.84 ns after re-arm there. The
recovery bench places photons by the cathode's state (early and late in recharge, in
nine 50 ps steps around the last trip, and 0.5 ns after re-arm). Each gives exactly two
DOUT pulses and re-arms at the four corners, with no runt on QN or RCH_B. The
cathode rests within 13 mV of VQ 5 ns after re-arm at every corner.

Power counts VDD as zero whenever its mean current flows back into the supply, because
the upper domain returns its current into VDD and an ordinary regulator cannot sink it.
In the power run at typical (one channel at 20 Mcounts/s, with the bias block on VDD)
VDD supplies a net current, but four armed channels with the bias block return
27.5 uA into VDD at typical and 66.5 uA at slow_hot (`vdd_idle_ua` of the top bench),
so VDD must be able to sink that much at rest. VDD also takes spikes of up to 9.6 mA
back (`vdd_sink_peak_ma` of the power bench at typical) and needs local decoupling.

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
- `make layout` draws the channel into `build/layout/dacq_channel.gds`, which
  `signoff/channel.toml` checks, so it must run before `make test` (its `PYTHON_EXE` needs
  the klayout module).
- `make test` is the test command: it runs the Python tests and `signoff run` on each
  configuration in `signoff/`, then prints `signoff/pending`. CI calls it from `.ci/run`.
- `make crossings`, `make powerup` and `make top12` are runs outside CI
  (benches/recorded.toml): the channel and threshold benches at the four crossings of
  the supply, temperature, transistor and passive corners that the sign-off corners
  leave out, the power-up and power-down ramps in both orders at 1 and 10 us, and the
  top bench with twelve bits.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels above (`dacq_channel`, `dacq_top`) |
| `benches/` | ngspice decks, the power-up supplies, the bench SPAD, the stress, rest and power-up commands, the arrival generator and the configuration of the runs outside CI |
| `layout/` | the klayout.db script that draws the channel's blocks, and pictures of them |
| `rtl/` | `dacq_decision` and its d_cosim wrapper |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest for the stress, rest and power-up commands, the arrivals and the logic; the planted faults |
| `doc/` | design review table and design notes |

## Run times

The sign-off run of this landing in CI is the timed run. Before the commit, with eight
runs at once on 8 cores, the top bench took about 14 minutes a run for its four bits,
the recovery bench about 12 minutes, the channel bench about 3 minutes and the power
bench about 8 minutes, and an arrivals run took over 30 minutes. The whole sign-off is
therefore well over the 30-minute aim (pending).
