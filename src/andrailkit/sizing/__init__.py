"""Sizing of the PSR enhancer: device parameters from the kit's models, equations 9, 10, 14
and 15 of the reference paper, simulated mirror currents and filter precharge, the plan's
budgets and the device table."""
