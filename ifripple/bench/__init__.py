"""Benches: ngspice decks on extracted netlists, and their measurements."""
