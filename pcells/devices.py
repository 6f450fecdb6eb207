# Device cells for hone-harmonic, drawn by the SG13_dev PCells of IHP SG13G2.
#
# Each entry of the input JSON becomes one static cell, the PCell geometry
# flattened into plain shapes at 1 nm, plus one rectangle and one TEXT on
# GDS 255/0 per terminal shape so that the router can find where to connect.
# Terminals are recognised from the drawn layers, never from coordinates.
# Any error ends the run with exit status 1 and leaves no output file.

import io
import json
import os
import re
import sys
import traceback

import pya

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DATABASE_UNIT = 0.001
TERMINAL_LAYER = (255, 0)
TERMINAL_PROPERTY = 1

# kit layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSDBlock": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "TEXT": (63, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}


class DeviceError(Exception):
    pass


# input

def reject_duplicate_keys(pairs):
    keys = [key for key, _ in pairs]
    for key in keys:
        if keys.count(key) > 1:
            raise DeviceError(f"duplicate key '{key}' in input")
    return dict(pairs)


def read_request(path):
    try:
        with open(path, "r", encoding="utf-8") as stream:
            request = json.load(stream, object_pairs_hook=reject_duplicate_keys)
    except OSError as error:
        raise DeviceError(f"cannot read input {path}: {error.strerror}")
    except ValueError as error:
        raise DeviceError(f"input {path} is not valid JSON: {error}")

    if not isinstance(request, dict) or set(request) != {"kit", "cells"}:
        raise DeviceError("input must be an object with exactly the keys 'kit' and 'cells'")
    if request["kit"] != KIT:
        raise DeviceError(f"kit '{request['kit']}' is not supported, only '{KIT}'")
    entries = request["cells"]
    if not isinstance(entries, list) or not entries:
        raise DeviceError("'cells' must be a non-empty list")

    names = set()
    for number, entry in enumerate(entries):
        where = f"cells[{number}]"
        if not isinstance(entry, dict) or set(entry) != {"cell", "pcell", "params"}:
            raise DeviceError(f"{where} must have exactly the keys 'cell', 'pcell' and 'params'")
        name = entry["cell"]
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_$]{1,32}", name):
            raise DeviceError(f"{where}: cell name {name!r} is not a GDS cell name of 1 to 32 letters, digits, '_' or '$'")
        if name in names:
            raise DeviceError(f"{where}: cell name '{name}' is used twice")
        names.add(name)
        if not isinstance(entry["pcell"], str):
            raise DeviceError(f"{where}: 'pcell' must be a string")
        if not isinstance(entry["params"], dict):
            raise DeviceError(f"{where}: 'params' must be an object")
    return entries


def pcell_parameters(declaration, entry):
    # The PCell declaration gives each parameter a type. JSON numbers are
    # accepted for string parameters such as rppd b and passed as text.
    declared = {parameter.name: parameter for parameter in declaration.get_parameters()}
    values = {}
    for key, value in entry["params"].items():
        parameter = declared.get(key)
        if parameter is None:
            raise DeviceError(f"cell '{entry['cell']}': unknown parameter '{key}' for PCell {entry['pcell']}")
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise DeviceError(f"cell '{entry['cell']}': parameter '{key}' must be a number or a string")
        if parameter.type == pya.PCellParameterDeclaration.TypeInt:
            if isinstance(value, float) and value.is_integer():
                value = int(value)
            if not isinstance(value, int):
                raise DeviceError(f"cell '{entry['cell']}': parameter '{key}' must be an integer")
        elif parameter.type == pya.PCellParameterDeclaration.TypeDouble:
            if isinstance(value, str):
                raise DeviceError(f"cell '{entry['cell']}': parameter '{key}' must be a number")
            value = float(value)
        elif parameter.type == pya.PCellParameterDeclaration.TypeString:
            value = value if isinstance(value, str) else repr(value)
        else:
            raise DeviceError(f"cell '{entry['cell']}': parameter '{key}' has a type this script does not pass")
        choices = list(parameter.choice_values())
        if choices and value not in choices:
            raise DeviceError(f"cell '{entry['cell']}': parameter '{key}' = {value!r} is not one of {choices}")
        values[key] = value
    return values


# region helpers

