# ------------------------------------------------------------------------------
# forms.py  one device of each form, for DRC and extraction
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "layout"))
import rodex_layout as rl  # noqa: E402

FOLDER = sys.argv[1] if len(sys.argv) > 1 else "build/forms"


def tie(drawing, x, y):
    rl.ptap(drawing, x, y, x + 2, y + 2)
    drawing.label(1, x + 1, y + 1, "gnd")


def labelled_mos(name, kind, w, ng):
    drawing = rl.Drawing(name)
    source, drain, gate = rl.mos_wired(drawing, kind, w, 0.45, ng, 0, 0)
    drawing.label(1, source.center().x, source.center().y, "s")
    drawing.label(2, drain.center().x, drain.center().y, "d")
    drawing.label(1, gate.center().x, gate.center().y, "g")
    return drawing, source


def nmos(name, w, ng):
    drawing, source = labelled_mos(name, "n", w, ng)
    tie(drawing, source.right + 3, 0)
    return drawing


def pmos(name, w, ng):
    drawing, source = labelled_mos(name, "p", w, ng)
    bottom = source.top + 0.6
    drawing.place("ntap1", {"w": f"{rl.snap(source.width())}u", "l": "1u"}, source.left, bottom)
    drawing.box(rl.NWELL, source.left - 0.7, 0, source.right + 0.7, bottom + 1.3)
    drawing.label(1, source.center().x, bottom + 0.5, "b")
    tie(drawing, source.right + 4, 0)
    return drawing


def rppd(name, w, l):
    drawing = rl.Drawing(name)
    low, high = rl.rppd(drawing, w, l, 0, 0)
    drawing.label(1, low.center().x, low.center().y, "m")
    drawing.label(1, high.center().x, high.center().y, "p")
    tie(drawing, -4, 0)
    return drawing


def cmim(name, side):
    drawing = rl.Drawing(name)
    plate, top = rl.cmim(drawing, side, 0, 0)
    drawing.label(5, plate.left + 0.3, plate.bottom + 0.3, "bot")
    drawing.label(6, top.center().x, top.center().y, "top")
    tie(drawing, -4, 0)
    return drawing


def npn(name, count):
    drawing = rl.Drawing(name)
    device = drawing.place("npn13G2", {"Nx": count}, 0, 0)
    metal = device.boxes(rl.METALS[1])
    collector = next(box for box in metal if box.bottom > 0.9)
    base = next(box for box in metal if box.top < -0.9)
    emitter = device.boxes(rl.METALS[2])[0]
    drawing.label(1, collector.center().x, collector.center().y, "c")
    drawing.label(1, base.center().x, base.center().y, "b")
    drawing.label(2, emitter.center().x, emitter.center().y, "e")
    tie(drawing, device.bbox().right + 1, -1)
    return drawing


FORMS = {
    "form_nmos_10u_2": lambda: nmos("form_nmos_10u_2", 10, 2),
    "form_nmos_40u_4": lambda: nmos("form_nmos_40u_4", 40, 4),
    "form_pmos_40u_4": lambda: pmos("form_pmos_40u_4", 40, 4),
    "form_pmos_800u_80": lambda: pmos("form_pmos_800u_80", 800, 80),
    "form_rppd_2u_26u4": lambda: rppd("form_rppd_2u_26u4", 2, 26.4),
    "form_rppd_10u_0u5": lambda: rppd("form_rppd_10u_0u5", 10, 0.5),
    "form_rppd_110u_0u5": lambda: rppd("form_rppd_110u_0u5", 110, 0.5),
    "form_rppd_4u_0u51": lambda: rppd("form_rppd_4u_0u51", 4, 0.51),
    "form_cmim_36u5": lambda: cmim("form_cmim_36u5", 36.5),
    "form_cmim_4u": lambda: cmim("form_cmim_4u", 4),
    "form_cmim_11u5": lambda: cmim("form_cmim_11u5", 11.5),
    "form_npn_4": lambda: npn("form_npn_4", 4),
}

for name, make in FORMS.items():
    make().write(f"{FOLDER}/{name}.gds")
    print(name)
