"""The cycle sequences that the benches drive, and what each read must return.

One place for them: bench/gen_decks.py writes the PWL stimuli of the decks from these
lists, and the post scripts (meas/macro.py) judge the waveforms against the same lists.

Timing: the clock's first rising edge at T_FIRST, then one edge a period, 50 % duty.
Inputs for a cycle change 40 % of a period before its rising edge (one nanosecond
after the previous falling edge at 10 ns, as the self-test launches them on the falling
edge). The macro bench runs at the plan's 10 ns; the split bench, which only reads,
at the 5 ns goal period, so that its 100 runs stay short.
"""

from dataclasses import dataclass, field

T = 10e-9          # clock period of the macro and sae_pin benches
T_SPLIT = 5e-9     # clock period of the split bench (reads only)
T_FIRST = 3e-9     # first rising edge; the circuit settles from its operating point before it
SETUP_SHARE = 0.4  # inputs change this share of a period before the rising edge
EDGE = 100e-12     # PWL edge into the kit buffers, which sharpen it

ONES = 0xFFFF


@dataclass(frozen=True)
class Cycle:
    op: str            # "W" write, "R" read, "-" idle (en = 0)
    addr: int = 0
    data: int = 0      # written word, or the word a read must return
    sae_tst: int = 0   # level of sae_tst through the cycle

    @property
    def en(self):
        return 0 if self.op == "-" else 1

    @property
    def we(self):
        return 1 if self.op == "W" else 0


def word(addr):
    """Data of the macro pattern: alternate rows hold complementary words."""
    return ONES if addr % 2 == 0 else 0x0000


@dataclass(frozen=True)
class Sequence:
    cycles: list
    period: float = T
    init: dict = field(default_factory=dict)  # row -> stored bit of the short path's column

    def edge(self, n):
        """Rising clock edge of cycle n."""
        return T_FIRST + n * self.period

    @property
    def t_end(self):
        return self.edge(len(self.cycles))


def power_up_word(addr):
    """Power-up contents for the macro bench: the complement of what will be written,
    so that every write flips every cell of its word."""
    return word(addr) ^ ONES


def macro_cycles():
    """Idle cycle, then every word written and read once (32 cycles).

    W0 W1 W2, then R(a) W(a+3) pairs, then the last reads: consecutive writes to
    consecutive addresses with differing data (R13); each read differs from the one
    before in every bit, so every dout rises and falls; each write lies between two
    reads and writes the complement of the word dout holds (R3); every column holds
    both values. sae_tst is high through every write and low in every read (R8): it
    rises in the clock-low half before each write, stays high across the write's edge,
    and must change nothing (the writes land, dout holds).
    """
    seq = [Cycle("-")]
    seq += [Cycle("W", a, word(a), sae_tst=1) for a in range(3)]
    for a in range(13):
        seq.append(Cycle("R", a, word(a)))
        seq.append(Cycle("W", a + 3, word(a + 3), sae_tst=1))
    seq += [Cycle("R", a, word(a)) for a in range(13, 16)]
    return seq


def macro():
    return Sequence(macro_cycles())


def column_init(given):
    """Power-up contents of the short path's 16 column cells, {row: bit}: every cell is
    set (an unset cell would sit balanced at mid-supply, leaking from both bitlines, and
    tip at random); row r holds r % 2 unless `given` names its bit."""
    return {r: given.get(r, r % 2) for r in range(16)}


def split():
    """Short read path: rows 0 and 1 start holding 0 and 1 (set as initial conditions:
    the bench measures reads, and the macro bench writes), and are read back."""
    return Sequence([Cycle("-"), Cycle("R", 0, 0x0000), Cycle("R", 1, ONES)],
                    period=T_SPLIT, init=column_init({0: 0, 1: 1}))


def array_word(addr):
    """Contents of word `addr` in the array split bench: the nibbles {~a, a, ~a, a}, so that
    over the 16 words every column holds eight 0s and eight 1s, and words a and 15 - a
    are each other's complement."""
    a = addr & 0xF
    n = a ^ 0xF
    return (n << 12) | (a << 8) | (n << 4) | a


def array_order():
    """The order in which the array split bench reads the words: 0, 15, 1, 14, ... 7, 8:
    each word a then its complement 15 - a, so that every second read changes every dout
    bit and every address line."""
    out = []
    for k in range(8):
        out += [k, 15 - k]
    return out


def array_split():
    """Every word of the whole macro read once, after one idle cycle, from contents set as
    initial conditions (array_word): the split at sense enable of every one of the 256
    cells. Each read follows the idle cycle or a read. At the 5 ns goal period, as the
    split bench: the bench needs a 20 ps cap on the time step to read the split within
    about 1 % (bench/gen_decks.py), and its cost goes with the time simulated."""
    return Sequence([Cycle("-")] + [Cycle("R", a, array_word(a)) for a in array_order()],
                    period=T_SPLIT)


def sae_pin():
    """sae_tst bench on the short read path.

    Rows 0, 1 and 2 start holding 0, 1 and 1 (initial conditions), the other rows the
    background of column_init. Rows 0 and 1 are first read with sae_tst low (these must
    be right, or no figure is printed). Then row 0 is read twice with sae_tst held high
    from before the clock edge, once holding 0 and once holding 1, each after the same
    two cycles (reads of row 2 with sae_tst low) and at the same address, so that the
    two early reads see the same history, the same decode and the same timing, and a
    sense amplifier that fires on no split cannot get both right (R9). Between them,
    with sae_tst still high from the first early read, a write of 1 to row 0 follows at
    once: a read then a write with sae_tst high must not lose the write (second review,
    case 3); the early read of the 1 and a last read with sae_tst low show it landed.
    """
    return Sequence([Cycle("-"),
                     Cycle("R", 0, 0x0000), Cycle("R", 1, ONES),
                     Cycle("R", 2, ONES), Cycle("R", 2, ONES),
                     Cycle("R", 0, 0x0000, sae_tst=1),
                     Cycle("W", 0, ONES, sae_tst=1),
                     Cycle("R", 2, ONES), Cycle("R", 2, ONES),
                     Cycle("R", 0, ONES, sae_tst=1),
                     Cycle("R", 0, ONES)],
                    init=column_init({0: 0, 1: 1, 2: 1}))
