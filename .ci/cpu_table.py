"""CPU seconds of each command bench and corner, from the cpu_s that each prints, and of CI in all.

Arguments: the user and system CPU of the shell's children, as bash's times prints them."""

import re
import sys
from pathlib import Path


def seconds(text):
    minutes, _, rest = text.partition("m")
    return 60 * float(minutes) + float(rest.rstrip("s"))


total = seconds(sys.argv[1]) + seconds(sys.argv[2])
rows = []
for log in sorted(Path("build/signoff").glob("*/spec/*/**/command.log")):
    parts = log.relative_to("build/signoff").parts
    found = re.findall(r"^cpu_s = ([0-9.eE+-]+)$", log.read_text(errors="replace"), re.M)
    if found:
        rows.append((parts[0], parts[2], "/".join(parts[3:-1]), float(found[-1])))
benches = sum(row[3] for row in rows)
print(f"{'configuration':16} {'bench':18} {'corner':20} {'CPU-s':>9}")
for configuration, bench, where, cpu in rows:
    print(f"{configuration:16} {bench:18} {where:20} {cpu:9.0f}")
print(f"command benches {benches:.0f} CPU-s; deck benches, tests, layout and sign-off's own work "
      f"{total - benches:.0f} CPU-s; CI in all {total:.0f} CPU-s")
