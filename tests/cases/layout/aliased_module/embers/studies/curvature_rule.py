from embers.studies import die_tables as correction_rule
