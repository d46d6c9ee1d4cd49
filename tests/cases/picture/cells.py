# Picture test cells
import os
import sys

import klayout.db as db

MET1 = (68, 20)
POLY = (66, 20)
DIFF = (65, 20)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def write(layout, folder, name):
    path = os.path.join(folder, name)
    layout.write(path)
    print(f"cells: wrote {path}")
    return path


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # Draw a small flat cell and its wide and tall shapes
    for name, width, height in (("small", 4, 2), ("wide", 8, 1), ("tall", 1, 8)):
        layout = new_layout()
        cell = layout.create_cell(name)
        box(layout, cell, DIFF, 0, 0, width, height)
        box(layout, cell, POLY, width * 0.4, -0.1 * height, width * 0.6, 1.1 * height)
        box(layout, cell, MET1, 0, height * 0.25, width, height * 0.75)
        path = write(layout, folder, f"{name}.gds")
        if name == "small":
            small = path

    # Keep the metal in a child cell only
    layout = new_layout()
    child = layout.create_cell("child")
    box(layout, child, MET1, 0, 0, 4, 2)
    parent = layout.create_cell("parent")
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 1))))
    write(layout, folder, "nested.gds")

    # Write cells that give no picture
    layout = new_layout()
    layout.create_cell("empty")
    write(layout, folder, "empty.gds")

    layout = new_layout()
    cell = layout.create_cell("label")
    cell.shapes(layout.layer(*MET1)).insert(db.DText("VDD", db.DTrans(db.DVector(1, 1))))
    write(layout, folder, "label.gds")

    layout = new_layout()
    for name in ("first", "second"):
        box(layout, layout.create_cell(name), MET1, 0, 0, 1, 1)
    write(layout, folder, "two.gds")

    # Write a text file named as GDS
    path = os.path.join(folder, "garbled.gds")
    with open(path, "w") as target:
        target.write("garbled: this is not a GDS stream\n")
    print(f"cells: wrote {path}")

    # Cut a good file short
    with open(small, "rb") as source:
        head = source.read(100)
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as target:
        target.write(head)
    print(f"cells: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
