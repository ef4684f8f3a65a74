"""A1's trim DAC, the successive-approximation search of ldo_ctrl, and its sequence timing.

Sign convention: offset_mv is A1's input offset as the DAC must cancel it, so a positive offset
needs a larger code, and Q reads 1 while offset_mv - dac_mv(code, half) is positive.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

# ldo_ctrl's parameters and its two-flop EN synchroniser, as in the RTL
SETTLE_CYCLES = 3
BIT_CYCLES = 2
PARK_CYCLES = 2
SOFT_CYCLES = 6
SYNC_CYCLES = 2


@dataclass(frozen=True)
class Trim:
    lsb_mv: float = 0.6        # A1 input step of one code
    bits: int = 5
    memory_lsb: float = 0.0    # a residual in (0, memory_lsb] reads as Q = 0
    half_side: int = -1        # HALF's unit on ITP (+1) or ITN (-1, as drawn)

    @property
    def top(self):
        return 2 ** self.bits - 1


def dac_units(code, half, trim):
    """ITP - ITN in units of Iu: bit k steers 2^k Iu, and HALF adds one Iu on its side."""
    return 2 * np.asarray(code) - trim.top + trim.half_side * np.asarray(half)


def dac_mv(code, half, trim):
    # one code moves 2 Iu from ITN to ITP, which is one LSB at A1's input
    return dac_units(code, half, trim) / 2 * trim.lsb_mv


def residual_mv(offset_mv, code, trim=Trim()):
    """A1's input error in normal operation (HALF off) with this code."""
    return np.asarray(offset_mv, dtype=float) - dac_mv(code, 0, trim)


def comparator(offset_mv, code, trim):
    """Q at the strobe, with HALF on as in calibration."""
    residual = (np.asarray(offset_mv, dtype=float) - dac_mv(code, 1, trim)) / trim.lsb_mv
    return residual > trim.memory_lsb


def search(offset_mv, trim=Trim()):
    """Code at the end of the search: MSB first, each trial bit kept while Q reads 1."""
    offset = np.asarray(offset_mv, dtype=float)
    code = np.zeros(offset.shape, dtype=int)
    for bit in reversed(range(trim.bits)):
        trial = code | (1 << bit)
        code = np.where(comparator(offset, trial, trim), trial, code)
    return int(code) if code.ndim == 0 else code


# Sequence timing
# Cycle n is the n-th rising CLK edge after EN rises, and each event is the change that edge makes.
# A stopped clock moves nothing, so these counts hold with any pause between edges.
@dataclass(frozen=True)
class Timeline:
    strobes: tuple
    valid: int                 # 0 when no search runs
    preset_off: int
    ready: int


def cold_start(trim=Trim()):
    leave_idle = SYNC_CYCLES + 1
    first_trial = leave_idle + SETTLE_CYCLES
    strobes = tuple(first_trial + BIT_CYCLES - 1 + BIT_CYCLES * k for k in range(trim.bits))
    valid = first_trial + BIT_CYCLES * trim.bits
    soft_start = valid + PARK_CYCLES
    preset_off = soft_start + SOFT_CYCLES + 1
    return Timeline(strobes, valid, preset_off, preset_off + 1)


def warm_wake():
    preset_off = SYNC_CYCLES + 1 + SOFT_CYCLES + 1
    return Timeline((), 0, preset_off, preset_off + 1)


def valid_after_en_fall(cycle, trim=Trim()):
    """Whether the code is kept valid when EN falls after edge `cycle` of a cold start."""
    return cycle >= cold_start(trim).valid


# Case list for the logic testbench
# The testbench counts in sixteenths of an LSB from the offset that code 0 cancels, so the cases
# use a 1 mV LSB, on which every sixteenth is exact in floating point. The list names the side
# of HALF's unit, which the testbench's comparator follows.
SIXTEENTHS = 16
COLUMNS = ("offset memory en_fall clock_stop code valid_before valid_after "
           "strobe1 strobe2 strobe3 strobe4 strobe5 code_valid preset_off ready "
           "wake_preset_off wake_ready")


def decision(code, trim=Trim()):
    """Offset in sixteenths above which the search keeps `code`."""
    return SIXTEENTHS * code + SIXTEENTHS // 2 * trim.half_side


def case_line(offset, memory=0, en_fall=0, clock_stop=0):
    trim = Trim(lsb_mv=1.0, memory_lsb=memory / SIXTEENTHS)
    offset_mv = offset / SIXTEENTHS - trim.top / 2
    code = search(offset_mv, trim)
    valid_before = int(en_fall > 0 and valid_after_en_fall(en_fall, trim))
    run = warm_wake() if valid_before else cold_start(trim)
    strobes = run.strobes or (0,) * trim.bits
    wake = warm_wake()
    fields = (offset, memory, en_fall, clock_stop, code, valid_before, 1, *strobes, run.valid,
              run.preset_off, run.ready, wake.preset_off, wake.ready)
    return " ".join(str(field) for field in fields)


def cases():
    lines = []

    # every code, a quarter LSB above the middle of its bin
    for code in range(32):
        lines.append(case_line(decision(code) + 12))

    # ends of the range and beyond
    for offset in (-1000, -16, 0, decision(0), decision(0) + 1, decision(31), decision(31) + 1,
                   512, 800, 2000):
        lines.append(case_line(offset))

    # exact decision boundaries, where a zero residual reads low
    for code in (1, 5, 8, 15, 16, 24, 30):
        lines.append(case_line(decision(code)))
        lines.append(case_line(decision(code) + 1))

    # comparator memory, which reads small positive residuals low
    for code, above, memory in ((16, 1, 1), (16, 1, 4), (16, 3, 2), (16, 4, 4), (16, 5, 4),
                                (16, -1, 4), (21, 1, 4), (12, 2, 4), (12, 2, 1), (31, 0, 4),
                                (31, 1, 4), (3, 8, 4)):
        lines.append(case_line(decision(code) + above, memory))

    # EN low during the synchroniser, the search, the park phase and the soft enable
    for offset, en_fall in ((100, 1), (300, 3), (500, 7), (37, 9), (420, 12), (250, 15),
                            (250, 16), (333, 17), (170, 20), (90, 25)):
        lines.append(case_line(offset, en_fall=en_fall))

    # CLK stopped after an edge, and EN low mid-search before a stopped clock
    for offset, stop in ((140, 1), (140, 2), (230, 6), (230, 7), (410, 10), (60, 15), (60, 16),
                         (470, 17), (300, 22), (300, 25), (300, 26)):
        lines.append(case_line(offset, clock_stop=stop))
    lines.append(case_line(389, en_fall=11, clock_stop=8))
    lines.append(case_line(345, memory=4, en_fall=13, clock_stop=13))
    return lines


def write_cases(path):
    lines = cases()
    with open(path, "w") as file:
        file.write(f"# {COLUMNS}\n")
        file.write(f"half_side {Trim().half_side}\n")
        file.write("".join(line + "\n" for line in lines))
        file.write(f"end {len(lines)}\n")
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("cases", help="write the logic testbench's case list")
    writer.add_argument("file")
    arguments = parser.parse_args(argv)
    count = write_cases(arguments.file)
    print(f"{count} cases in {arguments.file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
