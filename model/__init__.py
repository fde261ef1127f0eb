"""Models of the autodbl chain: the hand budget and the power and noise model."""
