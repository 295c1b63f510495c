"""docs/layout-logic.png: the routed logic from a flow run (the top's 6_final.gds, the eight hardened DQs merged in
by the flow), drawn by KLayout: on the left the whole die, every level of the hierarchy shown (the macros' cells
and wires, the top's own cells and wires, the pins), on the right a window of it magnified, framed on the left,
where single cells, wires and pins can be told apart (a corner of the DQ macro nearest the die's centre, with the
top's cells beside it). The run that made it is written under the die.

    $PYTHON_EXE docs/plot_layout.py --flow build/flow --run "NAME OF THE RUN" [--out docs/layout-logic.png]
                                    [--level top|block] [--window UM]

Runs under the Python that has KLayout's module ($PYTHON_EXE). Layers (asap7's GDS numbers): the cells' outlines
(BOUNDARY 100/0) and their M1 (19/0) in greys, the routing layers M2 to M7 (20, 30, 40, 50, 60, 70 /0) each in a
colour of its own, their pins (the same numbers /251) in black, the die (235/5) and each macro's outline framed.
A GDS with another top cell, without routing shapes, or without the macros that the top places is an error.
"""
import argparse
import os
import sys

TOP, BLOCK = "ipam_logic", "dq_lane"
NICK = {"top": TOP, "block": f"{TOP}_{BLOCK}"}
# (source, name, fill, frame, dither pattern: 0 solid, 1 hollow, 2 dotted, 5 light hatch ...), bottom first
LAYERS = [("100/0", "cell outlines", 0xd8d8d8, 0xb0b0b0, 1),
          ("19/0", "M1 (in the cells)", 0xc8c8c8, 0xc8c8c8, 0),
          ("20/0", "M2", 0x4f7fd0, 0x4f7fd0, 0),
          ("30/0", "M3", 0x3ca04a, 0x3ca04a, 0),
          ("40/0", "M4", 0xe08a1e, 0xe08a1e, 0),
          ("50/0", "M5", 0xc0392b, 0xc0392b, 0),
          ("60/0", "M6", 0x8e44ad, 0x8e44ad, 0),
          ("70/0", "M7", 0x16a0a0, 0x16a0a0, 0)]
PINS = ["20/251", "30/251", "40/251", "50/251", "60/251", "70/251"]
DIE = "235/5"
ROUTING = ["20/0", "30/0", "40/0", "50/0"]


class PlotError(Exception):
    pass


def layer_of(layout, src):
    ln, dt = (int(x) for x in src.split("/"))
    return layout.find_layer(ln, dt)


def count(layout, cell, src):
    li = layer_of(layout, src)
    if li is None:
        return 0
    n, it = 0, cell.begin_shapes_rec(li)
    while not it.at_end():
        n += 1
        it.next()
    return n


