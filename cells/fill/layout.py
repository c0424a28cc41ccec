from orcanary.layout import CellLayout

CELLS = {"fill_1": 1}


def draw(name):
    cell = CellLayout(name, CELLS[name])
    cell.frame()
    return cell
