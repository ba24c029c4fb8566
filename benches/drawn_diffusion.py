"""Drawn source/drain diffusion of named nets"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

USAGE = ("python benches/drawn_diffusion.py GDS CELL NET [NET ...]\n"
         "       where NET is a label in CELL or a cell path to a label below it (comparator/diff_pair/tail)")
NET_HELP = ("a label in CELL, or the cell names down to the cell that holds the label followed by the label "
            "(comparator/diff_pair/tail)")

# SKY130 drawing layers
DRAWING = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}

# Label and pin purposes
LABELS = {
    "li1": ((67, 5), (67, 16)), "met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)), "met4": ((71, 5), (71, 16)),
}

IMPLANTS = ("n+", "p+")


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Label:
    text: str
    cells: tuple[str, ...]
    conductor: str
    position: db.Point


@dataclass(frozen=True)
class Figures:
    area_um2: float
    perimeter_um: float


def progress(message: str) -> None:
    print(f"drawn_diffusion: {message}", file=sys.stderr, flush=True)


def read_layout(gds: Path) -> db.Layout:
    if not gds.is_file():
        raise MeasurementError(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise MeasurementError(f"{gds} could not be read as GDS ({str(problem).splitlines()[0]})") from None
    return layout


def find_cell(layout: db.Layout, name: str, gds: Path) -> db.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise MeasurementError(f"no cell {name} in {gds}")
    return cell


def flat_region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    return region


def gather_labels(layout: db.Layout, cell: db.Cell) -> list[Label]:
    """Every text on a label or pin purpose below the cell, placed in the cell's coordinates."""
    labels = []
    for conductor, purposes in LABELS.items():
        for purpose in purposes:
            shapes = cell.begin_shapes_rec(layout.layer(*purpose))
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text
                cells = tuple(layout.cell(element.cell_inst().cell_index).name for element in shapes.path())
                labels.append(Label(text.string, cells, conductor, shapes.trans() * db.Point(text.x, text.y)))
                shapes.next()
    return labels


