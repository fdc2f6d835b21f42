from embers import sizing


def read():
    return sizing.VREG
