#!/usr/bin/env python3
"""Guard-ring check of the power devices.

A power device is a diffusion with a gate finger at least --min-finger um wide,
and --min-finger 0 judges every device. An NMOS must sit in the hole of a closed
p+ tap ring on the ground net. A PMOS must sit in the hole of a closed n+ tap ring
on exactly one of the well nets given with --supply, and its n-well in the hole of
a closed p+ tap ring on the ground net. Nets come from the labels
through the contacts and the metal stack. Exit status is 0 when every device is
ringed, 1 when one is not, and 2 when the layout cannot be judged.
"""

import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {"li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)]}
# Diffusion and poly are left out of the nets: the gates would short source to drain
NET_LAYERS = ["tap", "licon", "li", "mcon", "met1", "via", "met2"]


class Unjudged(Exception):
    """The layout cannot be read or holds nothing to judge."""


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise Unjudged(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudged(f"{path}: not a readable layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unjudged(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unjudged(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


class Netlist:
    """Connectivity of the taps, from tap up to metal 2 and the labels on it."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in NET_LAYERS:
            self.layers[name] = self.l2n.make_layer(layout.layer(*LAYERS[name]), name)
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(NET_LAYERS, NET_LAYERS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for metal, label_layers in LABELS.items():
            for number, datatype in label_layers:
                text = self.l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_{number}_{datatype}")
                self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().top_circuit()
        self.nets = [] if circuit is None else list(circuit.each_net())

    def names_of(self, ring):
        """Names of the nets whose tap shapes make up this ring."""
        names = set()
        for net in self.nets:
            shapes = self.l2n.shapes_of_net(net, self.layers["tap"], True)
            if not (shapes & ring).is_empty():
                names.add(net.name or "(unlabelled)")
        return names


def holes_of(polygon):
    return [db.Polygon([point for point in polygon.each_point_hole(index)]) for index in range(polygon.holes())]


def ring_around(taps, inside):
    """The first tap polygon with a hole that holds the whole of `inside`."""
    for polygon in taps.each_merged():
        for hole in holes_of(polygon):
            if (inside - db.Region(hole)).is_empty():
                return db.Region(polygon)
    return None


def check(path, ground, supplies, min_finger_um, cell_name=None):
    """Returns the lines to print and the number of devices that fail."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    diff, tap, poly = region("diff"), region("tap"), region("poly")
    nsdm, psdm, nwell = region("nsdm"), region("psdm"), region("nwell")
    p_taps = tap & psdm
    n_taps = tap & nsdm
    min_finger = int(round(min_finger_um / dbu))

    power_gates = db.Region()
    for gate in (poly & diff).each():
        box = gate.bbox()
        if max(box.width(), box.height()) >= min_finger:
            power_gates.insert(gate)
    devices = list(diff.interacting(power_gates).each())
    if not devices:
        raise Unjudged(f"{path}: no power device (no gate finger of {min_finger_um} um or more)")

    nets = Netlist(layout, cell)
    lines, failures = [], 0
    for polygon in devices:
        device = db.Region(polygon)
        box = polygon.bbox()
        where = f"{cell.name} device at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"
        is_pmos = not (device & psdm).is_empty()
        is_nmos = not (device & nsdm).is_empty()
        if is_pmos == is_nmos:
            lines.append(f"FAIL {where}: neither clearly n+ nor p+ diffusion")
            failures += 1
            continue

        problems = []
        if is_nmos:
            ring = ring_around(p_taps, device)
            if ring is None:
                problems.append("no closed p+ tap ring around the NMOS")
            elif ground not in nets.names_of(ring):
                problems.append(f"p+ ring is on {sorted(nets.names_of(ring))}, not {ground}")
        else:
            ring = ring_around(n_taps, device)
            well_nets = [] if ring is None else sorted(nets.names_of(ring) & set(supplies))
            if ring is None:
                problems.append("no closed n+ tap ring around the PMOS")
            elif len(well_nets) != 1:
                problems.append(f"n+ ring is on {sorted(nets.names_of(ring))}, not on one of {', '.join(supplies)}")
            well = nwell.interacting(device)
            if well.is_empty():
                problems.append("PMOS is in no n-well")
            else:
                outer = ring_around(p_taps, well)
                if outer is None:
                    problems.append("no closed p+ tap ring outside the n-well")
                elif ground not in nets.names_of(outer):
                    problems.append(f"outer p+ ring is on {sorted(nets.names_of(outer))}, not {ground}")

        kind = "PMOS" if is_pmos else "NMOS"
        if problems:
            failures += 1
            lines.append(f"FAIL {where} ({kind}): " + "; ".join(problems))
        else:
            rings = f"n+ ring on {well_nets[0]}, p+ ring on {ground}" if is_pmos else f"p+ ring on {ground}"
            lines.append(f"ok   {where} ({kind}): {rings}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard-ring check of the power devices")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check, when a file has several top cells")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--supply", action="append", help="a net that an n-well may sit on (default VOUT); repeat for more")
    parser.add_argument("--min-finger", type=float, default=10.0, help="narrowest power finger, um")
    args = parser.parse_args(argv)

    failures = 0
    for path in args.gds:
        try:
            lines, failed = check(path, args.ground, args.supply or ["VOUT"], args.min_finger, args.cell)
        except Unjudged as error:
            print(f"ERROR {error}")
            print("guard rings: not judged")
            return 2
        print("\n".join(lines))
        failures += failed
    if failures:
        print(f"guard rings: FAIL, {failures} device(s) not ringed")
        return 1
    print("guard rings: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
