#!/usr/bin/env python3
"""Writes the whole detector as one netlist for the top cell's LVS: the levels of spice/ without
their estimated wire loads, followed by every leaf netlist that make builds from xschem."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ['divider', 'bias', 'watch', 'preamp_stage1', 'preamp_stage2', 'preamp_stage3', 'preamp_stage4',
          'comparator', 'output_driver']


def levels(path):
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r'\.include\s+(\S+)', line)
        if include:
            lines += levels(path.parent / include[1])
        elif 'cparasitic' in line or line.strip() == '* WIRE LOADS':
            continue
        else:
            lines.append(line)
    return lines


def main(output):
    lines = levels(ROOT / 'spice' / 'polder_watch.spice')
    for leaf in LEAVES:
        text = (ROOT / 'build' / 'netlist' / (leaf + '.spice')).read_text()
        if not re.search(r'^\.subckt %s\b' % leaf, text, re.M):
            sys.exit('ip_netlist: no .subckt %s in its netlist' % leaf)
        lines += [''] + [line for line in text.splitlines() if line.strip() != '.end']
    Path(output).write_text('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main(sys.argv[1])
