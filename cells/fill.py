# FILL1
NAME = "FILL1"
SITES = 1
LEF_CLASS = "CORE SPACER"
PINS = {}
FUNCTION = {}


def circuit(l=None, scale=1.0):
    return []


def draw(cell, l=None, scale=1.0):
    cell.frame()