def region(cell, layout, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def pieces(shapes):
    # Sorted bottom-left first so that the output does not depend on the
    # order in which the PCell drew its shapes.
    polygons = list(shapes.merged().each())
    polygons.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().top, polygon.bbox().right))
    return polygons


def largest_rectangle(polygon):
    if polygon.is_box():
        return polygon.bbox()
    parts = [part.bbox() for part in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids) if part.is_box()]
    if not parts:
        raise DeviceError("terminal metal has no rectangular part")
    return max(parts, key=lambda box: (box.area(), -box.bottom, -box.left))


def require_each(device, found):
    for terminal, polygons in found.items():
        if not polygons:
            raise DeviceError(f"{device}: no metal found for terminal {terminal}")


def disjoint(device, found):
    seen = []
    for terminal, polygons in found.items():
        for polygon in polygons:
            for other, other_polygon in seen:
                if other_polygon == polygon:
                    raise DeviceError(f"{device}: one metal shape belongs to both {other} and {terminal}")
            seen.append((terminal, polygon))


# terminal finders; each returns a list of (terminal, kit layer, polygon)

def npn_terminals(cell, layout):
    emitter_window = region(cell, layout, "EmWind")
    metal1 = region(cell, layout, "Metal1")
    metal2 = region(cell, layout, "Metal2")
    contact = region(cell, layout, "Cont")
    active = region(cell, layout, "Activ")
    base_block = region(cell, layout, "nSDBlock")
    if emitter_window.is_empty():
        raise DeviceError("npn13G2: no emitter window drawn")

    # Collector contacts land on Activ and base contacts inside the nSD
    # block, so what lies under a contact tells C from B.
    emitter_fingers = metal1.interacting(emitter_window)
    outer_metal1 = metal1.not_interacting(emitter_window)
    collector_contacts = contact.interacting(active).not_interacting(base_block)
    base_contacts = contact.interacting(base_block).not_interacting(active)
    found = {
        "C": pieces(outer_metal1.interacting(collector_contacts)),
        "B": pieces(outer_metal1.interacting(base_contacts)),
        "E": pieces(metal2.interacting(emitter_window)),
    }
    require_each("npn13G2", found)
    disjoint("npn13G2", found)
    unassigned = outer_metal1 - outer_metal1.interacting(collector_contacts) - outer_metal1.interacting(base_contacts)
    if not unassigned.is_empty():
        raise DeviceError("npn13G2: Metal1 shape that is neither collector, base nor emitter")

    terminals = [("C", "Metal1", polygon) for polygon in found["C"]]
    terminals += [("B", "Metal1", polygon) for polygon in found["B"]]
    terminals += [("E", "Metal2", polygon) for polygon in found["E"]]
    terminals += [("E", "Metal1", polygon) for polygon in pieces(emitter_fingers)]
    return terminals


def first_vertex(polygon):
    for point in polygon.each_point_hull():
        return (point.x, point.y)
    raise DeviceError("rppd: empty port polygon")


def rppd_terminals(cell, layout):
    # Ports are built as the kit's LVS deck builds them (res_derivations.lvs)
    # and sorted as its extractor sorts them, so PLUS is the deck's terminal 1.
    body = region(cell, layout, "PolyRes") & region(cell, layout, "EXTBlock")
    body = body & region(cell, layout, "pSD") & region(cell, layout, "SalBlock")
    heads = region(cell, layout, "GatPoly").interacting(body) - body
    ports = (heads.edges() & body.edges()).extended(0, 0, 5, 5, False) - body
    port_polygons = sorted(pieces(ports), key=first_vertex)
    if len(port_polygons) != 2:
        raise DeviceError(f"rppd: found {len(port_polygons)} resistor ports, expected 2")

    metal1 = region(cell, layout, "Metal1")
    contact = region(cell, layout, "Cont")
    terminals = []
    used = []
    for terminal, port in zip(("PLUS", "MINUS"), port_polygons):
        head = heads.interacting(pya.Region(port))
        ends = pieces(metal1.interacting(contact.interacting(head)))
        if len(ends) != 1:
            raise DeviceError(f"rppd: {terminal} head reaches {len(ends)} Metal1 shapes, expected 1")
        if ends[0] in used:
            raise DeviceError("rppd: both ports reach the same Metal1 shape")
        used.append(ends[0])
        terminals.append((terminal, "Metal1", ends[0]))
    return terminals


