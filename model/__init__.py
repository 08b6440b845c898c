"""Chotra's small-signal model: its network, its fit to the transistors and its bench."""
