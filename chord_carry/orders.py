"""Column orders of a schematic for the stick-diagram generator.

An order lists gate columns, each an NMOS and a PMOS device, so that both rows
share diffusion between breaks. Orders are ranked by the pairs of nets whose
diffusion terminals interleave around the cell edge: with NMOS regions along
the bottom and PMOS regions along the top, two such nets cannot both be drawn
in Metal1 alone, so each pair needs a poly bridge or a Metal2 jumper.
"""

import argparse
import itertools
import sys

from chord_carry import ROOT, spice, stick

RAILS = ("VSS", "VDD")


def chains(schematic, breaks=1, split=False):
    """(columns, NMOS nets, PMOS nets) of every order with at most breaks breaks,
    each mirror image once; nets are listed strip by strip, region by region."""
    devices = {device.name: device for device in schematic.devices}
    nmos = [name for name, device in devices.items() if device.kind == "n"]
    pmos = [name for name, device in devices.items() if device.kind == "p"]
    found = []

    def ends(name):
        return devices[name].drain, devices[name].source

    def pairs(used_n, used_p):
        for n in nmos:
            if n in used_n:
                continue
            for p in pmos:
                if p not in used_p and (split or devices[n].gate == devices[p].gate):
                    yield n, p

    def grow(columns, n_nets, p_nets, used_n, used_p, left):
        if len(used_n) == len(nmos) and len(used_p) == len(pmos):
            found.append((tuple(columns), tuple(map(tuple, n_nets)), tuple(map(tuple, p_nets))))
            return
        if columns and columns[-1] != stick.BREAK:
            for n, p in pairs(used_n, used_p):
                n_next = other_end(ends(n), n_nets[-1][-1])
                p_next = other_end(ends(p), p_nets[-1][-1])
                if n_next is None or p_next is None:
                    continue
                grow(columns + [(n, p)], n_nets[:-1] + [n_nets[-1] + [n_next]],
                     p_nets[:-1] + [p_nets[-1] + [p_next]], used_n | {n}, used_p | {p}, left)
            if left:
                grow(columns + [stick.BREAK], n_nets, p_nets, used_n, used_p, left - 1)
            return
        for n, p in pairs(used_n, used_p):
            for n_pair in (ends(n), ends(n)[::-1]):
                for p_pair in (ends(p), ends(p)[::-1]):
                    grow(columns + [(n, p)], n_nets + [list(n_pair)], p_nets + [list(p_pair)],
                         used_n | {n}, used_p | {p}, left)

    grow([], [], [], frozenset(), frozenset(), breaks)
    seen, unique = set(), []
    for columns, n_nets, p_nets in found:
        mirror = (columns[::-1], tuple(strip[::-1] for strip in n_nets[::-1]),
                  tuple(strip[::-1] for strip in p_nets[::-1]))
        if (columns, n_nets, p_nets) in seen or mirror in seen:
            continue
        seen.add((columns, n_nets, p_nets))
        unique.append((columns, n_nets, p_nets))
    return unique


def other_end(pair, net):
    if net == pair[0]:
        return pair[1]
    if net == pair[1]:
        return pair[0]
    return None


def regions(order):
    """(NMOS net, PMOS net) of each region, left to right."""
    _, n_nets, p_nets = order
    return [region for n_strip, p_strip in zip(n_nets, p_nets) for region in zip(n_strip, p_strip)]


def series_nets(schematic, order):
    count = {}
    for n_net, p_net in regions(order):
        for net in (n_net, p_net):
            count[net] = count.get(net, 0) + 1
    gates = {device.gate for device in schematic.devices}
    return {net for net, found in count.items()
            if found == 1 and net not in gates and net not in schematic.ports and net not in RAILS}


def crossings(schematic, order):
    """Pairs of nets whose diffusion terminals interleave around the cell edge."""
    found = regions(order)
    skipped = set(RAILS) | series_nets(schematic, order)
    ring = [net for net in [n for n, _ in found] + [p for _, p in found][::-1] if net not in skipped]
    pairs = []
    for first, second in itertools.combinations(sorted(set(ring)), 2):
        runs = []
        for net in ring:
            if net in (first, second) and (not runs or runs[-1] != net):
                runs.append(net)
        if len(runs) > 1 and runs[0] == runs[-1]:
            runs.pop()
        if len(runs) >= 4:
            pairs.append((first, second))
    return pairs


def drawn_columns(schematic, order):
    """Column entries for a drawing, with the flip that the generator needs at a strip's start,
    or None where the two rows of that column would need different flips."""
    columns, n_nets, p_nets = order
    entries, strip, start = [], 0, True
    for index, column in enumerate(columns):
        if column == stick.BREAK:
            entries.append(stick.BREAK)
            strip, start = strip + 1, True
            continue
        entry = list(column)
        if start:
            following = columns[index + 1] if index + 1 < len(columns) else stick.BREAK
            flips = set()
            for side, nets in ((0, n_nets[strip]), (1, p_nets[strip])):
                device = schematic.device(column[side])
                ends = [device.drain, device.source]
                after = schematic.device(following[side]) if following != stick.BREAK else None
                shared = [net for net in ends if after and net in (after.drain, after.source)]
                # the generator puts the shared end on the right unless told to flip
                left = ends[0] if not shared or shared[0] == ends[1] else ends[1]
                flips.add(left != nets[0])
            if len(flips) > 1:
                return None
            if flips.pop():
                entry.append(stick.FLIP)
        if schematic.device(column[0]).gate != schematic.device(column[1]).gate:
            entry.append(stick.SPLIT)
        entries.append(tuple(entry))
        start = False
    return entries


def describe(schematic, order):
    columns, n_nets, p_nets = order
    gates = []
    for column in columns:
        if column == stick.BREAK:
            gates.append("|")
            continue
        n_gate, p_gate = (schematic.device(name).gate for name in column)
        gates.append(n_gate if n_gate == p_gate else f"{n_gate}/{p_gate}")
    strips = " || ".join(" ".join(f"{n}/{p}" for n, p in zip(n_strip, p_strip))
                         for n_strip, p_strip in zip(n_nets, p_nets))
    return f"{' '.join(gates)} :: {strips}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.orders")
    parser.add_argument("cell")
    parser.add_argument("--breaks", type=int, default=1)
    parser.add_argument("--split", action="store_true", help="let a column's devices take different gates")
    parser.add_argument("--show", type=int, action="append", default=[],
                        help="print the column entries of this order")
    args = parser.parse_args(argv)
    schematic = spice.read(ROOT / "cells" / f"{args.cell}.spice", args.cell)
    orders = chains(schematic, args.breaks, args.split)
    ranked = sorted(range(len(orders)), key=lambda number: len(crossings(schematic, orders[number])))
    for number in ranked:
        order = orders[number]
        pairs = ", ".join(f"{first}/{second}" for first, second in crossings(schematic, order)) or "none"
        entries = drawn_columns(schematic, order)
        note = "" if entries is not None else " (rows need different flips)"
        print(f"{number}: crossings {pairs}{note} :: {describe(schematic, order)}")
    for number in args.show:
        print(f"{number}: {drawn_columns(schematic, orders[number])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
