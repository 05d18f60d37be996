import comparator

comparator.main("comparator_half", reference_units=2)
