from .studies import die_tables