class Connectivity:
    """Flat connectivity of the SKY130 front end and metal stack from diffusion up to met4."""

    def __init__(self, layout: db.Layout, cell: db.Cell) -> None:
        drawn = {name: flat_region(layout, cell, layer) for name, layer in DRAWING.items()}

        # Split diffusion into source/drain and taps by implant
        gate_free = drawn["diff"] - drawn["poly"]
        self.source_drain = {"n+": gate_free & drawn["nsdm"], "p+": gate_free & drawn["psdm"]}
        self.taps = {"n+": drawn["tap"] & drawn["nsdm"], "p+": drawn["tap"] & drawn["psdm"]}
        self.unimplanted = gate_free - drawn["nsdm"] - drawn["psdm"]

        # Separate via3 on the MIM top plate from via3 on met3, because met3 under capm is the bottom plate
        plate_vias = drawn["via3"] & drawn["capm"]
        metal_vias = drawn["via3"] - drawn["capm"]

        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        conductors: dict[str, db.Region] = {
            "sd_n": self.source_drain["n+"], "sd_p": self.source_drain["p+"], "tap_n": self.taps["n+"],
            "tap_p": self.taps["p+"], "sd_bare": self.unimplanted, "plate_via3": plate_vias,
            "metal_via3": metal_vias,
        }
        conductors.update({name: drawn[name] for name in
                           ("poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "met4", "capm")})
        for name, region in conductors.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        self.metals = {name: conductors[name] for name in LABELS}

        # Connect the stack
        for lower in ("sd_n", "sd_p", "tap_n", "tap_p", "sd_bare", "poly", "li1"):
            self.extractor.connect(conductors["licon1"], conductors[lower])
        for via, lower, upper in (("mcon", "li1", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3"),
                                  ("metal_via3", "met3", "met4"), ("plate_via3", "capm", "met4")):
            self.extractor.connect(conductors[via], conductors[lower])
            self.extractor.connect(conductors[via], conductors[upper])

        self.extractor.extract_netlist()
        self.dbu = layout.dbu

    def probe(self, label: Label) -> db.Net | None:
        return self.extractor.probe_net(self.metals[label.conductor], label.position)

    def shapes(self, net: db.Net, region: db.Region) -> db.Region:
        return self.extractor.shapes_of_net(net, region, True).merged()

    def figures(self, shapes: db.Region) -> Figures:
        return Figures(shapes.area() * self.dbu * self.dbu, shapes.perimeter() * self.dbu)


def resolve(name: str, labels: list[Label], connectivity: Connectivity, cell: str) -> db.Net:
    *path, text = name.split("/")
    cells = tuple(path)
    matching = [label for label in labels if label.text == text and label.cells == cells]
    if not matching:
        where = sorted({"/".join(label.cells + (label.text,)) for label in labels if label.text == text})
        hint = f" (the label is found as {', '.join(where)})" if where else ""
        holder = "/".join((cell,) + cells)
        raise MeasurementError(f"net {name}: no label {text} in cell {holder}{hint}")

    nets = {}
    for label in matching:
        net = connectivity.probe(label)
        if net is None:
            point = label.position.to_dtype(connectivity.dbu)
            raise MeasurementError(f"net {name}: the label at ({point.x:.3f}, {point.y:.3f}) um lies on no "
                                   f"{label.conductor} shape")
        nets[net.cluster_id] = net
    if len(nets) > 1:
        raise MeasurementError(f"net {name}: its {len(matching)} labels fall on {len(nets)} unconnected nets")
    return next(iter(nets.values()))


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(usage=USAGE, description="Area and perimeter of the drawn source/drain "
                                     "diffusion of each net, for n+ and p+ separately.")
    parser.add_argument("gds", type=Path, metavar="GDS")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("nets", nargs="+", metavar="NET", help=NET_HELP)
    options = parser.parse_args(arguments)

    try:
        # Read the layout and its labels
        progress(f"reading {options.gds}")
        layout = read_layout(options.gds)
        cell = find_cell(layout, options.cell, options.gds)

        labels = gather_labels(layout, cell)
        progress(f"found {len(labels)} labels below {cell.name}")

        # Extract the flat connectivity
        progress(f"extracting the connectivity of {cell.name}")
        connectivity = Connectivity(layout, cell)

        # Measure every net before printing, so that a failure prints no figures
        rows: list[tuple[str, str, Figures, Figures]] = []
        for name in options.nets:
            net = resolve(name, labels, connectivity, cell.name)
            progress(f"measuring {name}")
            pieces = {implant: connectivity.shapes(net, connectivity.source_drain[implant]) for implant in IMPLANTS}
            if not connectivity.shapes(net, connectivity.unimplanted).is_empty():
                raise MeasurementError(f"net {name}: diffusion under neither nsdm nor psdm")
            if not (pieces["n+"] & pieces["p+"]).is_empty():
                raise MeasurementError(f"net {name}: diffusion under both nsdm and psdm")
            if all(region.is_empty() for region in pieces.values()):
                raise MeasurementError(f"net {name}: no source/drain diffusion")
            source_drain = {implant: connectivity.figures(region) for implant, region in pieces.items()}
            taps = {implant: connectivity.figures(connectivity.shapes(net, connectivity.taps[implant]))
                    for implant in IMPLANTS}
            rows.extend((name, implant, source_drain[implant], taps[implant]) for implant in IMPLANTS)
    except MeasurementError as problem:
        print(f"drawn_diffusion: error: {problem}", file=sys.stderr)
        return 1

    # Report source/drain and taps apart, because Magic's node record counts a net's taps with its diffusion
    width = max(len("net"), *(len(name) for name in options.nets))
    print(f"{'net':<{width}}  implant  {'area_um2':>12}  {'perimeter_um':>12}  {'tap_area_um2':>12}  "
          f"{'tap_perimeter_um':>16}")
    for name, implant, diffusion, tap in rows:
        print(f"{name:<{width}}  {implant:<7}  {diffusion.area_um2:12.6f}  {diffusion.perimeter_um:12.3f}  "
              f"{tap.area_um2:12.6f}  {tap.perimeter_um:16.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
