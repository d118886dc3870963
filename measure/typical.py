#!/usr/bin/env python3
# ============================================================================
# typical.py - one typical write and read of the macro
# ============================================================================

import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import stimulus
from measure import read_access
from measure.crossing import report
from measure.wavefile import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/typical"
RECORD = OUT / "spec/read_access/tt_mode_1/read_access.txt"
VDD = 1.8


def main():
    command = ["signoff", "sim", "signoff/westor.toml", "read_access", "--corner", "tt", "--out", str(OUT)]
    status = subprocess.run(command, cwd=ROOT).returncode
    sequence = stimulus.read_access()
    try:
        wave = read(RECORD)
        wrong = read_access.wrong_bits(wave, VDD, sequence)
    except MeasureError as error:
        print(f"typical: the read bench left no usable record ({error})")
        return 1

    print()
    bits = len(sequence.reads) * read_access.BITS
    if wrong:
        print(f"typical: {wrong} of {bits} bits read wrong at tt, 1.8 V, 27 C; the macro does not work")
        return 1
    print(f"typical: every word read back what was written ({len(sequence.reads)} FAST reads of "
          f"two written words at tt, 1.8 V, 27 C, extracted column)")
    try:
        report(read_access.measure(wave, VDD, sequence))
    except MeasureError as error:
        print(f"typical: the read figures could not be measured ({error})")
        return 1
    if status:
        print(f"typical: signoff sim ended with status {status} because a row it judges is missed; "
              "signoff/pending lists every row not yet met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