def cmim_terminals(cell, layout):
    capacitor = region(cell, layout, "MIM")
    via = region(cell, layout, "Vmim") & capacitor
    found = {
        "PLUS": pieces(region(cell, layout, "TopMetal1").interacting(via)),
        "MINUS": pieces(region(cell, layout, "Metal5").interacting(capacitor)),
    }
    require_each("cmim", found)
    return [("PLUS", "TopMetal1", polygon) for polygon in found["PLUS"]] + \
           [("MINUS", "Metal5", polygon) for polygon in found["MINUS"]]


def tap_terminals(device, in_well):
    def finder(cell, layout):
        active = region(cell, layout, "Activ")
        well = region(cell, layout, "NWell")
        if in_well:
            tie = active & well
        else:
            tie = (active & region(cell, layout, "pSD")) - well
        contacts = region(cell, layout, "Cont").interacting(tie)
        found = {"T": pieces(region(cell, layout, "Metal1").interacting(contacts))}
        require_each(device, found)
        return [("T", "Metal1", polygon) for polygon in found["T"]]
    return finder


def pmos_terminals(cell, layout):
    active = region(cell, layout, "Activ")
    poly = region(cell, layout, "GatPoly")
    channel = poly & active
    gates = pieces(poly.interacting(channel))
    contacts = region(cell, layout, "Cont").interacting(active)
    columns = pieces(region(cell, layout, "Metal1").interacting(contacts))
    columns.sort(key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().bottom))
    if not gates or len(columns) != len(gates) + 1:
        raise DeviceError(f"pmosHV: {len(columns)} source/drain columns for {len(gates)} gates")

    # The PCell pins S on the leftmost column and D on the next one, and the
    # columns alternate between the gates from there.
    gates.sort(key=lambda polygon: polygon.bbox().center().x)
    for left, gate, right in zip(columns, gates, columns[1:]):
        if not left.bbox().right <= gate.bbox().left < gate.bbox().right <= right.bbox().left:
            raise DeviceError("pmosHV: gates and source/drain columns do not alternate")

    terminals = [("D" if number % 2 else "S", "Metal1", polygon) for number, polygon in enumerate(columns)]
    terminals += [("G", "GatPoly", polygon) for polygon in gates]
    order = {"D": 0, "G": 1, "S": 2}
    terminals.sort(key=lambda item: order[item[0]])
    return terminals


FINDERS = {
    "npn13G2": npn_terminals,
    "rppd": rppd_terminals,
    "cmim": cmim_terminals,
    "ptap1": tap_terminals("ptap1", in_well=False),
    "ntap1": tap_terminals("ntap1", in_well=True),
    "pmosHV": pmos_terminals,
}


# device cells

def produce(library, entry):
    name = entry["cell"]
    pcell = entry["pcell"]
    if pcell not in FINDERS:
        raise DeviceError(f"cell '{name}': unknown PCell '{pcell}', expected one of {', '.join(FINDERS)}")
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise DeviceError(f"cell '{name}': library {LIBRARY} has no PCell '{pcell}'")
    parameters = pcell_parameters(declaration, entry)

    scratch = pya.Layout()
    scratch.dbu = DATABASE_UNIT
    scratch.technology_name = TECHNOLOGY

    # The kit's PCell wrapper prints errors and clamped sizes to stdout and
    # carries on, so capture stdout and treat any message as a failure.
    captured = io.StringIO()
    saved = sys.stdout
    sys.stdout = captured
    try:
        variant = scratch.create_cell(pcell, LIBRARY, parameters)
        drawn = variant is not None and not variant.bbox().empty()
    finally:
        sys.stdout = saved
    message = re.sub(r"\x1b\[[0-9;]*m", "", captured.getvalue())
    message = "\n".join(line.rstrip() for line in message.splitlines() if line.strip())
    if message:
        raise DeviceError(f"cell '{name}': PCell {pcell} reported\n{message}")
    if not drawn:
        raise DeviceError(f"cell '{name}': PCell {pcell} drew nothing")
    return scratch, variant


