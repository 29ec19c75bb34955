"""Fixtures shared by the pallet_pixel tests."""

import pathlib

import klayout.db as db
import pytest
import yaml

from pallet_pixel import layers, variant
from pallet_pixel.cells import schmitt

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def _merged(cell: db.Cell, name: str) -> db.Region:
    layer, datatype = layers.DRAWING[name]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(layer, datatype))).merged()


def _gate_sizes(cell: db.Cell) -> list[tuple[int, int]]:
    # fingers run along y, so W is the height of a gate and L its width
    gates = _merged(cell, "poly") & _merged(cell, "diff")
    return sorted((gate.bbox().height(), gate.bbox().width()) for gate in gates.each())


@pytest.fixture(scope="session")
def root() -> pathlib.Path:
    return ROOT


@pytest.fixture(scope="session")
def cases() -> pathlib.Path:
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def base_variant() -> variant.Variant:
    return variant.load(ROOT / "variants" / "base.yaml")


@pytest.fixture
def layout() -> db.Layout:
    return _new_layout()


def _labels(cell: db.Cell) -> set[str]:
    layout = cell.layout()
    found = set()
    for layer, datatype in layers.LABEL.values():
        shapes = cell.begin_shapes_rec(layout.layer(layer, datatype))
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.add(shapes.shape().text_string)
            shapes.next()
    return found


@pytest.fixture(scope="session")
def labels():
    """The text of every label under a cell, on any label layer."""
    return _labels


@pytest.fixture(scope="session")
def merged():
    """Flattened, merged region of a drawing layer under a cell."""
    return _merged


@pytest.fixture(scope="session")
def gate_sizes():
    """Sorted (W, L) in nm of every poly-over-diffusion region under a cell."""
    return _gate_sizes


@pytest.fixture(scope="session")
def schmitt_layout(base_variant) -> db.Layout:
    layout = _new_layout()
    schmitt.draw(layout, base_variant)
    return layout


@pytest.fixture(scope="session")
def schmitt_cell(schmitt_layout) -> db.Cell:
    return schmitt_layout.cell(schmitt.CELL)


@pytest.fixture
def variant_with(tmp_path):
    """Write variants/base.yaml with one key set to a value, and give the file's path."""
    def write(key: str, value) -> pathlib.Path:
        data = yaml.safe_load((ROOT / "variants" / "base.yaml").read_text())
        *parents, name = key.split(".")
        node = data
        for parent in parents:
            node = node[parent]
        node[name] = value
        path = tmp_path / "patched.yaml"
        path.write_text(yaml.safe_dump(data))
        return path
    return write