def window(kdb, layout, top, level, size):
    """The magnified window (um): for the top, centred on the corner of the DQ macro nearest the die's centre (half
    macro, half the top's band); for the block, its centre. Returns (box, what it shows)."""
    box = top.dbbox()
    if level == "block":
        c = box.center()
        return kdb.DBox(c.x - size / 2, c.y - size / 2, c.x + size / 2, c.y + size / 2), "the block's centre"
    blk = layout.cell(BLOCK)
    if blk is None:
        raise PlotError(f"no cell {BLOCK} in the top's GDS (the macros are not merged)")
    insts = [i for i in top.each_inst() if i.cell_index == blk.cell_index()]
    if not insts:
        raise PlotError(f"the top places no {BLOCK}")
    c = box.center()
    best = None
    for inst in insts:
        b = inst.dbbox()
        for p in (b.p1, b.p2, kdb.DPoint(b.left, b.top), kdb.DPoint(b.right, b.bottom)):
            d = p.distance(c)
            if best is None or d < best[0]:
                best = (d, p)
    p = best[1]
    return (kdb.DBox(p.x - size / 2, p.y - size / 2, p.x + size / 2, p.y + size / 2),
            f"a corner of a {BLOCK} macro and the top's cells beside it")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--flow", required=True, help="the flow's work folder (flow/run.py --dir)")
    ap.add_argument("--run", required=True, help="the name of the run that made it")
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout-logic.png"))
    ap.add_argument("--level", choices=["top", "block"], default="top")
    ap.add_argument("--window", type=float, default=14.0, help="the magnified window's side (um)")
    ap.add_argument("--px", type=int, default=1600, help="the image's width in pixels")
    a = ap.parse_args(argv)
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError as e:
        print(f"plot_layout: no KLayout module in {sys.executable}: {e}", file=sys.stderr)
        return 1
    gds = os.path.join(a.flow, "results", "asap7", NICK[a.level], "base", "6_final.gds")
    try:
        if not os.path.isfile(gds):
            raise PlotError(f"no {gds}")
        want = TOP if a.level == "top" else BLOCK
        layout = kdb.Layout()
        layout.read(gds)
        tops = [c.name for c in layout.top_cells()]
        if tops != [want]:
            raise PlotError(f"{gds} has top cells {tops}, not [{want}]")
        top = layout.top_cell()
        shapes = {src: count(layout, top, src) for src in ROUTING}
        if min(shapes.values()) == 0:
            raise PlotError(f"{gds}: a routing layer holds no shape ({shapes}): not a routed layout")
        box = top.dbbox()
        win, what = window(kdb, layout, top, a.level, a.window)
        # the plot's own top: the die as it is, and beside it the window clipped out and magnified to the die's
        # height, with a frame on the die where the window lies
        clip = layout.clip(top.cell_index(), win.to_itype(layout.dbu))
        mag = box.height() / win.height()
        plot = layout.create_cell("plot")
        plot.insert(kdb.DCellInstArray(top.cell_index(), kdb.DTrans()))
        gap = 0.04 * box.width()
        x0 = box.right + gap
        t = kdb.DCplxTrans(mag, 0, False, x0 - mag * win.left, box.bottom - mag * win.bottom)
        plot.insert(kdb.DCellInstArray(clip, t))
        frame = layout.layer(236, 0)
        w = 0.004 * box.width()
        for b in (win, kdb.DBox(x0, box.bottom, x0 + mag * win.width(), box.top)):
            for edge in (kdb.DBox(b.left - w, b.bottom - w, b.right + w, b.bottom),
                         kdb.DBox(b.left - w, b.top, b.right + w, b.top + w),
                         kdb.DBox(b.left - w, b.bottom, b.left, b.top), kdb.DBox(b.right, b.bottom, b.right + w, b.top)):
                plot.shapes(frame).insert(edge)
        tmp = a.out + ".tmp.gds"
        layout.write(tmp)
        view = klay.LayoutView()
        view.load_layout(tmp, False)
        view.active_cellview().cell_name = "plot"
        view.clear_layers()
        for src, name, fill, frm, dither in LAYERS:
            node = klay.LayerPropertiesNode()
            node.source, node.name = f"{src}@1", name
            node.fill_color, node.frame_color, node.dither_pattern = fill, frm, dither
            view.insert_layer(view.end_layers(), node)
        for src in PINS:
            node = klay.LayerPropertiesNode()
            node.source, node.name = f"{src}@1", "pins"
            node.fill_color = node.frame_color = 0x000000
            node.dither_pattern = 2          # dotted: the block's power pins (its grid on M5) leave the wires seen
            view.insert_layer(view.end_layers(), node)
        for src, colour in ((DIE, 0x000000), ("236/0", 0xff00ff)):
            node = klay.LayerPropertiesNode()
            node.source = f"{src}@1"
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 0 if src == "236/0" else 1
            node.width = 2
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        full = kdb.DBox(box.left, box.bottom, x0 + mag * win.width(), box.top)
        texts = [f"the routed logic ({want}, {box.width():.0f} x {box.height():.0f} um); right: {win.width():.0f} x "
                 f"{win.height():.0f} um magnified, {what}",
                 "M2 blue, M3 green, M4 orange, M5 red, M6 purple, M7 teal, pins dotted black",
                 f"run: {a.run}"]
        for k, text in enumerate(texts):
            note = klay.Annotation()
            y = box.bottom - (0.05 + 0.045 * k) * box.height()
            note.p1, note.p2 = kdb.DPoint(full.left, y), kdb.DPoint(full.right, y)
            note.fmt = text
            note.style = klay.Annotation.StyleLine
            note.outline = klay.Annotation.OutlineDiag
            view.insert_annotation(note)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_box(kdb.DBox(full.left - gap / 2, y - 0.04 * box.height(), full.right + gap / 2,
                               full.top + gap / 2))
        h = max(1, int(round(a.px * (full.height() + 0.18 * box.height() + gap / 2) / (full.width() + gap))))
        view.save_image(a.out, a.px, h)
        os.remove(tmp)
    except (PlotError, RuntimeError, OSError) as exc:
        print(f"plot_layout: {exc}", file=sys.stderr)
        return 1
    print(f"plot_layout: {a.out} ({a.px} x {h} px) from {gds}, {box.width():.1f} x {box.height():.1f} um, window "
          f"{win.width():.0f} um at ({win.center().x:.1f}, {win.center().y:.1f}); routing shapes {shapes}; "
          f"run: {a.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
