import os
import sys

import klayout.db as db

# SG13G2 GDS layers, typed from the kit's layer table
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)
MIM = (36, 0)


class Case:
    def __init__(self, name, cell=None):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell or name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, contact=True):
        self.box(ACTIV, left, bottom, left + 1, bottom + 1)
        self.box(PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
        if contact:
            self.box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    # a tied N+ area well away from the metal of a case, so that every cell has Activ
    def background(self):
        self.tie(-200, -200)
        self.nplus(-197, -200, -196, -199)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def latchup_cases():
    cases = []

    case = Case("lub_near")
    case.tie(0, 0)
    case.nplus(14, 0, 16, 1)
    cases.append(case)

    case = Case("lub_far")
    case.tie(0, 0)
    case.nplus(24, 0, 26, 1)
    cases.append(case)

    case = Case("lub_partial")
    case.tie(0, 0)
    case.nplus(15, 0, 26, 1)
    cases.append(case)

    case = Case("lub_two_far")
    case.tie(0, 0)
    case.nplus(25, 0, 26, 1)
    case.nplus(-30, 0, -29, 1)
    cases.append(case)

    case = Case("lub_well")
    case.box(NWELL, 30, -10, 70, 10)
    case.nplus(49, 0, 51, 1)
    cases.append(case)

    # corner to corner 19.66 um inside, 20.51 um outside
    case = Case("lub_diagonal_in")
    case.tie(0, 0)
    case.nplus(13, 13, 14.9, 14.9)
    cases.append(case)

    case = Case("lub_diagonal_out")
    case.tie(0, 0)
    case.nplus(13, 13, 15.5, 15.5)
    cases.append(case)

    case = Case("lub_untied")
    case.tie(0, 0, contact=False)
    case.nplus(5, 0, 6, 1)
    cases.append(case)

    case = Case("lub_tie_in_well")
    case.box(NWELL, -2, -2, 3, 3)
    case.tie(0, 0)
    case.nplus(5, 0, 6, 1)
    cases.append(case)

    return cases


def line_cases():
    cases = []

    def pair(name, layer, first, second, extra=()):
        case = Case(name)
        case.background()
        case.box(layer, *first)
        case.box(layer, *second)
        for box in extra:
            case.box(*box)
        cases.append(case)

    wide = (0, 0, 0.5, 3)
    pair("m1_close", METAL1, wide, (0.71, 0, 0.91, 2))
    pair("m1_close_left", METAL1, (-0.41, 0, -0.21, 2), wide)
    pair("m1_clear", METAL1, wide, (0.73, 0, 0.93, 2))
    pair("m1_short", METAL1, wide, (0.71, 0, 0.91, 0.8))
    pair("m1_run_exact", METAL1, wide, (0.71, 0, 0.91, 1))
    pair("m1_exact", METAL1, (0, 0, 0.3, 3), (0.51, 0, 0.71, 2))
    pair("m1_both_wide", METAL1, wide, (0.71, 0, 1.21, 3))
    pair("m1_two_sides", METAL1, wide, (0.71, 0, 0.91, 2), [(METAL1, -0.41, 0, -0.21, 2)])
    pair("m1_huge_close", METAL1, (0, 0, 11, 12), (11.21, 0, 22.21, 12))
    pair("m2_close", METAL2, wide, (0.73, 0, 0.93, 2))
    pair("m3_huge", METAL3, (0, 0, 11, 12), (11.5, 0, 22.5, 12))
    pair("m3_huge_short", METAL3, (0, 0, 11, 12), (11.5, 0, 22.5, 9))
    pair("tm2_long", TOPMETAL2, (0, 0, 6, 60), (10, 0, 12, 60))
    pair("tm2_short", TOPMETAL2, (0, 0, 6, 40), (10, 0, 12, 40))
    pair("tm2_inductor", TOPMETAL2, (0, 0, 6, 60), (10, 0, 12, 60), [(IND, -1, -1, 7, 61)])
    return cases


def area_cases():
    cases = []

    case = Case("mim_tia", "kasrx_tia")
    case.background()
    case.box(MIM, 0, 0, 10, 20)
    case.box(MIM, 20, 0, 50, 30)
    cases.append(case)

    case = Case("mim_dac", "kasrx_dac")
    case.background()
    case.box(MIM, 0, 0, 5, 5)
    case.nplus(40, 0, 41, 1)
    cases.append(case)

    case = Case("no_activ")
    case.box(METAL1, 0, 0, 1, 1)
    cases.append(case)

    return cases


def nested_case(folder):
    far, close = latchup_cases()[1], line_cases()[0]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nested_top")
    for case, name, placement in ((far, "part_far", db.DCplxTrans(1, 0, False, 0, 0)),
                                  (close, "part_close", db.DCplxTrans(1, 90, False, 100, 0))):
        part = layout.create_cell(name)
        part.copy_tree(case.top)
        top.insert(db.DCellInstArray(part.cell_index(), placement))
    layout.write(os.path.join(folder, "nested.gds"))


def damaged(folder):
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is no stream file\n")

    with open(os.path.join(folder, "lub_far.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(data[: len(data) // 2])

    # the kit's layer properties without the MIM entry
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    with open(kit) as handle:
        text = handle.read()
    start = text.index("<name>MIM.drawing</name>")
    start = text.rindex("<properties>", 0, start)
    end = text.index("</properties>", start) + len("</properties>")
    with open(os.path.join(folder, "no_mim.lyp"), "w") as handle:
        handle.write(text[:start] + text[end:])


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for case in latchup_cases() + line_cases() + area_cases():
        case.write(folder)
    nested_case(folder)
    damaged(folder)


if __name__ == "__main__":
    main()
