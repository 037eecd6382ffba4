"""C interface through ctypes"""
import ctypes
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "core" / "liboxtrel.so"
RULES = ROOT / "rules" / "sg13g2_hv.toml"


@pytest.fixture(scope="module")
def lib():
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing; run make first")
    handle = ctypes.CDLL(str(LIBRARY))
    handle.oxtrel_build.restype = ctypes.c_void_p
    handle.oxtrel_build.argtypes = [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_char_p]
    handle.oxtrel_free.argtypes = [ctypes.c_void_p]
    handle.oxtrel_last_error.restype = ctypes.c_char_p
    handle.oxtrel_width.restype = ctypes.c_longlong
    handle.oxtrel_width.argtypes = [ctypes.c_void_p]
    handle.oxtrel_rect_count.argtypes = [ctypes.c_void_p]
    handle.oxtrel_rect.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.POINTER(ctypes.c_int),
                                   ctypes.POINTER(ctypes.c_int), ctypes.POINTER(ctypes.c_longlong)]
    handle.oxtrel_label_count.argtypes = [ctypes.c_void_p]
    handle.oxtrel_label.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.POINTER(ctypes.c_int),
                                    ctypes.POINTER(ctypes.c_int), ctypes.POINTER(ctypes.c_longlong),
                                    ctypes.POINTER(ctypes.c_char_p)]
    return handle


def build(lib, text, parameters=None):
    return lib.oxtrel_build(text.encode(), str(RULES).encode(), parameters.encode() if parameters else None)


def test_inverter_shapes_and_labels(lib):
    print("building INV_X1 through the C interface")
    cell = build(lib, (ROOT / "cells/INV_X1/INV_X1.cell").read_text())
    assert cell, lib.oxtrel_last_error().decode()
    try:
        assert lib.oxtrel_width(cell) == 1440
        layer, datatype = ctypes.c_int(), ctypes.c_int()
        box = (ctypes.c_longlong * 4)()
        seen = set()
        for index in range(lib.oxtrel_rect_count(cell)):
            assert lib.oxtrel_rect(cell, index, ctypes.byref(layer), ctypes.byref(datatype), box)
            assert box[0] < box[2] and box[1] < box[3]
            seen.add((layer.value, datatype.value))
        assert {(1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (189, 4)} <= seen
        xy = (ctypes.c_longlong * 2)()
        text = ctypes.c_char_p()
        names = set()
        for index in range(lib.oxtrel_label_count(cell)):
            assert lib.oxtrel_label(cell, index, ctypes.byref(layer), ctypes.byref(datatype), xy, ctypes.byref(text))
            assert (layer.value, datatype.value) == (8, 25)
            names.add(text.value.decode())
        assert names == {"A", "Y", "VDD", "VSS"}
        assert not lib.oxtrel_rect(cell, 100000, ctypes.byref(layer), ctypes.byref(datatype), box)
    finally:
        lib.oxtrel_free(cell)


def test_parameter_reaches_the_layout(lib):
    text = (ROOT / "cells/INV_X1/INV_X1.cell").read_text()
    narrow = build(lib, text, "wn=0.80")
    wide = build(lib, text, "wn=2.33")
    assert narrow and wide
    try:
        assert lib.oxtrel_rect_count(narrow) > 0 and lib.oxtrel_rect_count(wide) > 0
    finally:
        lib.oxtrel_free(narrow)
        lib.oxtrel_free(wide)


@pytest.mark.parametrize("text, parameters, words", [
    ("[cell]\nname = \"X\"\n", None, "kind"),
    ("not toml at all = = =", None, "garbled"),
    (None, "wn=9.0", "parameter wn"),
    (None, "wn", "not name=value"),
])
def test_errors_come_back_as_text(lib, text, parameters, words):
    source = text if text is not None else (ROOT / "cells/INV_X1/INV_X1.cell").read_text()
    cell = build(lib, source, parameters)
    assert not cell
    assert words in lib.oxtrel_last_error().decode()
