"""LEF abstract of a block: its size, each pin on its own metal, the rest of the metal as obstruction."""

import klayout.db as db

from . import layers


def _rects(region, dbu):
    for piece in region.decompose_trapezoids_to_region().each():
        bbox = piece.bbox()
        yield (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)


def _rect_line(rect):
    return "RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;"


def lef(built, directions):
    layout, cell = built.layout, built.cell
    dbu = layout.dbu
    extent = cell.bbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {extent.width() * dbu:.3f} BY {extent.height() * dbu:.3f} ;"]

    pin_regions = {}
    for net, ports in built.pins.items():
        use = "GROUND" if net == "vss" else "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {directions[net]} ;", f"    USE {use} ;"]
        for metal, box in ports:
            lines += ["    PORT",
                      f"      LAYER {metal} ;",
                      f"        {_rect_line((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))}",
                      "    END"]
            pin_regions.setdefault(metal, db.Region()).insert(box)
        lines.append(f"  END {net}")

    lines.append("  OBS")
    for metal, (drawing, _pin, _text) in layers.METALS.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(*drawing)))
        region.merge()
        region -= pin_regions.get(metal, db.Region())
        if region.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        for rect in _rects(region, dbu):
            lines.append(f"      {_rect_line(rect)}")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
