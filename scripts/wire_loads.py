#!/usr/bin/env python3
"""Wiring capacitance between the blocks of the drawn top cell, net by net: what the extracted top
cell holds on a net less what the extracted leaves hold on their ports of that net."""
import re
import sys
from pathlib import Path

# Net of the extracted top cell: the leaf ports that it joins.
NETS = {
    'tap': [('divider', 'tap'), ('preamp_stage1', 'inn')],
    'ref': [('divider', 'ref'), ('preamp_stage1', 'inp')],
    'vref': [('divider', 'vref'), ('watch', 'vref')],
    'vbp': [('bias', 'vbp')] + [(cell, 'vbp') for cell in
                                ('preamp_stage1', 'preamp_stage2', 'preamp_stage3', 'preamp_stage4', 'comparator')],
    'vbn': [('bias', 'vbn')] + [(cell, 'vbn') for cell in
                                ('preamp_stage1', 'preamp_stage2', 'preamp_stage3', 'preamp_stage4', 'comparator')],
    'decision': [('comparator', 'out'), ('output_driver', 'in')],
    'hyst': [('output_driver', 'hyst'), ('divider', 'hyst')],
    'hystb': [('output_driver', 'hystb'), ('divider', 'hystb')],
    'reset': [('output_driver', 'reset')],
    'fast': [('bias', 'fast')],
    'iref': [('bias', 'iref'), ('watch', 'iref')],
    'watch_ok': [('watch', 'watch_ok'), ('comparator', 'watch_ok')],
    'xcore_prep': [('preamp_stage4', 'outp'), ('comparator', 'inp')],
    'xcore_pren': [('preamp_stage4', 'outn'), ('comparator', 'inn')],
    'xcore_xpreamp_stage1p': [('preamp_stage1', 'outp'), ('preamp_stage2', 'inp')],
    'xcore_xpreamp_stage1n': [('preamp_stage1', 'outn'), ('preamp_stage2', 'inn')],
    'xcore_xpreamp_stage2p': [('preamp_stage2', 'outp'), ('preamp_stage3', 'inp')],
    'xcore_xpreamp_stage2n': [('preamp_stage2', 'outn'), ('preamp_stage3', 'inn')],
    'xcore_xpreamp_stage3p': [('preamp_stage3', 'outp'), ('preamp_stage4', 'inp')],
    'xcore_xpreamp_stage3n': [('preamp_stage3', 'outn'), ('preamp_stage4', 'inn')],
}
SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, '': 1.0}


def capacitance(path):
    """Total capacitance on each net of a netlist in fF; a capacitor between two nets counts on both."""
    totals = {}
    for line in Path(path).read_text().splitlines():
        if not line[:1] in 'Cc':
            continue
        words = line.split()
        value = re.fullmatch(r'([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)(f)?', words[3].lower()) if len(words) > 3 else None
        if not value:
            sys.exit('wire_loads: no value in %s: %s' % (path, line))
        farads = float(value[1]) * SCALE[value[2]]
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    return totals


def wire_loads(top, leaves):
    """top: the top cell's netlist; leaves: {cell: netlist}. Returns {net: (top fF, leaves fF)}."""
    whole = capacitance(top)
    ports = {cell: capacitance(path) for cell, path in leaves.items()}
    loads = {}
    for net, joined in NETS.items():
        if net not in whole:
            sys.exit('wire_loads: no capacitance on %s in %s' % (net, top))
        loads[net] = whole[net], sum(ports[cell].get(port, 0.0) for cell, port in joined)
    return loads


def main(top, folder):
    cells = {cell for joined in NETS.values() for cell, _ in joined}
    loads = wire_loads(top, {cell: Path(folder) / (cell + '.spice') for cell in cells})
    print('%-24s %9s %9s %9s' % ('net', 'top fF', 'leaves fF', 'wiring fF'))
    for net, (whole, leaves) in loads.items():
        print('%-24s %9.2f %9.2f %9.2f' % (net, whole, leaves, whole - leaves))


if __name__ == '__main__':
    main(*sys.argv[1:3])
