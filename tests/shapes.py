"""Shapes and labels of a built cell"""

import klayout.db as db

from hadtile import tech


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name]))).merged()


def labels(cell, name):
    found = {}
    shapes = cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name + ".label"]))
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans())
        found.setdefault(text.string, []).append(db.Point(text.x, text.y))
        shapes.next()
    return found
