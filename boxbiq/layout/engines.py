"""Two engines that draw one placement into a klayout.db Layout holding the template cells.

laygo2: NativeInstanceTemplate per template, a PlacementGrid for the instances, RoutingGrids for the
wires and vias; then our own exporter writes laygo2's objects into klayout.db (laygo2's gds interface
needs gdspy, which the project does not use).
klayout: the same placement drawn straight with klayout.db, as a check on the first.
"""

from __future__ import annotations

import klayout.db as kdb

from boxbiq.layout import plan

PLACE_PITCH = 10   # nm; every instance origin is on it


def layer_index(layout: kdb.Layout, layer: str, purpose: str) -> int:
    if purpose == "pin":
        number, dt = plan.PIN_SHAPE[layer]
    elif purpose == "text":
        number, dt = plan.PIN_TEXT[layer]
    else:
        number, dt = plan.LAYER[layer]
    return layout.layer(number, dt)


def _trans(x: int, y: int, mirror: bool) -> kdb.Trans:
    return kdb.Trans(kdb.Trans.M90 if mirror else kdb.Trans.R0, kdb.Vector(int(x), int(y)))


# ---------------------------------------------------------------- klayout.db engine

def draw_klayout(layout: kdb.Layout, top: kdb.Cell, placement: dict, tinfo: dict) -> list[str]:
    for inst in placement["instances"]:
        ox, oy = plan.origin(tinfo, inst)
        cell = layout.cell(inst["template"])
        top.insert(kdb.CellInstArray(cell.cell_index(), _trans(ox, oy, inst["mirror"])))
    for layer, box, _net in plan.route_boxes(placement):
        top.shapes(layer_index(layout, layer, "drawing")).insert(kdb.Box(*box))
    for shape in placement.get("shapes", []):
        top.shapes(layer_index(layout, shape["layer"], "drawing")).insert(kdb.Box(*shape["box"]))
    for r in placement["routes"]:
        via = layout.cell(placement["grids"][r["grid"]]["via"])
        for (x, y), on in zip(r["points"], r["vias"]):
            if on:
                top.insert(kdb.CellInstArray(via.cell_index(), _trans(x, y, False)))
    for lab in placement["labels"]:
        top.shapes(layer_index(layout, lab["layer"], "pin")).insert(kdb.Box(*lab["box"]))
        top.shapes(layer_index(layout, lab["layer"], "text")).insert(
            kdb.Text(lab["net"], kdb.Trans(kdb.Vector(lab["x"], lab["y"] - plan.TRACK_W // 2))))
    return ["instances: klayout.db", "wires and vias: klayout.db", "pins and labels: klayout.db"]


# ---------------------------------------------------------------- laygo2 engine

def draw_laygo2(layout: kdb.Layout, top: kdb.Cell, placement: dict, tinfo: dict) -> list[str]:
    import numpy as np
    from laygo2.object.database import Design
    from laygo2.object.grid import CircularMapping as CM
    from laygo2.object.grid import CircularMappingArray as CMA
    from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
    from laygo2.object.physical import Pin, Rect, Text
    from laygo2.object.template import NativeInstanceTemplate

    lib = f"{placement['cell']}_templates"
    templates = {}
    for name, t in tinfo.items():
        x0, y0, x1, y1 = t["bbox"]
        pins = {f"{p['net']}_{k}": Pin(xy=np.array([[p["box"][0], p["box"][1]], [p["box"][2], p["box"][3]]]),
                                       layer=[p["layer"], "pin"], netname=p["net"])
                for k, p in enumerate(t["pins"])}
        templates[name] = NativeInstanceTemplate(libname=lib, cellname=name,
                                                 bbox=np.array([[x0, y0], [x1, y1]]), pins=pins or None)
    span = 10 * max(placement["width"], placement["height"]) + 10_000
    pg = PlacementGrid(name="pg", vgrid=OneDimGrid(name="pgx", scope=[0, PLACE_PITCH], elements=[0]),
                       hgrid=OneDimGrid(name="pgy", scope=[0, PLACE_PITCH], elements=[0]))
    dsn = Design(name=placement["cell"], libname=lib)
    for inst in placement["instances"]:
        ox, oy = plan.origin(tinfo, inst)
        if ox % PLACE_PITCH or oy % PLACE_PITCH:
            raise plan.PlanError(f"{inst['name']}: origin ({ox}, {oy}) is off the {PLACE_PITCH} nm placement grid")
        i = templates[inst["template"]].generate(name=inst["name"], transform="MY" if inst["mirror"] else "R0")
        dsn.place(inst=i, grid=pg, mn=[ox // PLACE_PITCH, oy // PLACE_PITCH])

    w, ext = placement["wire"]["width"], placement["wire"]["ext"]
    grids = {}
    for gname, g in placement["grids"].items():
        nx, ny = len(g["x"]), len(g["y"])
        via = templates[g["via"]]
        grids[gname] = RoutingGrid(
            name=gname,
            vgrid=OneDimGrid(name=f"{gname}x", scope=[0, span], elements=g["x"]),
            hgrid=OneDimGrid(name=f"{gname}y", scope=[0, span], elements=g["y"]),
            vwidth=CM([w] * nx), hwidth=CM([w] * ny), vextension=CM([ext] * nx), hextension=CM([ext] * ny),
            vlayer=CM([[g["vlayer"], "drawing"]] * nx, dtype=object),
            hlayer=CM([[g["hlayer"], "drawing"]] * ny, dtype=object),
            pin_vlayer=CM([[g["vlayer"], "pin"]] * nx, dtype=object),
            pin_hlayer=CM([[g["hlayer"], "pin"]] * ny, dtype=object),
            viamap=CMA(elements=np.array([[via]], dtype=object), dtype=object),
            primary_grid="vertical")
    for r in placement["routes"]:
        g = placement["grids"][r["grid"]]
        mn = [[g["x"].index(x), g["y"].index(y)] for x, y in r["points"]]
        dsn.route(grid=grids[r["grid"]], mn=mn, via_tag=list(r["vias"]))
    for k, shape in enumerate(placement.get("shapes", [])):
        x0, y0, x1, y1 = shape["box"]
        dsn.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[shape["layer"], "drawing"], name=f"shape_{k}"))
    for lab in placement["labels"]:
        x0, y0, x1, y1 = lab["box"]
        dsn.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[lab["layer"], "pin"], netname=lab["net"],
                       name=f"pin_{lab['net']}"))
        dsn.append(Text(xy=np.array([lab["x"], lab["y"] - plan.TRACK_W // 2]), layer=[lab["layer"], "text"],
                        text=lab["net"]))
    export_laygo2(dsn, layout, top)
    names = ", ".join(f"{n} {g['hlayer']}/{g['vlayer']}" for n, g in placement["grids"].items())
    return ["instances: laygo2 (NativeInstanceTemplate on a PlacementGrid)",
            f"wires and vias: laygo2 (RoutingGrid {names})",
            "pins and labels: laygo2 (Pin, Text)"]


def export_laygo2(dsn, layout: kdb.Layout, top: kdb.Cell) -> None:
    """Our exporter: laygo2 Instance, Rect, Pin and Text objects into a klayout.db cell."""
    import numpy as np
    from laygo2.object.physical import Instance, Pin, Rect, Text

    transforms = {"R0": False, "MY": True}
    for _name, obj in dsn.items():
        if isinstance(obj, Instance):
            if obj.transform not in transforms:
                raise plan.PlanError(f"exporter: transform {obj.transform} is not drawn")
            cell = layout.cell(obj.cellname)
            if cell is None:
                raise plan.PlanError(f"exporter: no template cell {obj.cellname}")
            x, y = (int(v) for v in obj.xy)
            top.insert(kdb.CellInstArray(cell.cell_index(), _trans(x, y, transforms[obj.transform])))
        elif isinstance(obj, Rect):
            xy = np.asarray(obj.xy)
            hx, vx = int(obj.hextension), int(obj.vextension)
            box = kdb.Box(int(xy[:, 0].min()) - hx, int(xy[:, 1].min()) - vx,
                          int(xy[:, 0].max()) + hx, int(xy[:, 1].max()) + vx)
            top.shapes(layer_index(layout, obj.layer[0], obj.layer[1])).insert(box)
        elif isinstance(obj, Pin):
            xy = np.asarray(obj.xy)
            top.shapes(layer_index(layout, obj.layer[0], "pin")).insert(
                kdb.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1])))
        elif isinstance(obj, Text):
            x, y = (int(v) for v in obj.xy)
            top.shapes(layer_index(layout, obj.layer[0], "text")).insert(kdb.Text(obj.text, kdb.Trans(kdb.Vector(x, y))))
        else:
            raise plan.PlanError(f"exporter: laygo2 object {type(obj).__name__} is not drawn")
