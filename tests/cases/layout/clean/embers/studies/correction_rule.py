from embers import sizing
from embers.studies import die_tables

LIMIT = die_tables.T0 + sizing.VREG
