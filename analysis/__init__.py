"""Measurements and post scripts for the scopesine benches."""
