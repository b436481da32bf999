"""CPU seconds of each bench at each corner, read from the logs of the last signoff run."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"(?m)^cpu_s\s*=\s*([-+0-9.eE]+)\s*$")


def table(spec_folder):
    """{(bench, corner): seconds or None} for every bench folder with a command log."""
    found = {}
    for log in sorted(Path(spec_folder).glob("*/*/command.log")):
        values = CPU.findall(log.read_text(errors="replace"))
        found[(log.parent.parent.name, log.parent.name)] = float(values[-1]) if values else None
    return found


def main():
    spec_folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/julep/spec")
    found = table(spec_folder)
    if not found:
        sys.exit(f"cputime: no bench logs under {spec_folder}")
    print("== CPU seconds by bench and corner")
    for (bench, corner), seconds in found.items():
        shown = f"{seconds:.0f}" if seconds is not None else "not printed (the run failed before its end)"
        print(f"{bench:8s} {corner:4s} {shown}")
    print(f"total    {sum(value for value in found.values() if value):.0f}")


if __name__ == "__main__":
    main()
