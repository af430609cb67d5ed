Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come
from schematic runs at the typical corner unless stated.

Up-shifter latch never flipped
------------------------------

The first dacq_upshift had a full cross-coupled latch with NMOS finishers as strong as
its PMOS. A branch pulls its latch node down only through the PMOS cascode, which stops
near VMID + |Vtp| + 1 V (about 4.6 to 5.0 V). The latch tripped near 5.1 V, so the
operating point settled in the wrong state and the input could not move it.

Starving the finishers let the latch flip, but the rising side was then pulled up by a
PMOS with only 1.6 V of gate drive and took over 1 ns, and the middle node of the
branch that had just turned off followed it up.

The fix is a capacitive kick: each input edge is coupled onto its latch node through
37 fF of cap_cmim. The latch flips in about 0.1 ns in both directions, and the kick
also drags the branch's middle node down, so the NMOS cascode does not see VQ over an
inner node that has already fallen to VMID - Vtn. The same kick is used in
dacq_shift_dn. QP now follows QN by about 0.15 ns in both directions.

Schmitt trigger feedback of the wrong type
------------------------------------------

The comparator's Schmitt trigger had its feedback devices swapped (an NMOS where the
PMOS belongs and the other way round), so each one fought the output stage instead of
shifting its threshold. DET_HI swung only from 3.55 to 6.2 V. With the feedback PMOS
from the pull-up stack's middle node to VDD and the feedback NMOS from the pull-down
stack's middle node to VQ, DET_HI swings rail to rail.

Keeper latch with no defined start
----------------------------------

The latch that tells the pre-charge phase from a fresh detection (post_quench in
dacq_comparator) was set by QP and cleared only in recharge. Its operating point could
come up set, and the first detection after power-up then engaged the keepers only
through QP, 0.4 ns after QN. It is now also cleared whenever DET_HI is low, which
is true in every armed state.
