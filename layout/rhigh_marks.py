# rhigh marker layers for Magic's GDS

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
NSD = (7, 0)
PSD = (14, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    targets = [layout.layer(*EXTBLOCK), layout.layer(*NSD)]

    # Copy each rhigh cell's pSD onto EXTBlock and nSD, as the kit's PCell draws them
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        region = db.Region(cell.shapes(psd))
        for target in targets:
            cell.shapes(target).clear()
            cell.shapes(target).insert(region)
        count += 1

    layout.write(path)
    print(f"rhigh_marks: marked {count} rhigh cell(s) in {path}")
    if count == 0:
        sys.exit("rhigh_marks: no rhigh cell found")


if __name__ == "__main__":
    main(sys.argv[1])