def add_terminals(layout, cell, entry):
    pcell = entry["pcell"]
    try:
        terminals = FINDERS[pcell](cell, layout)
    except DeviceError as error:
        raise DeviceError(f"cell '{entry['cell']}': {error}")
    marker = layout.layer(*TERMINAL_LAYER)
    if not cell.shapes(marker).is_empty():
        raise DeviceError(f"cell '{entry['cell']}': PCell {pcell} already draws on layer {TERMINAL_LAYER[0]}/{TERMINAL_LAYER[1]}")
    labels = labels_on_text_layer(layout, cell)
    # Concentric shapes such as the cmim plates give two labels on one
    # point, so each rectangle also carries its string as GDS property 1.
    for terminal, kit_layer, polygon in terminals:
        box = largest_rectangle(polygon)
        label = f"{terminal}:{kit_layer}"
        cell.shapes(marker).insert(box, layout.properties_id([[TERMINAL_PROPERTY, label]]))
        cell.shapes(marker).insert(pya.Text(label, pya.Trans(box.center())))
    check_pcell_labels(entry, terminals, labels)
    return terminals


def labels_on_text_layer(layout, cell):
    index = layout.find_layer(*LAYERS["TEXT"])
    if index is None:
        return []
    return [(shape.text_string, pya.Point(shape.text.x, shape.text.y)) for shape in cell.shapes(index).each(pya.Shapes.STexts)]


def check_pcell_labels(entry, terminals, labels):
    # npn13G2 writes its own C, B and E labels; each must sit on the metal
    # we call by that name, which catches a misread of the geometry.
    for text, position in labels:
        shapes = [polygon for terminal, _, polygon in terminals if terminal == text]
        if shapes and not any(polygon.inside(position) for polygon in shapes):
            raise DeviceError(f"cell '{entry['cell']}': PCell label '{text}' does not lie on the metal found for {text}")


def build(entries):
    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY) or pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise DeviceError(f"library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    if not pya.Technology.has_technology(TECHNOLOGY):
        raise DeviceError(f"technology {TECHNOLOGY} is not loaded; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    if abs(pya.Technology.technology_by_name(TECHNOLOGY).dbu - DATABASE_UNIT) > 1e-12:
        raise DeviceError(f"technology {TECHNOLOGY} database unit is not {DATABASE_UNIT} um")

    layout = pya.Layout()
    layout.dbu = DATABASE_UNIT
    layout.technology_name = TECHNOLOGY
    for entry in entries:
        scratch, variant = produce(library, entry)
        cell = layout.create_cell(entry["cell"])
        cell.copy_tree(variant)
        cell.flatten(-1, True)
        scratch._destroy()
        add_terminals(layout, cell, entry)
    layout.cleanup()

    # flat static cells only
    names = sorted(layout.cell(index).name for index in layout.each_top_cell())
    if names != sorted(entry["cell"] for entry in entries) or layout.cells() != len(entries):
        raise DeviceError(f"unexpected cells in the result: {names}")
    for cell in layout.each_cell():
        if cell.is_proxy() or cell.child_cells() != 0:
            raise DeviceError(f"cell '{cell.name}' is not a flat static cell")
    return layout


# output

def write(layout, path):
    # Timestamps off so that two runs on the same input give the same bytes.
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "devices"
    options.write_context_info = False
    options.gds2_max_cellname_length = 32
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    partial = os.path.join(directory, f".{os.path.basename(path)}.{os.getpid()}.partial")
    try:
        layout.write(partial, options)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def main():
    arguments = globals()
    source = arguments.get("input")
    target = arguments.get("output")
    if not isinstance(source, str) or not source:
        raise DeviceError("no input file given; pass -rd input=FILE")
    if not isinstance(target, str) or not target:
        raise DeviceError("no output file given; pass -rd output=FILE")

    # A failed run removes an older output so that nothing stale is routed.
    try:
        layout = build(read_request(source))
        write(layout, target)
    except BaseException:
        if os.path.exists(target):
            os.remove(target)
        raise
    print(f"wrote {target}")


# klayout -zz -r does not turn every Python exception into a non-zero exit,
# so report the error ourselves and leave through os._exit.
try:
    main()
except DeviceError as error:
    sys.stdout.flush()
    sys.stderr.write(f"devices.py: error: {error}\n")
    sys.stderr.flush()
    os._exit(1)
except BaseException as error:
    sys.stdout.flush()
    sys.stderr.write(f"devices.py: internal error: {error!r}\n{traceback.format_exc()}")
    sys.stderr.flush()
    os._exit(1)
