#!/usr/bin/env python3
"""Run-time copy of the kit's standard-cell Verilog that Icarus can compile.

Icarus rejects the kit's specify blocks (ifnone on edge-sensitive paths), and the
sequential cells read their inputs through delayed_* nets that only $setuphold
drives. The copy drops the specify blocks and ties each delayed_* net to its pin.
"""
import re
import sys


def convert(text):
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)
    out = []
    for line in text.splitlines():
        out.append(line)
        match = re.match(r"\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", line)
        if match:
            for name in re.split(r"\s*,\s*", match.group(1)):
                out.append(f"\tassign {name} = {name[len('delayed_'):]};")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: icarus_cells.py KIT_CELLS.v OUT.v")
    with open(sys.argv[1]) as source:
        text = source.read()
    converted = convert(text)
    if "specify" in converted or "delayed_" in converted and "assign delayed_" not in converted:
        sys.exit("icarus_cells.py: conversion left specify blocks or undriven delayed nets")
    with open(sys.argv[2], "w") as target:
        target.write(converted)


if __name__ == "__main__":
    main()
