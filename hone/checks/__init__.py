"""Layout checks of HONE."""
