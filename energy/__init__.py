"""jalon-energy design scripts: simulation runs, sizing tables and measurements."""
