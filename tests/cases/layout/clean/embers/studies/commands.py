from embers.studies import correction_rule, die_tables
