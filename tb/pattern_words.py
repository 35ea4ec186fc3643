#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pattern_words.py : bits of the RTL's PRBS7 generator from Icarus
# ------------------------------------------------------------------------------
"""python3 tb/pattern_words.py BUILD_DIR COUNT [SEED]

Prints the first COUNT bits of coeffshift_ctrl's pattern port after a write
of SEED (0x7f by default) to register PRBS, as one line of 0 and 1, the
earliest bit first. Exits nonzero if the build or the run fails.
"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "coeffshift_pattern_tb"


def pattern_bits(build_dir, count, seed=0x7F):
    """The first `count` bits of the generator, as a string of 0 and 1."""
    build_dir = pathlib.Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / f"{TOP}.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / f"{TOP}.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + [str(path) for path in sources],
                   check=True, capture_output=True, text=True)
    words = (count + 15) // 16
    run = subprocess.run(["vvp", "-n", str(image), f"+words={words}", f"+seed={seed:x}"],
                         check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.split() if set(line) <= {"0", "1"} and len(line) == 16]
    if len(lines) != words:
        raise RuntimeError(f"the generator gave {len(lines)} words of {words}")
    return "".join(lines)[:count]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    seed = int(argv[2], 0) if len(argv) == 3 else 0x7F
    if not 0 <= seed < 0x80:
        print(f"pattern_words.py: seed {argv[2]} does not fit 7 bits", file=sys.stderr)
        return 2
    try:
        bits = pattern_bits(argv[0], int(argv[1]), seed)
    except (subprocess.CalledProcessError, RuntimeError, OSError) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"pattern_words.py: {error} {detail}".strip(), file=sys.stderr)
        return 1
    print(bits)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
