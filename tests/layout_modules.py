import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))


def load(name):
    """A script of layout/ as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def boxes(cell, layer, where=lambda box: True):
    """Bounding boxes of a cell's shapes on one layer of layout/draw.py, rounded to the nm."""
    key = load("draw").LAYERS[layer]
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == key:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
            if where(box):
                found.add(box)
    return found
