"""Measurements for the kahwake-gainstage benches."""
