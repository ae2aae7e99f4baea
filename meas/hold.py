"""Hold static noise margin of one bitcell on the array source's standby level.

bench/hold.sp writes $SIGNOFF_DIR/hold.txt in the format of bench/snm.sp (see meas.snm):
one row per sweep point of the forced storage-node voltage x (0 to the supply), with
qb_of_q and q_of_qb the two half-cell curves, taken with the word line low and the
cell's source held at the level where vssa settles in standby. The low end of each curve
is then that level instead of 0 V, so the butterfly is smaller; its lobes are found as
for the read SNM (meas.snm.lobes: the largest square of each lobe along the lines of
slope 1), and

    hold_snm_mv = min(SNM_q0, SNM_q1) in mV.

A curve that swings less than half the supply (a source level above about vdd/2) is not
taken as an inverter characteristic, and a missing, truncated or garbled file raises
SNMError: no number is printed then.
"""

import sys

from meas.snm import report

FILE = "hold.txt"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return report(argv, FILE, "hold SNM", "hold_snm_mv", "the cell keeps one state only")


if __name__ == "__main__":
    sys.exit(main())
