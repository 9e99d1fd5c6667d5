# ---------------------------------------------------------------------------
# tests/mim_nets.py: plate nets of every drawn capm
# ---------------------------------------------------------------------------
import klayout.db as db

from cluster_clamp.kits import sky130


def probe(drawing):
    """[(top net, bottom net, capm box in um)] for every drawn capm, by net extraction."""
    layout, cell = drawing.layout, drawing.cell
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*sky130.LAYERS[name]), name)

    met2, via2, met3, via3, met4, capm = (layer(name) for name in ("met2", "via2", "met3", "via3", "met4", "capm"))
    # The bottom plate is met3 outside the capm; via3 on a capm lands on the top plate only.
    plate = met3 - capm
    extractor.register(plate, "plate")
    labels3 = extractor.make_text_layer(layout.layer(*sky130.LAYERS["met3.label"]), "labels3")
    labels4 = extractor.make_text_layer(layout.layer(*sky130.LAYERS["met4.label"]), "labels4")
    for conductor in (met2, plate, met4, capm):
        extractor.connect(conductor)
    for lower, cut, upper in ((met2, via2, plate), (plate, via3, met4), (capm, via3, met4)):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.connect(plate, labels3)
    extractor.connect(met4, labels4)
    extractor.extract_netlist()

    units = []
    for polygon in capm.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        middle = box.center()
        top = extractor.probe_net(capm, middle)
        bottom = extractor.probe_net(plate, db.DPoint(box.left - 0.07, middle.y))
        units.append((top.name if top else None, bottom.name if bottom else None, box))
    return units
