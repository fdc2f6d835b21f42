from embers import ring_search

T0 = 25
