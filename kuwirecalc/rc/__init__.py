"""RC networks: reading, the transient solver, moments and the pi model."""
