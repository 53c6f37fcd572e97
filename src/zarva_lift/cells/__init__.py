import importlib

NAMES = ["zs_lsup_1", "zs_lsupen_1", "zs_isolo_1", "zs_hvisolo_1", "zs_lsdfrbp_1"]

# pin order and direction of each cell, as in its CDL .subckt line
PINS = {
    "zs_lsup_1": [("A", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")],
    "zs_lsupen_1": [("A", "INPUT"), ("EN", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")],
    "zs_isolo_1": [("A", "INPUT"), ("ISO_N", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")],
    "zs_hvisolo_1": [("A", "INPUT"), ("EN", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")],
    "zs_lsdfrbp_1": [("CLK", "INPUT"), ("D", "INPUT"), ("RESET_B", "INPUT"), ("Q", "OUTPUT"), ("Q_N", "OUTPUT"), ("VDD", "INOUT"),
                     ("VDDH", "INOUT"), ("VSS", "INOUT")],
}


def generator(name):
    if name not in NAMES:
        raise KeyError(name)
    return importlib.import_module(f"{__name__}.{name}").draw


CELLS = {name: (lambda name=name: generator(name)()) for name in NAMES}
