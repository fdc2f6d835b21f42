from embers.studies.die_tables import T0
