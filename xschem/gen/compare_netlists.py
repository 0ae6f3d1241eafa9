#!/usr/bin/env python3
"""Compare the devices of two sets of xschem netlists, cell by cell.

Usage: compare_netlists.py BEFORE_DIR AFTER_DIR CELL [CELL ...]

Each BEFORE_DIR/CELL.spice is compared with AFTER_DIR/CELL.spice. Continuation
lines are joined, comments and the xschem header are dropped, and the instance
lines of every subcircuit are sorted. The port order of each .subckt line is
kept, because the SPICE above the leaf cells connects by position.
Exits 1 on any difference and 2 on a missing or empty netlist.
"""

import re
import sys
from collections import Counter
from pathlib import Path

AUTO_NET = re.compile(r"^net\d+$")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_blocks(path):
    """Map each subcircuit header to the sorted instance lines inside it."""
    blocks = {}
    header = None
    for line in logical_lines(path.read_text()):
        bare = line.lstrip("*").strip()
        if bare.lower().startswith(".subckt"):
            header = " ".join(bare.split())
            blocks[header] = []
        elif bare.lower().startswith(".ends"):
            header = None
        elif not line or line.startswith("*") or line.startswith("."):
            continue
        elif header is None:
            raise ValueError(f"{path}: instance outside a subcircuit: {line}")
        else:
            blocks[header].append(" ".join(line.split()))
    for lines in blocks.values():
        lines.sort()
    return blocks


def nodes(blocks):
    found = set()
    for header, lines in blocks.items():
        found.update(header.split()[2:])
        for line in lines:
            found.update(word for word in line.split()[1:] if "=" not in word)
    return found


def compare(before_path, after_path):
    before = read_blocks(before_path)
    after = read_blocks(after_path)
    if not before or not any(before.values()):
        raise ValueError(f"{before_path}: no subcircuit with devices")
    if not after or not any(after.values()):
        raise ValueError(f"{after_path}: no subcircuit with devices")

    differences = []
    for header in sorted(set(before) | set(after)):
        if header not in after:
            differences.append(f"- {header}")
            continue
        if header not in before:
            differences.append(f"+ {header}")
            continue
        old, new = Counter(before[header]), Counter(after[header])
        differences += [f"- {line}" for line in sorted((old - new).elements())]
        differences += [f"+ {line}" for line in sorted((new - old).elements())]

    new_auto = sorted(n for n in nodes(after) - nodes(before) if AUTO_NET.match(n))
    if new_auto:
        differences.append("  unnamed nets: " + " ".join(new_auto))

    count = sum(len(lines) for lines in after.values())
    return count, differences


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    before_dir, after_dir, cells = Path(argv[1]), Path(argv[2]), argv[3:]

    status = 0
    for cell in cells:
        before_path = before_dir / f"{cell}.spice"
        after_path = after_dir / f"{cell}.spice"
        try:
            count, differences = compare(before_path, after_path)
        except (OSError, ValueError) as error:
            print(f"{cell}: cannot compare: {error}")
            status = max(status, 2)
            continue
        if differences:
            print(f"{cell}: DIFFERENT")
            for line in differences:
                print(f"  {line}")
            status = max(status, 1)
        else:
            print(f"{cell}: same, {count} device lines")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
