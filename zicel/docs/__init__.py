"""Documentation drawn from every stage: the cell datasheets (docs/cells/)."""
