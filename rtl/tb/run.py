#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  compile and run the Icarus benches of ap_ctrl
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ["rtl/ap_ctrl.sv"]
BENCHES = ["rtl/tb/ap_ctrl_tb.sv:failures", "rtl/tb/ap_ctrl_reset_tb.sv:unknown_outputs"]
FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def tool(command, what):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from None


def run_bench(source, figure, folder):
    """Figure printed by one bench, checked against its own FAIL lines."""
    top = Path(source).stem
    image = folder / f"{top}.vvp"
    built = tool(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *DESIGN, source],
                 f"{top}: iverilog")
    if built.returncode != 0:
        raise BenchError(f"{top}: compile failed\n{built.stdout}{built.stderr}")

    ran = tool(["vvp", "-n", str(image)], f"{top}: vvp")
    sys.stdout.write(ran.stdout)
    if ran.returncode != 0:
        raise BenchError(f"{top}: simulation failed with exit code {ran.returncode}\n{ran.stderr}")

    lines = ran.stdout.splitlines()
    values = [int(match.group(2)) for match in map(FIGURE.match, lines)
              if match and match.group(1) == figure]
    if len(values) != 1:
        raise BenchError(f"{top}: expected one '{figure} = N' line, found {len(values)}")

    failed = sum(line.startswith("FAIL ") for line in lines)
    passed = sum(line.startswith("PASS ") for line in lines)
    if failed + passed == 0:
        raise BenchError(f"{top}: no PASS or FAIL lines")
    if failed != values[0]:
        raise BenchError(f"{top}: {figure} = {values[0]} but {failed} FAIL lines")
    return values[0]


def main(argv):
    parser = argparse.ArgumentParser(description="Run the logic benches of ap_ctrl in Icarus.")
    parser.add_argument("benches", nargs="*", default=BENCHES, metavar="SOURCE:FIGURE")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl" / "tb")))
    parser.add_argument("--strict", action="store_true", help="exit non-zero on any failed check")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for bench in args.benches:
            source, _, figure = bench.rpartition(":")
            if not source or not figure:
                raise BenchError(f"bench {bench!r} is not SOURCE:FIGURE")
            total += run_bench(source, figure, args.out.resolve())
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    return 2 if args.strict and total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
