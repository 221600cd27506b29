"""bistack-lna models: the equations behind the circuit's sizes."""
