#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

TITLE = b"TABLE I"
CAPTION = b"ESD CHARACTERISTICS WITH DIFFERENT DEVICE SIZES"


def find_tables(lines):
    """Start and end index of every copy of Table I, from its title line through its footnote."""
    found = []
    for start, line in enumerate(lines[:-1]):
        if line.strip() != TITLE or lines[start + 1].strip() != CAPTION:
            continue
        end = None
        for index in range(start + 2, len(lines)):
            text = lines[index].strip()
            if text.startswith(b"*"):
                end = index + 1
                break
            if text.startswith(b"TABLE "):
                break
        found.append((start, end))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy Table I of the reference paper, unchanged, into a fixture file.")
    parser.add_argument("seeds", type=Path, help="folder holding the text of the reference paper")
    parser.add_argument("output", type=Path, help="fixture file to write")
    arguments = parser.parse_args(argv)
    name = f"Table I ({CAPTION.decode()})"

    if not arguments.seeds.is_dir():
        sys.exit(f"copy_reference_table: {arguments.seeds} is not a folder")

    # search every text file, because the folder holds more than the paper
    hits = []
    for path in sorted(arguments.seeds.glob("*.txt")):
        lines = path.read_bytes().splitlines(keepends=True)
        for start, end in find_tables(lines):
            hits.append((path, start, end, lines))

    if not hits:
        sys.exit(f"copy_reference_table: no text file in {arguments.seeds} holds {name}")
    if len(hits) > 1:
        places = ", ".join(f"{path.name} line {start + 1}" for path, start, _, _ in hits)
        sys.exit(f"copy_reference_table: {name} is found {len(hits)} times ({places}), expected once")
    path, start, end, lines = hits[0]
    if end is None:
        sys.exit(f"copy_reference_table: {name} in {path.name} line {start + 1} has no starred footnote")

    # write beside the target first so that a failed run leaves no partial fixture
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.output.with_name(arguments.output.name + ".partial")
    partial.write_bytes(b"".join(lines[start:end]))
    partial.replace(arguments.output)
    print(f"{name}: lines {start + 1} to {end} of {path.name} copied to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
