# Implant enclosure of the drawn core: psdm and nsdm at least 0.125 um past every diffusion and tap they cover,
# as the kit's periphery rules ask (psd.5a for psdm; nsdm takes the same 0.125 um). The kit's KLayout deck on this machine (sky130A_mr.drc,
# release 2024.2.11_01.09) checks implant width and spacing only, and Magic draws implants from its own device
# types, so neither deck that signoff runs looks at this enclosure. The drawn core has no butted diffusion and
# tap, so no edge is exempt. Exit 1 on any marker, 2 when a layer is missing; prints each marker's centre in um.
import sys

import klayout.db as db

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vdga_core.gds"
ENCLOSE_NM = 125
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
shapes = {}
for name, (layer, datatype) in LAYERS.items():
    index = layout.find_layer(layer, datatype)
    region = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    if region.is_empty():
        print(f"{GDS}: no {name} ({layer}/{datatype}) in {top.name}")
        sys.exit(2)
    shapes[name] = region

failed = 0
for rule, implant in (("psd.5a", "psdm"), ("0.125 um", "nsdm")):
    for kind in ("diff", "tap"):
        covered = shapes[kind].interacting(shapes[implant])
        markers = shapes[implant].enclosing_check(covered, ENCLOSE_NM)
        partly_out = (covered - shapes[implant]).merged()
        count = markers.count() + partly_out.count()
        failed += count
        print(f"{rule} {implant} past {kind}: {covered.count()} shapes, {count} markers")
        for edge_pair in list(markers.each())[:20]:
            centre = edge_pair.bbox().center()
            print(f"  at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f})")
overlap = (shapes["psdm"] & shapes["nsdm"]).area()
print(f"psdm over nsdm: {overlap / 1e6:.4f} um2")
failed += overlap > 0
print("IMPLANTS PASS" if not failed else f"IMPLANTS FAIL: {failed}")
sys.exit(1 if failed else 0)
