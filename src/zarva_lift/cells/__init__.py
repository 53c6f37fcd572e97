from . import zs_lsup_1

CELLS = {
    "zs_lsup_1": zs_lsup_1.draw,
}

# pin order and direction of each cell, as in its CDL .subckt line
PINS = {
    "zs_lsup_1": [("A", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")],
    "zs_lsupen_1": [("A", "INPUT"), ("EN", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")],
}
