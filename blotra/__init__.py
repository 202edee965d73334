"""Blotra, a guard-ringed merge-stage cell library for IHP SG13G2."""
