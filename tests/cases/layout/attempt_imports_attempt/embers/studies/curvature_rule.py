from embers.studies import correction_rule, die_tables

T1 = correction_rule.T1
