"""Production trim of the cortia Cd code."""
