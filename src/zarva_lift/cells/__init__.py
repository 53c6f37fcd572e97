from . import zs_lsup_1

CELLS = {
    "zs_lsup_1": zs_lsup_1.draw,
}
