"""Sizing of the PSR enhancer: device parameters from the kit's models, equations 9, 10, 14
and 15 of the reference paper, the plan's four budgets and the first device table."""
