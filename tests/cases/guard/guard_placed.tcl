# Guard case: the closed ring placed as a subcell, with no VSS label of its own
box values 0 0 0 0
getcell guard_ring child ll
