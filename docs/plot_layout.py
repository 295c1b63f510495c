"""docs/layout-logic.png: the routed logic (the top's 6_final.gds from a flow run, with its eight hardened DQs
merged in by the flow) drawn by KLayout with the kit's layer colours (platforms/asap7/KLayout/asap7.lyp), the
run that made it written under the die.

    $PYTHON_EXE docs/plot_layout.py --flow build/flow --run "NAME OF THE RUN" [--out docs/layout-logic.png]

Runs under the Python that has KLayout's module ($PYTHON_EXE). The image is drawn with every level of the
hierarchy shown.
"""
import argparse
import os
import sys

TOP = "ipam_logic"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--flow", required=True, help="the flow's work folder (flow/run.py --dir)")
    ap.add_argument("--run", required=True, help="the name of the run that made it")
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout-logic.png"))
    ap.add_argument("--px", type=int, default=1000, help="the image's width in pixels")
    a = ap.parse_args(argv)
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError as e:
        print(f"plot_layout: no KLayout module in {sys.executable}: {e}", file=sys.stderr)
        return 1
    gds = os.path.join(a.flow, "results", "asap7", TOP, "base", "6_final.gds")
    flow_home = os.environ.get("FLOW_HOME", "")
    lyp = os.path.join(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")
    for p in (gds, lyp):
        if not os.path.isfile(p):
            print(f"plot_layout: no {p}", file=sys.stderr)
            return 1
    layout = kdb.Layout()
    layout.read(gds)
    tops = [c.name for c in layout.top_cells()]
    if tops != [TOP]:
        print(f"plot_layout: {gds} has top cells {tops}, not [{TOP}]", file=sys.stderr)
        return 1
    box = layout.top_cell().dbbox()
    view = klay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    note = klay.Annotation()
    y = box.bottom - 0.04 * box.height()
    note.p1, note.p2 = kdb.DPoint(box.left, y), kdb.DPoint(box.right, y)
    note.fmt = f"the routed logic ({TOP}, {box.width():.0f} x {box.height():.0f} um): {a.run}"
    note.style = klay.Annotation.StyleLine
    note.outline = klay.Annotation.OutlineDiag
    view.insert_annotation(note)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    h = max(1, int(round(a.px * 1.08 * box.height() / box.width())))
    view.save_image(a.out, a.px, h)
    print(f"plot_layout: {a.out} ({a.px} x {h} px) from {gds}, {box.width():.1f} x {box.height():.1f} um; "
          f"run: {a.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
