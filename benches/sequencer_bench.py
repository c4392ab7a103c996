"""The sequencer's self-checking bench in Icarus: failures against its reference model and output
bits unknown after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

import harness
from harness import BenchError

SOURCES = ["rtl/apura_seq.sv", "rtl/apura_seq_tb.sv"]
TOP = "apura_seq_tb"
FIGURES = ["checks", "conversions", "failures", "unknown_outputs"]


def parse(text):
    """The bench's figures from its log: each exactly once, as a whole number."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = N' in the bench's log, where one is expected")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        values[name] = int(found[0])
    if values["checks"] == 0:
        raise BenchError("the bench checked nothing")
    return values


def run(folder, sources=SOURCES, top=TOP):
    """Compile and run the bench in folder; its log goes to folder/bench.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program),
                            *[str(harness.ROOT / s) for s in sources]], capture_output=True, text=True)
    if build.returncode != 0 or not program.exists():
        raise BenchError("iverilog failed: " + build.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}: " + (result.stdout + result.stderr).strip()[-2000:])
    for line in result.stdout.splitlines():
        if line.startswith("mismatch:"):
            print(line, file=sys.stderr)
    return parse(result.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not started by signoff: SIGNOFF_DIR unset")
    values = run(folder)
    for name in FIGURES:
        harness.report(name, values[name])


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        print(f"cpu_s = {harness.cpu_seconds():.6g}", flush=True)
        sys.exit(1)
    harness.report("cpu_s", harness.cpu_seconds())
