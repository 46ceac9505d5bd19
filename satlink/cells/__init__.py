# Cell registry
import importlib

from satlink import UnknownName

CELLS = ["satlink_buf_1", "satlink_latch_1", "satlink_mux2_1", "satlink_bias_1", "satlink_term_1"]
MODULES = {"satlink_buf_1": "satlink.cells.buf", "satlink_latch_1": "satlink.cells.latch", "satlink_mux2_1": "satlink.cells.mux2",
           "satlink_bias_1": "satlink.cells.bias", "satlink_term_1": "satlink.cells.term"}


def module(name):
    if name not in MODULES:
        raise UnknownName(f"unknown cell '{name}'; the library has {', '.join(CELLS)}")
    return importlib.import_module(MODULES[name])


def circuit(name):
    return module(name).CIRCUIT
